* Bandgap stand-in for the supply, working-point and temperature bench checks
* A test fixture, never part of the design. It has the port order of the bandgap cell. Sources hold
* the nodes that the benches probe, and VREF, at the standin_* parameters of the test:
* - the Q2 emitter follows the working drop VT ln(N) times standin_ratio at every temperature;
* - the mirror gate pg sits above c2 by the rx drop of standin_alpha times Q2's emitter current;
* - s1 sits below VDD by the degeneration drop of standin_mirror times that core current;
* - VB sits where the divider equation from VB and the M1 leg's current gives VREF over
*   standin_divider, or at standin_vb where that is positive.
* The currents are drops over their own segments, with the constants of the bench's judge
* (standin_degeneration, standin_bias, standin_divider_vb, standin_divider_i1, standin_alpha_re).
* Above standin_hot (in °C) the Q1 collector, the ratio, alpha, mirror, divider, VB and VREF at
* 27 °C and code 0000 take their _hot values instead. The test puts a 1 GOhm resistor to VSS on
* every other node of the benches' rails check in place of the OTHER NODES line, and holds one node
* at standin_wild_vdd times VDD, plus standin_wild, or standin_wild_hot above standin_hot.
.subckt bandgap VDD VSS VREF TRIM3 TRIM2 TRIM1 TRIM0

* probed nodes
bc1 c1 VSS v = temper > {standin_hot} ? {standin_c1_hot} : {standin_c1}
vc2 c2 VSS {standin_c2}
be2 e2 VSS v = (temper > {standin_hot} ? {standin_ratio_hot} : {standin_ratio}) * 8.617333e-5 * (temper + 273.15) * {standin_ln_n}
bpg pg VSS v = {standin_c2} + (temper > {standin_hot} ? {standin_alpha_hot} : {standin_alpha}) * {standin_bias} * {standin_alpha_re} * v(e2, VSS)
bs1 s1 VSS v = v(VDD, VSS) - (temper > {standin_hot} ? {standin_mirror_hot} : {standin_mirror}) * {standin_degeneration} / {standin_bias} * v(pg, c2)
bvb vb VSS v = (temper > {standin_hot} ? {standin_vb_hot} : {standin_vb}) > 0 ? (temper > {standin_hot} ? {standin_vb_hot} : {standin_vb}) : (v(VREF, VSS) / (temper > {standin_hot} ? {standin_divider_hot} : {standin_divider}) - {standin_divider_i1} * v(VDD, s1) / {standin_degeneration}) / {standin_divider_vb}
* VREF: standin_vref at 27 °C and code 0000, standin_step more for each code step, standin_slope
* more for each °C; the code standin_kink_code alone takes standin_kink more
bvref VREF VSS v = (temper > {standin_hot} ? {standin_vref_hot} : {standin_vref}) + {standin_step} * ((v(TRIM3, VSS) > 1 ? 8 : 0) + (v(TRIM2, VSS) > 1 ? 4 : 0) + (v(TRIM1, VSS) > 1 ? 2 : 0) + (v(TRIM0, VSS) > 1 ? 1 : 0)) + {standin_slope} * (temper - 27)
+ + {standin_kink} * (abs(((v(TRIM3, VSS) > 1 ? 8 : 0) + (v(TRIM2, VSS) > 1 ? 4 : 0) + (v(TRIM1, VSS) > 1 ? 2 : 0) + (v(TRIM0, VSS) > 1 ? 1 : 0)) - {standin_kink_code}) < 0.5)

* supply current
rload VDD VSS {standin_load}

* OTHER NODES
.ends bandgap
