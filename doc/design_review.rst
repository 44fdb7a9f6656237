Design review findings
======================

The bandgap reference and the brown-out comparator were planned before any circuit was sized, and the plan went through four rounds of design review. The table below is the project's record of what they found. Each row gives the case in which the plan fails, how severe that failure would be, the change made to the plan (or the rule that a later part must follow), and the signoff row or test that shows the fix holds. Rows DR1 to DR13 come from the first round, which looked for failures in ordinary operation, at limits and mode changes, and in the budgets. Rows SR1 to SR4 come from the second round, held before any circuit existed, so each of its cases holds for the plan as far as reading shows. Rows TR2, TR3 and TR5 come from the third round, held on the first netlist of the bandgap cell. Rows FR1 to FR10 come from the fourth round, held on the start-up and temperature work. Row FR11 comes from transient runs of the cell as built.

Part of the bandgap is built so far: the layout cells ``npn_array`` and ``res_array`` with their hand-written schematics and the layout check of ``gravel layout bandgap``, the device tables of ``gravel lut build``, the model study, and the generated schematic of the whole cell (``cells/bandgap.spice``) with its start-up circuit and its ``supply``, ``wp`` and ``release`` benches. When the last column names a row or test of a part that is not built yet, the finding is still open, and you will find that part and its rows in ``signoff/pending`` with their reasons until it is built.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - ID
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - DR1
     - Comparator offset with input devices of W L = 8 um2. The PDK gives 12 mV um for one device, so the pair has 6.0 mV sigma, or 18 mV at 3 sigma before the loads and the divider add their share. This is over the 15 mV limit.
     - high
     - Input devices of at least 30 um2, loads of at least 20 um2 with a gm/ID of at most 0.4 of the pair's, and a divider at least 1 um wide. The design target is 12 mV.
     - Locked row ``offset``, and the sympy offset budget compared with the sigma of 40 samples in ``gravel check``. Not built yet. Both come with the comparator, which is listed in ``signoff/pending`` as ``gravel:comparator`` (the row as ``gravel:bor_comp:offset``) until then.
   * - DR2
     - The bandgap loop at tt and 27 °C with plain Miller compensation. The Q1 collector is a second integrator with about 67 dB of gain, and a macro-model run gave a phase margin of -41° to -86° for Miller capacitors of 1 to 20 pF.
     - high
     - A capacitor of about 2 pF is placed on the Q1 collector, and the second stage gets a Miller capacitor with a series nulling resistor (Sub-bandgap NPN reference paper, section II), for a crossover near 1 MHz. The capacitors take about 3,000 um2 of the area budget.
     - Own row ``pm_deg``, at least 45° on the extracted netlist at every corner. Not built yet. It comes with the opamp and is listed in ``signoff/pending`` as ``bandgap:spec:pm_deg`` until then.
   * - DR3
     - Every hot corner. ngspice 45 applies no temperature coefficient to ``res_xhigh_po`` (a unit segment at 1 uA reads 82.02 mV at -40 °C and 82.00 mV at 125 °C). A sympy model built on the card's -2500 ppm/°C would miss the swept best Rb by about 35 % and the hot PTAT current by about 25 %.
     - medium
     - That ngspice ignores the card's coefficient is the premise of the plan and is not changed. ``gravel lut build`` measures R(T) of a unit segment, and the sympy model uses what ngspice applies. The datasheet gives the effect of the card's coefficient as a hand calculation, and the trim range spans the Rb optimum with and without it. SR1 shows what the coefficient does to the temperature coefficient of VREF.
     - ``tests/test_lut_res.py`` measures R(T) of a unit segment in each resistor view and checks it against the card's sheet resistance at 27 °C. Only the heads follow their card coefficients, so the unit moves by about 0.5 % from -40 to 125 °C (``doc/lut.rst``). The model study (``make study``, ``doc/bandgap_model.rst``) builds the sympy model on that R(T) and holds it against an ideal-opamp core bench in all three views. In the run that ``doc/bandgap_model.rst`` names, the model's least-TC Rb agrees with the sweep within 1.1 %, and its PTAT current within 0.02 % at -40, 27 and 125 °C. The sympy Rb that cancels the quadratic term lies 14 to 28 % above the swept best Rb and stands in ``signoff/pending`` as ``gravel:model:rb_quadratic``. The comparison in ``gravel check`` comes with that command.
   * - DR4
     - A planned test that the beta fit recovers the card's tbf1 and tbf2 within 5 % fails on a correct sweep. The ISE term draws base current, so the swept beta lies 3 to 12 % below the card and tbf2 comes out 23 to 39 % off.
     - medium
     - The fit is tested against the swept beta (residual below 0.5 % from -40 to 125 °C). One hand calculation of bf(T) from the card plus the ISE current is compared with the sweep at one point.
     - ``tests/test_lut_npn.py``. In ``taskset -c 0,1 make lut`` on commit ``1748a28`` the worst residual of any fit is 0.29 % (high view, 0.01 uA), and the card's bf(T) plus the ISE current agrees with the sweep within 0.2 % at -40, 25 and 125 °C in all three resistor views.
   * - DR5
     - CI on a 2-core machine. The first budget of 40 minutes on 8 cores grows to about 130 minutes.
     - high
     - Every step is budgeted on 2 cores, for 60 minutes in all. The trim search is a bisection, a fault re-runs only the row it tests, the table grid covers only what the sizer reads, and ``lut_transposed`` runs at tt without mismatch samples.
     - The time of each step, measured under ``taskset -c 0,1`` when the step is added and recorded in ``doc/ci_time.rst``. The table step is measured there (3 min 21 s of its 8 min on the slower machine). The sizing, bench and comparator steps come with their parts.
   * - DR6
     - A slow VDD rise to 3.0 V at tt, with the comparator at +3 sigma and the bandgap at its untrimmed power-up code. A rising trip planned at 2.95 V lands near 3.04 V, so about 5 % of parts stay in reset at the lowest specified supply.
     - high
     - The trips are moved to 2.87 V falling and 2.92 V rising. The design targets are 12 mV for the comparator offset and 0.5 % for the bandgap sigma, and the systematic offset is bounded.
     - Own rows ``trip_rise``, ``trip_fall`` and ``vos_mean``, run with the bandgap netlist in the loop. Not built yet. They come with the comparator and are listed in ``signoff/pending`` as ``gravel:bor_comp:trip_rise``, ``gravel:bor_comp:trip_fall`` and ``gravel:bor_comp:vos_mean`` until then. SR3 adds to them.
   * - DR7
     - 1 ms VDD ramps down and up at ss_cold and ff_hot. Below about 2.2 V the bandgap leaves regulation and VREF falls toward its CTAT part while VSENSE stays above it, so BOR is released at a supply far below the trip. Below about 2.4 V the comparator bias is gone as well.
     - high
     - A supply detector that needs no reference keeps BOR asserted until VDD passes a threshold between about 2.3 and 2.7 V. The output stage pulls BOR high when its bias is gone.
     - Own row ``bor_hold`` (BOR at least 0.9 VDD from 1.2 V up to the falling trip). Not built yet. It comes with the comparator and is listed in ``signoff/pending`` as ``gravel:bor_comp:bor_hold`` until then. SR2 and SR4 add to it.
   * - DR8
     - A start-up circuit that fails only while VDD ramps passes every binding row, because the DC and AC benches settle on the working point and the only start-up figure is a stretch row.
     - high
     - A binding row of the project, ``startup_ok``, runs at every corner with 1 us and 1 ms ramps from zero on every node. The planted fault ``startup_removed`` must fail it.
     - Own row ``startup_ok`` and the fault ``startup_removed``. Not built yet. Both come with the start-up circuit, and the row is listed in ``signoff/pending`` as ``bandgap:spec:startup_ok`` until then.
   * - DR9
     - The fault ``no_cascode`` at tt. With the cascodes shorted only M1 sees VDD, and line regulation (about 0.08 %) and PSRR (about -62 dB) stay inside their rows, so the fault check fails on a correct design. With the comparator rows deferred to the second milestone, no release could be cut.
     - high
     - The design is not made weaker to catch the fault. A masked fault stays in ``signoff/pending`` with its measured figures and may stand at a release only as a row that analysis and three recorded attempts show out of reach. The release is cut when both milestones are complete.
     - The fault ``no_cascode``, run on every landing, with its pending row recording the figures. Not built yet. It comes with the mirror and is listed in ``signoff/pending`` as ``gravel:fault:no_cascode`` until then.
   * - DR10
     - The fault ``rb_2x`` against a trim range that follows the raw beta spread of the PDK (0.5 to 1.7 times). The 27 °C trim search brings a doubled Rb back to its optimum, and no corner catches the fault.
     - medium
     - The trim range is set by the simulated spread of the Rb optimum (about 95 to 165 kOhm, LSB about 4.5 kOhm). Each switch stays below 200 Ohm on-resistance, and the 5 to 9 ppm/°C cost of trimming to the nominal VREF is carried in the temperature coefficient budget.
     - The fault ``rb_2x``, which must fail ``spec:tc``, and a test that the trim range brackets the swept optimum at every corner. The segments of 1, 2, 4 and 8 units are drawn in ``res_array``, but the switches, the fault and the test come with the trim, which is listed in ``signoff/pending`` until then. The model study (``doc/bandgap_model.rst``) finds the least-TC Rb of the ideal core at 90, 144 and 228 kOhm in the low, nom and high views, 1.9 times apart in units, because the NPN's beta follows the resistor views. A range that brackets all three with an LSB to spare also holds a doubled Rb, so the trim range is set from the nominal-VREF Rb of the design point instead.
   * - DR11
     - Untrimmed VREF sigma at tt with resistors 0.69 um wide. Re and R3 add 0.46 % and 0.24 % of VREF to the mirror's 0.42 %, for 0.70 % in all, over the 0.6 % row. A sympy budget of three terms predicts only about 0.45 %.
     - high
     - Resistors are 1.41 um wide, and the mirror devices have W L of at least 32 um2 with full degeneration, for about 0.42 % in all. The sympy budget carries resistor and NPN terms beside the three terms of Sub-bandgap NPN reference paper, section III. The design target is 0.5 %.
     - Locked row ``sigma``, and the sympy budget compared with the sigma of 40 samples in ``gravel check``. The model study carries the resistor and NPN terms. In the run that ``doc/bandgap_model.rst`` names, its sigma for those terms (1.75 mV) lies 3 % below that of 200 samples of the ideal core (1.80 mV), inside a tolerance of 20 % that refuses a slip of sqrt(2), and the whole budget gives 0.43 % at the study sizes. The 1.41 um resistor width is already drawn in ``res_array``. The row comes with the bandgap core and is listed in ``signoff/pending`` as ``bandgap:spec:sigma`` until then.
   * - DR12
     - Area of the NPN array. The 6.3 um deep-nwell spacing makes the 5x5 array a 65 um square, about 4,900 um2 with the guard ring, twice the first estimate.
     - low
     - The area budget is raised to about 17,000 um2 for the whole bandgap, which is still inside the 45,000 um2 row.
     - The drawn ``npn_array`` measures 5,626 um2 in ``signoff run`` on the current tree (bounding box 77.5 x 72.6 um, including the met3 risers that leave the ring at the top), about 700 um2 above the estimate. The locked row ``area`` applies to the whole bandgap cell, which is not built yet, and is listed in ``signoff/pending`` as ``bandgap:spec:area`` until then.
   * - DR13
     - Opamp headroom at ss and -40 °C. The degeneration drop is PTAT (about 0.31 V cold), so the PMOS input pair keeps only about 0.15 V of margin instead of 0.25 V.
     - low
     - The pair is sized wide so that its VSG stays below that of the mirror. Both sides track VDD, so the margin at 2.8 V is the same as at 3.0 V.
     - Own row ``vref_2v8`` and the locked rows at ss_cold. Not built yet. They come with the opamp and are listed in ``signoff/pending`` (``bandgap:spec:vref_2v8``) until then.
   * - SR1
     - On silicon the resistors carry the card's -2500 ppm/°C, which ngspice drops, and the temperature coefficient of VREF passes 40 ppm/°C. Re is 1.17 times its 27 °C value at -40 °C and 0.755 times at 125 °C. The PTAT part of VREF is a resistor ratio and cancels this, but VBE follows VT ln(Ic) and moves by -3.1 mV cold and +9.6 mV hot. About 0.48 of that reaches VREF, which gains 6.2 mV over 165 °C, or about 62 ppm/°C. The trim runs at 27 °C, where the coefficient has no effect, so it picks the same code and cannot correct it.
     - high
     - A tc bench must apply the card's coefficient to every resistor and meet 40 ppm/°C, as the locked ``tc`` row does. The PTAT-to-VBE ratio, or the resistor type, is chosen so that both rows pass.
     - ``studies/card_tc_vbe.sp`` (one kit NPN unit at tt, its current scaled by the card's r(27 °C)/r(T) with tc2 included) gives the VBE shift as -3.4 mV at -40 °C and +8.7 mV at 125 °C, so the case holds at about 59 ppm/°C with the 0.48 share. The bench itself is not built yet. Listed in ``signoff/pending`` as ``bandgap:spec:tc_card``.
   * - SR2
     - A fast supply ramp from zero on every node (VDD to 2.78 V in 1 us). VDD is above the detector threshold (2.3 to 2.7 V), so the detector lets BOR go while VREF is still near zero, and VREF can take 200 us to settle. VSENSE (about 0.58 V) is then above VREF, and the comparator releases BOR with VDD below the 2.87 V trip. ``bor_hold`` uses only 1 ms ramps and misses this.
     - high
     - BOR must stay asserted until VREF is valid, either by a VREF-ready check or by a delay longer than the worst start-up of the bandgap. ``bor_hold`` must include a 1 us ramp to just below the falling trip.
     - Not built yet. Listed in ``signoff/pending`` as ``gravel:bor_comp:bor_ready``.
   * - SR3
     - The trip budget of 72 mV at VDD holds mismatch only (2.87 V less 72 mV gives 2.798 V). At low resistance 1.2 times the current raises VBE by 4.7 mV at 27 °C, VREF by 2.3 mV and the trips by 11 mV, and high resistance lowers them by about as much. The 3-sigma trips become 3.003 V rising and 2.787 V falling, and ``vos_mean`` allows another 3 mV (14 mV at VDD). The worst of 40 samples typically lies near 2.2 sigma (52 mV), at 2.983 V and 2.807 V, so the trip rows pass while some parts fall outside the window.
     - medium
     - The trip budget must carry the corner shifts and the mean offset beside mismatch, and the offset target of the comparator is tightened until the budget closes. The mean plus and minus 3 sigma of the trips must stay at or below 3.0 V rising and at or above 2.8 V falling at every corner.
     - Not built yet. Listed in ``signoff/pending`` as ``gravel:bor_comp:trip_window``.
   * - SR4
     - An early BOR release at fs_cold, where ``bor_hold`` does not run (it runs at ss_cold and ff_hot only). The slow PMOS keeps the point where the bandgap leaves regulation near 2.2 V, while a detector built on NMOS VGS trips lower than at ss_cold. Set to 2.3 V at ss_cold by about twice VGS, it lands at 2.1 V with 100 mV less VGS. Between 2.1 and 2.2 V, VREF has collapsed below VSENSE and BOR is released.
     - high
     - ``bor_hold`` must run at all five corners. A further row must hold the detector threshold above the supply at which VREF leaves regulation, at every corner and with mismatch.
     - Not built yet. Listed in ``signoff/pending`` as ``gravel:bor_comp:detector_margin``.

   * - TR2
     - The ``.nodeset`` of the supply bench lost the working point at 6 of the 16 codes at tt, and VDD sweeps fell into the zero-current state between 2.7 and 3.1 V, so temperature benches over all codes could not run before a start-up existed.
     - high
     - The start-up circuit comes before the temperature benches, and every ``.nodeset`` of the cell's benches goes. The working-point bench shows the working point without it.
     - Own row ``wp_ok``: the ``wp`` bench at every corner, over every code at 27 °C, over VDD from 3.6 to 2.8 V and over -40 to 125 °C at codes 0000, 1000 and 1111 (``doc/bandgap.rst``, Working point). In ``signoff sim signoff/bandgap.toml wp --schematic`` at all five corners on 2026-12-25, with the bench of commit 313ee79, the row holds at every corner: every point lands on the working point by the sixth of eight tries. On commit 3239f6a, before the bench's 1 pS shunts and its three further gmin tries, one point missed at ss_cold and at fs_cold. The row stays in ``signoff/pending`` (``bandgap:spec:wp_ok``) only because the cell has no layout yet. No bench of the cell holds a ``.nodeset``, and since commit 89e3e06 the model study's core bench holds none either (``doc/bandgap_model.rst``, Study core).
   * - TR3
     - The trim search at 27 °C seemed barred at the four corners whose temperature is not 27 °C, and a card scaling fixed once when ngspice reads the deck would leave ``tc_card`` equal to ``tc`` while a test at one temperature passes.
     - high
     - signoff refuses a deck only when every analysis runs at one temperature other than the corner's, so the temperature benches search at 27 °C and then sweep from -40 to 125 °C, with the search's own point as the 27 °C point. The card view gives every ``res_xhigh_po`` body the card's tc1 and tc2, which ngspice applies at each temperature of the sweep, and a probe segment in the same deck shows the scaling at both ends.
     - ``tests/test_bandgap_tc_bench.py``: the probe segment of one ``tc_card`` run reads the hand figure at -40 and at 125 °C within 0.5 % (5240.65 and 3512.36 Ohm), and the cell at tt and code 1000 reads VREF 1.654 mV lower at -40 °C and 4.419 mV higher at 125 °C in the card view than in ngspice's view. signoff runs both benches at all five corners (``doc/bandgap.rst``, Temperature coefficient).
   * - TR5
     - Released at 20 % of the working current, the start-up leaves the collectors above the PMOS pair's input range at ss_cold and 2.8 V (about 0.15 V of margin, and the degeneration drop shrinks with the current), so the opamp cannot finish the start.
     - high
     - The release current is set from the headroom: about half the working current at ss_cold and below the working current of every corner. The ``release`` bench prints the pair's tail VSD and VDSAT at release.
     - Own rows ``startup_release``, ``startup_tail`` and ``startup_leak`` (``doc/bandgap.rst``, Start-up), and the hand figure of the release in ``tests/test_bandgap_startup.py``. In ``signoff sim signoff/bandgap.toml release`` on commit 3239f6a the release is 0.365 uA at ss_cold (0.51 of the working current, tail VSD 0.237 V above VDSAT) and 0.383 uA at ff_hot (0.23), 46 % below the least working current of any corner, and the bench lies within 4.1 % below the hand figure at tt, ss and ff. The rows wait for the layout in ``signoff/pending``.
   * - FR1
     - Every bench named about 1,170 internal nodes of the schematic for its rails check, 774 of them inside kit resistors. The extracted netlist keeps the schematic's names only for the nets that LVS matches, and renumbers and flattens the devices, so ngspice would stop on the first missing vector and no row could be met after extraction.
     - high
     - A bench names only the cell's pins and the labelled nets of ``doc/layout.rst`` (``LABELLED`` in ``gravel/bandgap/emit.py``), on which the retries inside the deck decide. Each analysis writes its plot to a raw file in the run folder, and each point names its file and row; the post-processors (``gravel.bandgap.rails``) read every node of that row, MOS body nodes and resistor bodies included, and refuse a point with any node more than 0.3 V outside a rail. A raw file that is missing, short or unreadable fails the run. The figures are read from the raw file to every digit.
     - ``tests/test_bandgap_emit.py`` (no rendered bench, command benches included, names another net), ``tests/test_bandgap_rails.py`` (a node 0.35 V past either rail refused and 0.25 V passed, a file cut short by one point, a missing file, a row past the end), the stand-in cases of ``tests/test_bandgap_workpoint.py``, ``tests/test_bandgap_tc_bench.py`` and ``tests/test_bandgap_cell.py`` (an unlabelled Rb node 0.35 V past either rail passes the deck and fails the raw file), and ``make extracted`` (``tests/test_bandgap_extracted.py``), which runs every bench at tt on a copy of the cell with every other net renamed, every device renumbered and both arrays flattened. In ``make extracted`` of CI run P (``doc/ci_time.rst``, commit 6db0007), the supply, release, leak, ``tc`` at 3.0 V and ``tc_card`` at 3.0 V runs on the copy print the same figures as the schematic within 1e-6. Three runs differ because ngspice takes another route to some points on the copy, and a point retried at another gmin moves (FR10): ``wp`` (19 points retried against 14, ``wp_ok`` 1 on both), ``tc`` at 3.6 V (the copy's sweep stays on the working point and prints 36.05 ppm/°C where the schematic's prints none) and the interpolated Rb of ``tc_card`` at 3.6 V. They were the listed miss ``gravel:test:extracted_route``. With the solver settings of FR10 (``make extracted`` on the tree of that change, 2026-12-26), ``tc`` at 3.6 V agrees within its reltol of 1e-5, ``wp`` still differs (it retries at other gmin values, and agrees only to about 1e-4, inside its reltol of 1e-3), and the card view at 3.6 V is voided on the copy by the kit resistor's overflow; those two stay listed.
   * - FR2
     - The working-point judge accepts a second state: sf process, low resistance, 3.0 V, code 1101, from -30 to 125 °C, VREF 0.76 to 0.87 V with the collectors 0.2 to 0.65 mV apart, the Re drop 0.94 to 1.18 times VT ln(24) and no node outside the rails.
     - high
     - The state is identified (``doc/bandgap.rst``, Working point): both NPNs saturate, every mirror leg carries 2.3 times its working current, and the excess leaves through the collector-base junctions into VB. M1 still carries the ``rx`` current and VREF still obeys the divider equation, so the architecture's output-branch tests, now in the judge, pass it. A third current test in the judge refuses it: the core's collector current (``rx`` drop) must stay below 1.05 times Q2's emitter current (Re drop), where the state reads 1.9 to 2.3.
     - ``tests/test_bandgap_workpoint.py`` (each tolerance one step inside and past on the stand-in, and on the reader), and the project case ``tests/test_bandgap_second_state.py`` (``pytest -m case``, outside CI), which runs the point under ``signoff sim`` and holds that it fails on that test alone. Whether power-up can reach the state is left to the ramp bench of the compensation issue; a DC sweep of VDD from zero at -30 °C ends on the working point.
   * - FR3
     - The cell's DC solution is the cost of every bench: about 380 kit resistor bodies, each a B source, take most of each Newton iteration, an operating point from scratch takes 300 to 3,000 iterations, and with five benches CI took 50 of its 60 minutes, with 3 of the 20 ``tc`` and ``tc_card`` runs printing no figure.
     - high
     - Settings chosen from runs of each bench at tt and fs_cold (``doc/ci_time.rst``, Solver settings). No setting was faster at every point, so the benches keep ngspice's own route first. Every try of a bench that prints a figure solves the same circuit. The temperature benches run a sweep with more than 2 points off the working point again whole, by the ``itl2`` route and then from 125 °C down, before any point on its own; every figure bench takes 1 fS from every node, which keeps gmin stepping out of the kit resistor's overflow. The temperature step stays at 5 °C, the longest that leaves the box figure under 0.1 ppm/°C low by the curvature of VREF (``doc/bandgap.rst``, Temperature step). ``wp`` keeps all its points, because no other bench judges them yet, and its sweeps take their first try at gmin 1e-10, which cut its time by about a sixth.
     - The settings table and the CPU seconds of each bench and corner in ``doc/ci_time.rst``. In signoff sim run S every one of the 20 ``tc`` and ``tc_card`` runs prints a figure. The ``signoff run`` step is still over 20 minutes on two cores (see FR9).
   * - FR4
     - In 100 mismatch samples of the supply bench at tt, 9 runs logged the kit resistor's overflow during gmin stepping and were voided, and one more stayed outside the rails after three tries.
     - high
     - The supply bench takes 1 fS from every node, and retries only by other routes to the same circuit (FR10).
     - ``studies/bandgap_supply_mc.toml`` over 100 samples at tt, 27 °C and 3.3 V (seeds 612260001 to 612260100, ``signoff sim`` of 2026-12-26): no sample logged the overflow, so no run was voided. 94 samples print a figure, 5 of them after another route. 6 samples stay off the working point after all three tries (26 to 338 nodes outside the rails, the collectors 0.35 to 2.2 V apart); they are misses of the cell, not of the tool. A sweep of VDD from zero, tried on those 6 outside the bench, took 5 of them to VREF 0.737 to 0.775 V at 12.8 to 13.8 uA with the collectors 2 to 3 mV apart, which the supply bench's own guard would accept, and the sixth outside the rails; on sample 612260001, which the bench solves on the working point (VREF 0.597 V, 8.46 uA), the same sweep also ended at 0.776 V and 13.8 uA. The bench therefore takes no VDD sweep as a try. The ``sigma`` row stays in ``signoff/pending`` with these 6 samples, and its bench must hold every sample to the full working-point judge.
   * - FR5
     - Checks that cannot fail: the shunt test passes with the ``reset`` removed, the start-up test "with the tail in saturation" asserts only the arithmetic of the margin, and the every-code study reads an end of the code range as the least box figure and chooses the nearest code only among codes with a figure.
     - medium
     - The benches drop ``option rshunt=0``, which ngspice ignores, and the test clears the shunts only on ``reset``. The start-up test asserts a positive margin. The study flags a least at 0000 or 1111, or beside a code without a figure, as a bound, and takes the nearest code among all codes whose 27 °C point is good.
     - ``tests/test_bandgap_emit.py`` (fails on a copy of each temperature bench without its resets, inside the test), ``tests/test_bandgap_startup.py`` (a stand-in 10 mV past the limit fails), and ``tests/test_bandgap_tc.py`` (each study case in both orders; six of them failed on the earlier reader).
   * - FR6
     - ``tc_card`` altered 387 resistor bodies by their paths (``b.xdut.xr.xre_1.x0.brbody``). On the extracted netlist the devices are renumbered and the ``res_array`` level is flattened away, so the first ``alter`` would fail and signoff would void the run at every corner.
     - high
     - ``tc_card`` is a ``command`` bench. ``gravel.bandgap.commands`` reads the netlist that signoff hands it (``$SIGNOFF_NETLIST``), walks its subcircuits down from ``bandgap``, takes the B source of every ``res_xhigh_po`` body under its own device path, renders the bench with that list and runs it. A netlist with no body, or with fewer than the design's 387, is refused.
     - ``tests/test_bandgap_commands.py`` (the 387 bodies of the hierarchy, bodies under new names in a flat netlist and of the generic resistor, no body and one body fewer refused), and ``make extracted``: on the renamed, flattened copy ``tc_card`` at tt prints the same box figure as on the schematic at 3.0 and 3.6 V (29.732 and 26.085 ppm/°C in CI run P). After the solver change of FR10, the copy's run at 3.6 V took another route, came back to the working point at every point and was voided by the kit resistor's overflow, a listed miss (``gravel:test:extracted_route``).
   * - FR7
     - The ``release`` bench fed three binding rows through device probes (``@m.xdut.xm2``, ``xmsu``, ``xm6_1``, the VDSAT of ``xm4_1``) and the net ``s4_1``, which was not labelled, so after the layout it would void on the first probe.
     - high
     - ``s1``, ``s2``, ``s3`` and ``s4_1`` are labelled nets. Each current is read from a replica of its labelled resistor, the cell's own number of segments held between the two nets' voltages: the Q1 leg (VDD to ``s2``), the Q2 leg (VDD to ``s3``), ``rx`` (``pg`` to ``c2``) and ``rs`` (``sn`` to VSS); the pull-down's current is the balance at the mirror gate. The tail's VDSAT comes from the pfet table at the printed VGS, VSD and VSB. The pA leakage moved to the ``leak`` command bench, which finds the pull-down by its nets (gate ``su``, a diffusion on ``pg``) and probes that device.
     - ``tests/test_bandgap_startup.py``: the replica currents against the schematic's device probes within 0.1 % (they agree within 1e-5 at tt), the table's VDSAT against the device's within 10 % (114.0 against 106.8 mV at tt, the tables being 5 um devices in another width bin), the leakage against the pull-down alone within 5 %, each refusing a factor of 2. ``make extracted`` runs ``release`` and ``leak`` on the renamed copy with the same figures within 1e-6.
   * - FR8
     - With only ``d1`` and VREF on the M1 leg, its current can only come from the balance at VREF, which makes the divider test true by construction.
     - medium
     - The M1 leg's current comes from its degeneration drop (VDD to ``s1``) and the core current from the ``rx`` drop, never from M2 or M3. Tolerances: 5 % on each, against 0.2 % (mirror) and 0.23 % (divider) on the working point at every corner and under 2 % from mismatch at 3 sigma.
     - Stand-ins of ``tests/test_bandgap_workpoint.py`` with M1 at 1.5 times the core current and with VREF at 0.8 V over a normal core fail; a healthy stand-in passes.
   * - FR9
     - The CI split of 56 core-minutes cannot be reached as written: ``wp`` took 20 core-minutes against 4, the planted faults 10 minutes, and the comparator's trip rows with the bandgap in the loop over 40 samples would take 14 to 82 core-minutes.
     - high
     - The sub-budgets are set again from CPU seconds measured on the benches as they now run, and one slow VDD ramp of the cell at tt (``studies/bandgap_vdd_ramp.toml``) is timed as the bandgap's part of a trip sample: 49 s, by Gear integration while the loop has no compensation, so about 33 core-minutes for 40 samples at tt (``doc/ci_time.rst``, Budgets). ``tc_mc`` runs as a study over 40 samples outside CI, about 2,600 CPU seconds, and over 4 samples in CI.
     - The CPU seconds of each bench, fault and corner, and the projections, in ``doc/ci_time.rst``. The ``signoff run`` step is still over its 20 minutes on two cores, and the comparator's trip rows cannot hold the transistor-level bandgap in the loop for 40 samples within their 8 minutes.
   * - FR10
     - The plan let a bench retry with gmin or rshunt, which move VREF by 2e-5 to 4e-4 relative, so one retried point could move a box figure by up to 2.4 ppm/°C.
     - medium
     - Only ``wp``, which prints no VREF figure, retries at other gmin values or takes 1 pS shunts. Every other bench solves one circuit at gmin 1e-12 with 1 fS from every node and retries only by another route (``itl2``, ``noopiter``, a sweep of VDD from zero, a two-point sweep, the whole sweep again).
     - ``tests/test_bandgap_emit.py`` fails a bench other than ``wp`` with a shunt above 1 fS or a gmin other than 1e-12, and finds each such line planted in a copy. The supply, release and leakage figures of run S agree with CI run P within 2e-7 relative, the change of the 1 fS shunt; the ``tc`` figures' VREF at 27 °C moved by 1.4e-5 relative where the 1 pS shunts of the search points came out.
   * - FR11
     - The cell as built, after power-up or a small disturbance, at every corner.
     - high
     - None yet: without compensation the cell oscillates, and then fails ``idd`` at ff_hot and fs_cold. It waits for DR2's compensation.
     - ``startup_ok``, ``pm_deg`` and ``idd``, pending.

Rows TR2, TR3 and TR5 come from the third review, held on the first cell netlist (``../shared/design-review.md``). Its other rows (TR1, TR4, TR6 and TR7) are taken up with the temperature closure, the compensation and the mismatch work, and enter this table with those parts.

The first round also checked one concern that turned out not to be a fault. The locked ``psrr`` row has a negative maximum (-45 dB), and a trial run of ``signoff`` passed a figure of -60 dB against it without ``as_printed``.

Closing a finding
-----------------

A finding is closed when the row or test in its last column passes in ``signoff run``. To close it:

#. Run ``signoff run`` on the configuration that holds the row, and confirm that the row or test passes.
#. Remove its entry from ``signoff/pending``, because signoff requires a row under which nothing fails to be removed.
#. Update the last column of this table to name the run that passed it.
