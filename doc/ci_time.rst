CI time
=======

CI must end within 60 minutes on a 2-core machine. You measure each step on a clean clone, with a copy of the shared tree beside it, an empty HOME and two cores::

    CI=true HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run

``.ci/run`` prints the time of each step at its end. Record the figures here whenever a step is added.

Runs A and B are of 2026-12-24, runs C to F of 2026-12-25, each on an 8-core session machine pinned to cores 0 and 1. Run A is on commit "Add gravel lut build: gm/ID tables with named-axis lookups, NPN and resistor sweeps, mismatch coefficients, their tests and user guide"; run B is on commit "Share the table error and number parsing of the NPN, resistor and MOS tables", on a later machine of the same kind; run C is on commit "Write the model study page from a run on the committed tree", on a machine like that of run B; run D is on commit "Run the supply bench at the crossings, and test the limits of the design point one step past each", on a machine like that of run B; run E is on commit 1fb5158 ("Give the design study's figures on the model with the NPN knee beside the earlier run"), on a machine like that of run B; run F is on commit 9794684 ("Hold a design with half the Rs to its own release figure, list the two-sense-leg case as a miss, and write up the start-up and working-point runs"), on a machine like that of run B; run G is on commit c6b6a78 ("Test that no bench or template seeds the solution and that only the working-point bench has shunts"), on a machine like that of run B; run K is on commit f6d68bf ("Run signoff's simulations without the HSPICE mode, retry temperature points from a VDD ramp, and record the trim range"), on a machine like that of run B; run N, of 2026-12-26, is on commit 4b23699 ("Take the trim record's netlist digest without the comment lines, which name the design point by the path it was read from"), on a machine like that of run B. The machines of A and B differ by a factor of about 2.5 in ngspice speed, so you read the budget against the slower one:

.. list-table::
   :header-rows: 1

   * - Step
     - Run A
     - Run B
     - Run C
     - Run D
     - Run E
     - Run F
     - Run G
     - Run K
     - Run N
     - Budget on 2 cores
   * - install (system tools checked, ``.venv`` from PyPI with an empty pip cache)
     - 75 s
     - 31 s
     - 31 s
     - 30 s
     - 38 s
     - 36 s
     - 27 s
     - 26 s
     - 36 s
     - 3 min
   * - ``make lut`` (40 ngspice runs on 2 workers)
     - 3 min 21 s
     - 1 min 17 s
     - 1 min 22 s
     - 1 min 17 s
     - 1 min 54 s
     - 2 min 13 s
     - 1 min 54 s
     - 1 min 32 s
     - 1 min 54 s
     - 8 min
   * - ``make study`` (10 ngspice runs on 2 workers, model study in all three resistor views; 14 runs in E, with 200 mismatch samples)
     - not built
     - not built
     - 1 min 18 s
     - 1 min 31 s
     - 2 min 49 s
     - 3 min 42 s
     - 2 min 59 s
     - 2 min 34 s
     - 2 min 47 s
     - no budget of its own in the plan; counted against the 5 min of size, emit and layout
   * - ``make emit`` (netlist and supply bench from the design point, no ngspice run)
     - not built
     - not built
     - not built
     - 0 s
     - 1 s
     - 1 s
     - 0 s
     - 0 s
     - 1 s
     - counted against the 5 min of size, emit and layout
   * - ``make test`` (both layouts, layout check, pytest: 112 cases in A, 115 in B, 201 in C, 220 in D, 278 in E, 328 in F, 335 in G, 419 in K and 500 in N, of which pytest itself took 5 min 21 s in F, 4 min 48 s in G, 5 min 16 s in K and 12 min 6 s in N)
     - 1 min 50 s
     - 54 s
     - 51 s
     - 1 min 18 s
     - 2 min 8 s
     - 5 min 26 s
     - 4 min 52 s
     - 5 min 20 s
     - 12 min 11 s
     - 5 min for size, emit and layout, 6 min for pytest
   * - ``signoff run signoff/bandgap.toml`` (drc, lvs, pex of both cells, two planted faults; in D also the supply bench, 25 runs on the schematic; in E nine planted faults, of which ``ic_tolerance_tight`` runs the model study again and ``pfet_body_reversed`` builds one corner of the tables; in F also the ``wp`` and ``release`` benches at their corners, 24 min 48 s for the spec check, and ten planted faults, 11 min 46 s; in G 17 min 23 s and 7 min 25 s; in K also the ``tc`` and ``tc_card`` benches, 21 min 39 s for the spec check and eleven planted faults, 9 min 0 s; in N 25 min 56 s and 10 min 4 s)
     - 39 s
     - 13 s
     - 15 s
     - 23 s
     - 5 min 50 s
     - 36 min 35 s
     - 24 min 49 s
     - 30 min 40 s
     - 36 min 1 s
     - 28 min
   * - whole run
     - 7 min 5 s
     - about 3 min (sum of the steps, 2 min 55 s)
     - about 4 min (sum of the steps, 4 min 17 s)
     - about 5 min (sum of the steps, 4 min 59 s)
     - about 13 min (sum of the steps, 13 min 20 s)
     - about 49 min (sum of the steps, 48 min 33 s)
     - about 35 min (sum of the steps, 35 min 1 s)
     - about 41 min (sum of the steps, 40 min 32 s)
     - about 54 min (sum of the steps, 53 min 30 s)
     - 60 min

