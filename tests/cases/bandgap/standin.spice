* Bandgap stand-in for the supply, working-point and temperature bench checks
* A test fixture, never part of the design. It has the port order of the bandgap cell. Voltage
* sources hold the nodes that the benches probe, and VREF, at the standin_* parameters of the test;
* the Q2 emitter follows the working drop VT ln(N) times standin_ratio at every temperature. Above
* standin_hot (in °C) the Q1 collector and the ratio take their _hot values instead. The
* test puts a 1 GOhm resistor to VSS on every other node of the benches' rails check in place of
* the OTHER NODES line, and holds the node standin_node at standin_wild.
.subckt bandgap VDD VSS VREF TRIM3 TRIM2 TRIM1 TRIM0

* probed nodes
vpg pg VSS {standin_pg}
bc1 c1 VSS v = temper > {standin_hot} ? {standin_c1_hot} : {standin_c1}
vc2 c2 VSS {standin_c2}
be2 e2 VSS v = (temper > {standin_hot} ? {standin_ratio_hot} : {standin_ratio}) * 8.617333e-5 * (temper + 273.15) * {standin_ln_n}
* VREF: standin_vref at 27 °C and code 0000, standin_step more for each code step, standin_slope
* more for each °C; the code standin_kink_code alone takes standin_kink more
bvref VREF VSS v = {standin_vref} + {standin_step} * ((v(TRIM3, VSS) > 1 ? 8 : 0) + (v(TRIM2, VSS) > 1 ? 4 : 0) + (v(TRIM1, VSS) > 1 ? 2 : 0) + (v(TRIM0, VSS) > 1 ? 1 : 0)) + {standin_slope} * (temper - 27)
+ + {standin_kink} * (abs(((v(TRIM3, VSS) > 1 ? 8 : 0) + (v(TRIM2, VSS) > 1 ? 4 : 0) + (v(TRIM1, VSS) > 1 ? 2 : 0) + (v(TRIM0, VSS) > 1 ? 1 : 0)) - {standin_kink_code}) < 0.5)

* supply current
rload VDD VSS {standin_load}

* OTHER NODES
.ends bandgap
