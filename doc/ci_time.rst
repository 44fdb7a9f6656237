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