Runs A to D build the tables with 40 mismatch pairs and runs E to G with 200. At the speed of run A's machine, run D would take about 13 min and run E about 33 min, of which the planted faults take 15 min. Run F stayed within the 60 min on this machine, but its sign-off step was over its 28 min budget: each corner of the ``wp`` bench took 6.5 to 9.5 min on one core, because most DC points of the cell fall back to gmin stepping (``doc/bandgap.rst``, Working point), and the planted fault ``wp_apart_sign`` runs that bench once more. With the shunts of commit 313ee79 a corner takes 4 to 6.5 min, and run G's sign-off step fits its budget with 3 min to spare. At run A's speed run G would take about 1 h 30 min, so the solver time of the ``wp`` bench stays the first thing to win back before the temperature benches of the next issue, which sweep the cell too, land. The sizing, the bandgap benches other than ``supply``, ``wp`` and ``release``, and the comparator's sign-off (8 min) are not built yet, so their budgets are still unspent.

Run K is the first with the temperature benches. Its ``tc`` runs took 557 s and its ``tc_card`` runs 620 s, summed over the ten runs of each on the two workers, so the two benches took about 9 min 49 s of the run, over their 8 min budget. Its sign-off step took 30 min 40 s against 28 min. The ``wp`` bench took 1216 s over its five runs, the ``supply`` bench 126 s over 25 and ``release`` 30 s over 3. Run K also ran every simulation of signoff without ngspice's HSPICE mode for the first time (``doc/bandgap.rst``, Temperature coefficient); run J before it, on commit c0a1705 in that mode, was stopped during its ``tc`` runs after about 3 min a run. The whole run fits the 60 min with 19 min to spare.

Run N is the first with the working-point judge of the output branch and the core's collector current (``doc/bandgap.rst``, Working point), which the ``wp``, ``tc`` and ``tc_card`` benches run at every point and every try. Their runs, summed over the runs of each bench from the start of its deck to the end of its log, and per corner:

.. list-table::
   :header-rows: 1

   * - Bench
     - Run K (s)
     - Run N (s)
     - Run N, per corner (s)
   * - ``wp``
     - 1216
     - 1483
     - tt 270, ss_cold 308, ff_hot 249, sf_hot 220, fs_cold 436
   * - ``tc``, 3.0 and 3.6 V
     - 557
     - 697
     - tt 81 and 72, ss_cold 52 and 80, ff_hot 94 and 78, sf_hot 51 and 79, fs_cold 49 and 61
   * - ``tc_card``, 3.0 and 3.6 V
     - 620
     - 686
     - tt 87 and 57, ss_cold 67 and 72, ff_hot 66 and 50, sf_hot 80 and 60, fs_cold 62 and 85
   * - ``supply`` (25 runs)
     - 126
     - 149
     - no change to the bench
   * - ``release`` (3 runs)
     - 30
     - 33
     - no change to the bench but its header

