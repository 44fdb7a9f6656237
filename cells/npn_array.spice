* npn_array: Q1 single unit, Q2 24 units in parallel
.subckt npn_array C1 B1 E1 C2 B2 E2 VSS
* Q1
xq1 C1 B1 E1 VSS sky130_fd_pr__npn_05v5_W1p00L1p00
* Q2
xq2_1 C2 B2 E2 VSS sky130_fd_pr__npn_05v5_W1p00L1p00
xq2_2 C2 B2 E2 VSS sky130_fd_pr__npn_05v5_W1p00L1p00
xq2_3 C2 B2 E2 VSS sky130_fd_pr__npn_05v5_W1p00L1p00
xq2_4 C2 B2 E2 VSS sky130_fd_pr__npn_05v5_W1p00L1p00
xq2_5 C2 B2 E2 VSS sky130_fd_pr__npn_05v5_W1p00L1p00
xq2_6 C2 B2 E2 VSS sky130_fd_pr__npn_05v5_W1p00L1p00
xq2_7 C2 B2 E2 VSS sky130_fd_pr__npn_05v5_W1p00L1p00
xq2_8 C2 B2 E2 VSS sky130_fd_pr__npn_05v5_W1p00L1p00
xq2_9 C2 B2 E2 VSS sky130_fd_pr__npn_05v5_W1p00L1p00
xq2_10 C2 B2 E2 VSS sky130_fd_pr__npn_05v5_W1p00L1p00
xq2_11 C2 B2 E2 VSS sky130_fd_pr__npn_05v5_W1p00L1p00
xq2_12 C2 B2 E2 VSS sky130_fd_pr__npn_05v5_W1p00L1p00
xq2_13 C2 B2 E2 VSS sky130_fd_pr__npn_05v5_W1p00L1p00
xq2_14 C2 B2 E2 VSS sky130_fd_pr__npn_05v5_W1p00L1p00
xq2_15 C2 B2 E2 VSS sky130_fd_pr__npn_05v5_W1p00L1p00
xq2_16 C2 B2 E2 VSS sky130_fd_pr__npn_05v5_W1p00L1p00
xq2_17 C2 B2 E2 VSS sky130_fd_pr__npn_05v5_W1p00L1p00
xq2_18 C2 B2 E2 VSS sky130_fd_pr__npn_05v5_W1p00L1p00
xq2_19 C2 B2 E2 VSS sky130_fd_pr__npn_05v5_W1p00L1p00
xq2_20 C2 B2 E2 VSS sky130_fd_pr__npn_05v5_W1p00L1p00
xq2_21 C2 B2 E2 VSS sky130_fd_pr__npn_05v5_W1p00L1p00
xq2_22 C2 B2 E2 VSS sky130_fd_pr__npn_05v5_W1p00L1p00
xq2_23 C2 B2 E2 VSS sky130_fd_pr__npn_05v5_W1p00L1p00
xq2_24 C2 B2 E2 VSS sky130_fd_pr__npn_05v5_W1p00L1p00
.ends npn_array
