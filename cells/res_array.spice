* res_array: Re, Rb and the Rb trim segments, res_xhigh_po units 1.41 x 3.01 um
.subckt res_array RE_P RE_N RB_IN RB_T0 RB_T1 RB_T2 RB_T3 RB_OUT VSS
* dummies, both ends on VSS
xdl VSS VSS VSS sky130_fd_pr__res_xhigh_po_1p41 l=3.01
xdr VSS VSS VSS sky130_fd_pr__res_xhigh_po_1p41 l=3.01
* Re, 18 units in series
xre1 RE_P re1 VSS sky130_fd_pr__res_xhigh_po_1p41 l=3.01
xre2 re1 re2 VSS sky130_fd_pr__res_xhigh_po_1p41 l=3.01
xre3 re2 re3 VSS sky130_fd_pr__res_xhigh_po_1p41 l=3.01
xre4 re3 re4 VSS sky130_fd_pr__res_xhigh_po_1p41 l=3.01
xre5 re4 re5 VSS sky130_fd_pr__res_xhigh_po_1p41 l=3.01
xre6 re5 re6 VSS sky130_fd_pr__res_xhigh_po_1p41 l=3.01
xre7 re6 re7 VSS sky130_fd_pr__res_xhigh_po_1p41 l=3.01
xre8 re7 re8 VSS sky130_fd_pr__res_xhigh_po_1p41 l=3.01
xre9 re8 re9 VSS sky130_fd_pr__res_xhigh_po_1p41 l=3.01
xre10 re9 re10 VSS sky130_fd_pr__res_xhigh_po_1p41 l=3.01
xre11 re10 re11 VSS sky130_fd_pr__res_xhigh_po_1p41 l=3.01
xre12 re11 re12 VSS sky130_fd_pr__res_xhigh_po_1p41 l=3.01
xre13 re12 re13 VSS sky130_fd_pr__res_xhigh_po_1p41 l=3.01
xre14 re13 re14 VSS sky130_fd_pr__res_xhigh_po_1p41 l=3.01
xre15 re14 re15 VSS sky130_fd_pr__res_xhigh_po_1p41 l=3.01
xre16 re15 re16 VSS sky130_fd_pr__res_xhigh_po_1p41 l=3.01
xre17 re16 re17 VSS sky130_fd_pr__res_xhigh_po_1p41 l=3.01
xre18 re17 RE_N VSS sky130_fd_pr__res_xhigh_po_1p41 l=3.01
* Rb fixed part, 21 units in series
xrb1 RB_IN rb1 VSS sky130_fd_pr__res_xhigh_po_1p41 l=3.01
xrb2 rb1 rb2 VSS sky130_fd_pr__res_xhigh_po_1p41 l=3.01
xrb3 rb2 rb3 VSS sky130_fd_pr__res_xhigh_po_1p41 l=3.01
xrb4 rb3 rb4 VSS sky130_fd_pr__res_xhigh_po_1p41 l=3.01
xrb5 rb4 rb5 VSS sky130_fd_pr__res_xhigh_po_1p41 l=3.01
xrb6 rb5 rb6 VSS sky130_fd_pr__res_xhigh_po_1p41 l=3.01
xrb7 rb6 rb7 VSS sky130_fd_pr__res_xhigh_po_1p41 l=3.01
xrb8 rb7 rb8 VSS sky130_fd_pr__res_xhigh_po_1p41 l=3.01
xrb9 rb8 rb9 VSS sky130_fd_pr__res_xhigh_po_1p41 l=3.01
xrb10 rb9 rb10 VSS sky130_fd_pr__res_xhigh_po_1p41 l=3.01
xrb11 rb10 rb11 VSS sky130_fd_pr__res_xhigh_po_1p41 l=3.01
xrb12 rb11 rb12 VSS sky130_fd_pr__res_xhigh_po_1p41 l=3.01
xrb13 rb12 rb13 VSS sky130_fd_pr__res_xhigh_po_1p41 l=3.01
xrb14 rb13 rb14 VSS sky130_fd_pr__res_xhigh_po_1p41 l=3.01
xrb15 rb14 rb15 VSS sky130_fd_pr__res_xhigh_po_1p41 l=3.01
xrb16 rb15 rb16 VSS sky130_fd_pr__res_xhigh_po_1p41 l=3.01
xrb17 rb16 rb17 VSS sky130_fd_pr__res_xhigh_po_1p41 l=3.01
xrb18 rb17 rb18 VSS sky130_fd_pr__res_xhigh_po_1p41 l=3.01
xrb19 rb18 rb19 VSS sky130_fd_pr__res_xhigh_po_1p41 l=3.01
xrb20 rb19 rb20 VSS sky130_fd_pr__res_xhigh_po_1p41 l=3.01
xrb21 rb20 RB_T0 VSS sky130_fd_pr__res_xhigh_po_1p41 l=3.01
* trim bit 0, one unit
xrt0 RB_T0 RB_T1 VSS sky130_fd_pr__res_xhigh_po_1p41 l=3.01
* trim bit 1, two units
xrt1a RB_T1 rt1 VSS sky130_fd_pr__res_xhigh_po_1p41 l=3.01
xrt1b rt1 RB_T2 VSS sky130_fd_pr__res_xhigh_po_1p41 l=3.01
* trim bit 2, four units
xrt2a RB_T2 rt2a VSS sky130_fd_pr__res_xhigh_po_1p41 l=3.01
xrt2b rt2a rt2b VSS sky130_fd_pr__res_xhigh_po_1p41 l=3.01
xrt2c rt2b rt2c VSS sky130_fd_pr__res_xhigh_po_1p41 l=3.01
xrt2d rt2c RB_T3 VSS sky130_fd_pr__res_xhigh_po_1p41 l=3.01
* trim bit 3, eight units
xrt3a RB_T3 rt3a VSS sky130_fd_pr__res_xhigh_po_1p41 l=3.01
xrt3b rt3a rt3b VSS sky130_fd_pr__res_xhigh_po_1p41 l=3.01
xrt3c rt3b rt3c VSS sky130_fd_pr__res_xhigh_po_1p41 l=3.01
xrt3d rt3c rt3d VSS sky130_fd_pr__res_xhigh_po_1p41 l=3.01
xrt3e rt3d rt3e VSS sky130_fd_pr__res_xhigh_po_1p41 l=3.01
xrt3f rt3e rt3f VSS sky130_fd_pr__res_xhigh_po_1p41 l=3.01
xrt3g rt3f rt3g VSS sky130_fd_pr__res_xhigh_po_1p41 l=3.01
xrt3h rt3g RB_OUT VSS sky130_fd_pr__res_xhigh_po_1p41 l=3.01
.ends res_array