The judge adds three figures and a swept value to every point, and the ``let`` lines that keep and print them; the figures themselves are the same as in run K. Most of the growth of the test step comes from the stand-in runs of the working-point and temperature benches (about 220 s for the 16 cases of the output branch, the core's collector current and the rails, and about 165 s for the temperature bench's stand-ins, in a ``pytest --durations`` run on two cores), each of whose tries runs the rails check over about 1,170 node names in the ngspice control language. The whole run fits the 60 min with 6 min 30 s to spare; the sign-off step is 8 min over its 28 min budget and the test step 6 min over its 6 min for pytest. The rails check moves out of the decks into the post-processors with the issue for benches on the extracted cell, and the solver budget issue after it brings the benches back inside their budgets.

Run P, of 2026-12-26, is on commit 6db0007 ("Run the bandgap benches on labelled nets only: rails check from raw files, replica currents, and command benches for the card view and the leakage"), on a machine like that of run B. The decks check only the 18 labelled nets and VREF, and the post-processors read every node from the raw files; ``tc_card`` and the new ``leak`` bench are ``command`` benches. Its steps: install 27 s, lut 95 s, study 176 s, emit 1 s, test 350 s (pytest 5 min 45 s against 11 min 10 s in run N, since no try runs the rails check over 1,170 node names any more), ``signoff run`` 31 min 11 s (spec 1429 s, faults 440 s), and the new step ``make extracted`` 6 min 30 s, 48 min 30 s in all. The benches, summed over their runs from the start of each deck to the end of its log, and per corner:

.. list-table::
   :header-rows: 1

   * - Bench
     - Run N (s)
     - Run P (s)
     - Run P, per corner (s)
   * - ``wp``
     - 1483
     - 1320
     - tt 248, ss_cold 344, ff_hot 207, sf_hot 204, fs_cold 317
   * - ``tc``, 3.0 and 3.6 V
     - 697
     - 636
     - tt 88 and 85, ss_cold 49 and 86, ff_hot 64 and 68, sf_hot 28 and 49, fs_cold 44 and 76
   * - ``tc_card``, 3.0 and 3.6 V
     - 686
     - 626
     - tt 70 and 50, ss_cold 55 and 68, ff_hot 70 and 44, sf_hot 81 and 59, fs_cold 58 and 72
   * - ``supply`` (25 runs)
     - 149
     - 174
     - tt 29, ss_cold 32, ff_hot 41, sf_hot 43, fs_cold 29
   * - ``release`` (2 runs)
     - 33
     - 34
     - ss_cold 17, ff_hot 18
   * - ``leak`` (2 runs)
     - new
     - 5
     - ff_hot 3, sf_hot 1

The supply bench took 25 s more than in run N over its 25 runs, with its tighter tolerances (``POINT_SOLVER`` in ``gravel/bandgap/emit.py``) and its retry on parted collectors. ``make extracted`` runs every bench at tt on the renamed, flattened copy of the cell, and ``release`` and ``leak`` at tt on the schematic too, because their rows hold other corners; the ``wp`` run at tt, about 250 s on one core, sets its length. The whole run fits the 60 min with 11 min 30 s to spare; the sign-off step is still 3 min over its 28 min budget, which the solver budget issue takes up.
Solver settings
---------------

The cell's DC solution is the cost of every bench: about 380 kit resistor bodies, each a B source because its value holds v(), take most of each Newton iteration, at 3 to 5 ms an iteration on one core. A point that ngspice reaches directly from its neighbour costs tens of iterations; a point that falls back to gmin stepping costs 400 to 3,000, and most of a run's time goes into those few points. You choose a bench's settings from runs of that bench, at tt and fs_cold, with its figures compared before and after.

