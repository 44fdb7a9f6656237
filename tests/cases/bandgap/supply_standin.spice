* Bandgap stand-in for the supply bench guard
* A test fixture, never part of the design. It has the port order of the bandgap cell, and voltage
* sources hold the inner nodes that the bench probes and VREF at the standin_* parameters of the test.
.subckt bandgap VDD VSS VREF TRIM3 TRIM2 TRIM1 TRIM0

* probed nodes
vpg pg VSS {standin_pg}
vc1 c1 VSS {standin_c1}
vc2 c2 VSS {standin_c2}
ve2 e2 VSS {standin_e2}
vref VREF VSS {standin_vref}

* supply current
rload VDD VSS {standin_load}
.ends bandgap
