* Bandgap stand-in for the supply and working-point bench checks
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
vref VREF VSS {standin_vref}

* supply current
rload VDD VSS {standin_load}

* OTHER NODES
.ends bandgap