The runs below are scratch runs of 2026-12-26 on the benches of commit 6d553f1, each composed by ``signoff sim`` and run again by ngspice alone under each setting, six at a time on cores 2 to 7 of the session machine. The settings are ``itl2=200`` (up to 200 Newton iterations for a DC sweep point and for each gmin step, against ngspice's 50) and ``optran 0 1 1 100n 10u 0`` (no first Newton run, straight into gmin stepping, written ``noopiter`` below). Time is the wall time of the run on one core, iterations are ngspice's own count (``rusage``; the ``tc`` decks of that commit reset the circuit, which clears it), and the route counts dynamic gmin stepping and its failures, after which ngspice runs true gmin stepping.

.. list-table::
   :header-rows: 1

   * - Bench, corner
     - ngspice's own
     - itl2=200
     - noopiter
     - both
   * - ``supply``, tt, -40 °C, 3.0 V
     - 13.3 s, 2,964 iterations, gmin stepping failed once
     - 3.8 s, 950, no failure
     - 9.5 s, 2,863, failed once
     - 4.1 s, 849, no failure
   * - ``supply``, tt, 125 °C, 3.6 V
     - 0.7 s, 29, direct
     - 0.6 s, 29, direct
     - 2.0 s, 414
     - 3.5 s, 756
   * - ``supply``, fs_cold, -40 °C, 3.0 V
     - 7.7 s, 1,709, failed once
     - 12.4 s, 3,044, failed once
     - 6.8 s, 1,660, failed once
     - 13.2 s, 2,995, failed once
   * - ``supply``, fs_cold, 125 °C, 3.6 V
     - 2.8 s, 659
     - 9.6 s, 2,271
     - 2.5 s, 558
     - 9.4 s, 2,170
   * - ``leak``, tt
     - 2.9 s, 452
     - 3.8 s, 935, failed once
     - 1.8 s, 351
     - 4.0 s, 834, failed once
   * - ``leak``, fs_cold
     - 9.1 s, 2,461, failed once
     - 4.1 s, 814
     - 11.3 s, 2,443, failed once
     - 4.4 s, 796
   * - ``release``, tt
     - 7.3 s, 1,530
     - 14.3 s, 2,910, failed once
     - 6.3 s, 1,414
     - 14.4 s, 2,794, failed once
   * - ``release``, fs_cold
     - 21.5 s, 4,384, overflow logged
     - 19.7 s, 4,641
     - 24.1 s, 4,301, overflow logged
     - 25.1 s, 4,457
   * - ``tc``, tt, 3.0 V
     - 70.0 s, 35.828430 ppm/°C
     - 58.4 s, 35.828439
     - 75.2 s, 35.828430
     - 68.2 s, 35.828439
   * - ``tc``, tt, 3.6 V
     - 64.8 s, no figure (another state from -35 °C)
     - 99.9 s, 36.052825
     - 75.8 s, no figure
     - 104.7 s, 36.052825
   * - ``tc``, fs_cold, 3.0 V
     - 42.4 s, 44.561230
     - 76.2 s, 44.562359
     - 41.8 s, 44.561230
     - 85.8 s, 44.562359
   * - ``tc``, fs_cold, 3.6 V
     - 63.7 s, 44.579865
     - 69.2 s, 44.581547
     - 59.6 s, 44.579865
     - 72.9 s, 44.581547
   * - ``tc_card``, tt, 3.0 V
     - 61.6 s, 29.731993
     - 77.8 s, 29.731991
     - 61.9 s, 29.731993
     - 89.4 s, 29.731991
   * - ``tc_card``, tt, 3.6 V
     - 55.7 s, 26.084987
     - 91.3 s, 26.084986
     - 48.3 s, 26.084987
     - 83.7 s, 26.084986
   * - ``tc_card``, fs_cold, 3.0 V
     - 51.3 s, 21.632057
     - 92.6 s, 21.632059
     - 53.1 s, 21.632057
     - 91.9 s, 21.632059
   * - ``tc_card``, fs_cold, 3.6 V
     - 75.0 s, no figure (another state from -40 °C)
     - 47.1 s, 21.516860
     - 80.9 s, no figure
     - 40.2 s, 21.516860
   * - ``wp``, tt
     - 224 s, 58,213 iterations, wp_ok 1, 14 points retried
     - 306 s, 78,298, wp_ok 1, 20 retried
     - 234 s, 56,832
     - 275 s, 72,743, wp_ok 1, 20 retried
   * - ``wp``, fs_cold
     - 357 s, 88,609, wp_ok 1, 37 retried
     - 409 s, 103,579
     - 321 s, 83,934
     - 394 s, 100,353, wp_ok 0 (one point lost)

Under every setting the operating-point benches read the same figures: VREF, idd and the leakage agree to under 1e-8 relative. The ``tc`` figures moved by up to 0.0017 ppm/°C only where a 27 °C search point was solved again at another gmin, which that commit's decks still did. No setting is faster at every point, because each changes which points fall back to gmin stepping. ``itl2=200`` held the two temperature sweeps that had started in another state, at tt and 3.6 V and in the card view at fs_cold and 3.6 V, and made every other run slower. Scratch runs of the same cell (tt, code 1000, 3.0 V, and fs_cold, code 1100, 3.6 V) found:

* An operating point at 27 °C took 2.1 and 1.8 s from scratch, 5.7 and 7.4 s with 1 pS from every node, 4.5 and 6.4 s with 1 fS, and 10.7 and 4.0 s with ``itl2=200``.
* ``dc temp -40 125 5`` after it took 22.8 and 24.0 s, with 1 fS from every node 20.4 and 10.1 s, with 1 pS 25.3 and 35.9 s. Steps of 11 and 15 °C took 14 to 28 s. The same sweep run down from 125 °C in 11 °C steps was faster, but at tt and 3.0 V and at fs_cold and 3.6 V it landed in another state at 125 °C and kept to it, so it serves only as a later try.
* Source stepping alone (``optran 1 0 1``) took 19,000 to 23,000 iterations (112 to 145 s) for the same point, and the transient operating point alone (``optran 0 0 0``) 114,586 iterations, landing off the working point (VREF 0.78 V, collectors 0.3 V apart) at every try.
* In the card view at sf_hot and ff_hot, four to six of the trim search's points logged the kit resistor's overflow (``out of range for ^``) without shunts, which voids the run, and none with 1 fS from every node. VREF at sf_hot and 3.0 V read 0.600139833 V with 1 fS, 0.600139899 V with 10 fS and 0.600140569 V with 100 fS.

The benches now take these settings:

.. list-table::
   :header-rows: 1

   * - Bench
     - Settings
     - Later tries
   * - ``supply``, ``release``, ``leak``
     - KLU, reltol 1e-6, vntol 1 nV, abstol 1 fA, 1 fS from every node (``POINT_SOLVER``)
     - op by the ``itl2`` route, then by the ``noopiter`` route, all at gmin 1e-12
   * - ``tc``, ``tc_card``
     - KLU, reltol 1e-5, 1 fS from every node (``TC_SOLVER``)
     - search points: op by the ``itl2`` and ``noopiter`` routes, then a sweep of VDD from zero; sweeps with more than 2 points off: the whole sweep by the ``itl2`` route, then down from 125 °C; single points: a sweep of VDD from zero, two-point sweeps from each neighbour, op by the ``itl2`` route
   * - ``wp``
     - KLU, 1 pS from every node (``WP_SOLVER``)
     - op at five other gmin values, then two-point sweeps from each neighbour, as before

Every try of a bench that prints a figure solves the same circuit, so a retry cannot move a figure by more than the solver's tolerance. Each bench's figures before the change (CI run P, and the scratch runs above on its benches) and after it (run S, see Budgets), at one corner:

* ``supply``: the worst ``idd`` 13.2943665 against 13.2943688 uA (fs_cold, 125 °C, 3.6 V), ``vref_pu`` 0.600150168 against 0.60015018 V at tt, which is the 1 fS shunts' own current, under 2e-7 relative.
* ``release`` and ``leak``: 0.509112307 against 0.509112233 at ss_cold, 2.81770829e-06 against 2.81770794e-06 at sf_hot.
* ``tc`` at tt and 3.0 V: the sweep's least and greatest VREF 0.597727497 and 0.601275716 V against 0.597727498 and 0.601275730 V. VREF at 27 °C at the trimmed code reads 0.600203669 against 0.600195575 V, 1.35e-5 lower, because the 1 pS shunts of the search points are gone, so the box figure moves from 35.828430 to 35.829042 ppm/°C and ``tc_rb_units`` from 24.559 to 24.576.
* ``wp``: ``wp_ok`` is 1 at every corner with its sweeps at gmin 1e-12 and at 1e-10 (below).

The working-point bench prints no VREF figure and keeps its gmin values and 1 pS shunts. A signoff sim of that bench with two whole-sweep tries at gmin 1e-10 and 3e-12 took 1465 s over its five corners against 1320 s without them in run P, so it runs no sweep again whole. Its sweeps now take their first try at gmin 1e-10, its old second try, and ngspice's own 1e-12 comes second (``WP_GMIN``). Runs of the bench at its five corners on 2026-12-26, four at a time on cores 2 to 5 beside a CI run, took 1286 s that way against 1511 s with 1e-12 first: tt 300 against 287 s, ss_cold 343 against 337 s, ff_hot 202 against 252 s, sf_hot 216 against 243 s, fs_cold 225 against 392 s, with 7 to 18 points retried against 8 to 37 and ``wp_ok`` 1 at every corner both ways.

Budgets
-------

The architecture's split of the bandgap's sign-off step (28 min, 56 core-minutes on two cores) was a first estimate. Run S, a ``signoff sim`` of every bench at every corner on the schematic on 2026-12-26 with the settings above, six runs at a time on six cores, gives the CPU seconds below, each run counted from the start of its deck to the end of its log. The ``wp`` seconds come from the runs of that bench with its first try at gmin 1e-10 (Solver settings). The faults come from the sign-off step of the last CI run on commit 6d553f1, after run P and with the same faults: each is the wall time of the fault's command on the clean copy and on the faulted copy, as signoff ran them, two faults at a time.

.. list-table::
   :header-rows: 1

   * - Bench or fault
     - CPU seconds
     - Per corner (s)
     - First estimate (s)
   * - drc, lvs and pex of both cells
     - 68
     - no corners
     - 240
   * - ``supply`` (25 runs), ``release`` (2), ``leak`` (2)
     - 139, 31, 7
     - supply: tt 19, ss_cold 32, ff_hot 29, sf_hot 29, fs_cold 30
     - 180
   * - ``wp``
     - 1286
     - tt 300, ss_cold 343, ff_hot 202, sf_hot 216, fs_cold 225
     - 360
   * - ``tc``, 3.0 and 3.6 V
     - 715
     - tt 44 and 109, ss_cold 92 and 59, ff_hot 55 and 74, sf_hot 64 and 55, fs_cold 70 and 93
     - 720 for both benches
   * - ``tc_card``, 3.0 and 3.6 V
     - 753
     - tt 75 and 55, ss_cold 52 and 120, ff_hot 49 and 100, sf_hot 57 and 60, fs_cold 51 and 134
     - (with ``tc``)
   * - faults: ``ic_tolerance_tight`` (the model study again), ``wp_apart_sign`` and ``supply_guard_sign`` (stand-in runs, clean and faulted), ``pfet_body_reversed`` (one corner of the tables, clean and faulted), ``rb_2x`` (``tc`` at ten runs, one core), the others
     - 259, 102, 94, 94, 144, 80
     - no corners
     - 660

The benches of today take about 2,930 CPU seconds and the faults about 770, against the 1,140 and 660 that the first estimates give them, so the sign-off step takes about 31 minutes on two cores against its 20. The temperature benches print a figure at every corner now, and each of their runs spends about half its time in the trim search's five or six operating points from scratch (1 to 13 s each) and half in the sweep, whose cost is the few points that fall back to gmin stepping. ``wp`` is the largest item. Its retries are operating points from scratch at other gmin values, one for each point that a sweep carried off the working point from a first point that landed elsewhere.

Benches still to come are projected from these costs. An operating point from scratch takes 1 to 13 s on one core, a DC sweep point that follows from its neighbour about 0.3 s, a 34-point temperature sweep 20 to 40 s, and a mismatch sample of the supply bench 7.4 s on average (743 s over the 100 samples of ``studies/bandgap_supply_mc.toml``). A transient of the cell costs about 6 ms a time point at 1 us steps: ``studies/bandgap_vdd_ramp.toml``, one ramp of VDD at tt from 3.3 V down to 2.6 V and back in 1 ms each way, took 2,170 time points and 35 s of analysis, 49 s for the whole ``signoff sim`` (2026-12-26, on one core beside a CI run). The loop has no compensation yet and oscillates under either integration method at short steps. The study runs by Gear integration, whose 1 us steps damp that oscillation, so the ramp gives VREF on the working point, not the VREF of the running cell, and the ramp's cost must be measured again on the compensated cell. On the way down VREF lay 0.17 to 0.20 mV below its DC value at 3.1 to 2.7 V, and as far above on the way up, half as much with 2 ms slopes, so 1 ms slopes resolve a trip to about 1 mV of VDD.

.. list-table::
   :header-rows: 1

   * - Bench or row
     - Runs
     - Projected CPU seconds
   * - ``line`` and ``vref_2v8``: a VDD sweep from 3.6 V down to 2.8 V at the trimmed code
     - 5 corners
     - 150 to 300
   * - ``psrr``: an operating point and one AC point at 100 Hz
     - 5 corners
     - 25 to 70
   * - ``loop``: an operating point and two AC sweeps of the Middlebrook probe, on the extracted netlist
     - 5 corners
     - 50 to 100
   * - ``startup``: 1 us and 1 ms VDD ramps from zero, each with 200 us after it, at 1 us steps
     - 5 corners, 2 ramps
     - 50 to 250 at 6 ms a time point, once the loop is stable
   * - ``dc`` (row ``sigma``): the operating point over 40 mismatch samples
     - 40 samples at tt
     - about 300
   * - ``noise``
     - 5 corners
     - 25 to 70
   * - ``tc_mc``: the trim and a temperature sweep per sample
     - 40 samples at tt, outside CI
     - about 2,600 (60 s a sample); 4 samples in CI's 240 s
   * - the comparator's trip rows with the bandgap in the loop: one slow VDD ramp per sample
     - 40 samples
     - about 1,960 at tt (49 s a sample), about 9,800 at five corners

The comparator's trip rows therefore cannot hold the transistor-level bandgap for 40 samples inside the comparator's 8 minutes (960 core-seconds on two cores): the bandgap's part alone takes about 33 core-minutes at tt. Their benches need VREF as a source that follows the bandgap's own VREF against VDD from its DC benches, or far fewer samples with the cell in the loop, and that choice goes with the comparator.

Sub-budgets set again from these figures, in core-minutes of the 56 of the bandgap's sign-off step:

.. list-table::
   :header-rows: 1

   * - Item
     - First estimate
     - Measured or projected
   * - drc, lvs and pex
     - 4
     - 1.1
   * - ``supply``, ``release``, ``leak``
     - 3
     - 3.0
   * - ``wp``
     - 6
     - 21
   * - ``tc`` and ``tc_card``
     - 12
     - 24.5
   * - ``tc_mc``
     - 4
     - 4 (4 samples)
   * - ``loop``, ``startup``, ``line``, ``psrr``
     - 10
     - 5 to 12
   * - ``dc`` over 40 samples
     - 5
     - 5
   * - ``noise``
     - 1
     - 1
   * - faults
     - 11
     - 13, more with ``rb_2x`` rebuilding the layout
   * - all
     - 56
     - 78 to 85

The measured and projected items leave the step 22 to 29 core-minutes over its 56, 11 to 15 minutes on two cores, almost all of it in ``wp`` and the temperature benches, whose cost is the cell's DC solution. No solver setting closes that gap (see Solver settings). The closure's choice of the R2 and R3 segments is the largest lever left (one segment each made a Newton iteration 2.5 times cheaper in the architecture's probe), and ``wp`` can drop its VDD sweeps once the line bench covers them.

Run Q, of 2026-12-26, is on commit cfb06d5 ("Give the working-point bench's figures both ways and name the segment choice as the lever left in the CI time record"), on a machine like that of run B, alone on it. Its steps: install 34 s, lut 113 s, study 162 s, emit 1 s, test 375 s (pytest 6 min 10 s), ``signoff run`` 38 min 33 s (drc 62 s, spec 1671 s, faults 641 s) and ``make extracted`` 7 min 46 s, 57 min 44 s in all. The lut, study and test steps, which did not change, took 13 % to 27 % longer than in the last run on commit 6d553f1, so this machine ran slower than that run's. The benches, summed over their runs from the start of each deck to the end of its log, and per corner:

.. list-table::
   :header-rows: 1

   * - Bench
     - Run P (s)
     - Run Q (s)
     - Run Q, per corner (s)
   * - ``wp``
     - 1320
     - 1279
     - tt 331, ss_cold 321, ff_hot 186, sf_hot 214, fs_cold 227
   * - ``tc``, 3.0 and 3.6 V
     - 636
     - 763
     - tt 58 and 131, ss_cold 97 and 78, ff_hot 50 and 71, sf_hot 76 and 50, fs_cold 63 and 89
   * - ``tc_card``, 3.0 and 3.6 V
     - 626
     - 899
     - tt 63 and 61, ss_cold 61 and 143, ff_hot 72 and 131, sf_hot 66 and 73, fs_cold 66 and 163
   * - ``supply`` (25 runs)
     - 174
     - 174
     - tt 19, ss_cold 46, ff_hot 44, sf_hot 35, fs_cold 33
   * - ``release`` (2 runs)
     - 34
     - 35
     - ss_cold 24, ff_hot 11
   * - ``leak`` (2 runs)
     - 5
     - 9
     - ff_hot 4, sf_hot 5

The faults took 641 s: ``ic_tolerance_tight`` 330 s, ``rb_2x`` 272 s (ten ``tc`` runs on one core, each stopping after its two end codes, 18 to 114 s a run), ``pfet_body_reversed`` 73 and 67 s, ``wp_apart_sign`` 66 and 66 s, ``supply_guard_sign`` 46 and 63 s, ``switch_deck_count_fixed`` 25 and 28 s, the model faults 9 and 9 to 13 s, ``npn_removed`` 6 s and ``guard_ring_removed`` 5 and 4 s, each on the clean copy and on the faulted one. Every ``tc`` and ``tc_card`` run printed a figure, with the same values as run S. The runs that printed none in run P now take the whole-sweep tries and their points' own tries, 131 to 163 s each, and the trim search's operating points, without their 1 pS shunts, took 1 to 13 s each in run S and up to about 50 s with their later tries in ``rb_2x``, against about 1 s with the shunts in the scratch runs of 2026-12-25. So the temperature benches cost 400 s more than in run P, ``rb_2x`` 130 s more, and the whole run ends 2 min 16 s inside the 60 minutes. The next bench cannot be added before the sign-off step is brought down, and the trim search's operating points are the first place to look.
