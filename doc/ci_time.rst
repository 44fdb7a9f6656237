CI time
=======

CI must end within 60 minutes on a 2-core machine. You measure each step on a clean clone, with a copy of the shared tree beside it, an empty HOME and two cores::

    CI=true HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run

``.ci/run`` prints the time of each step at its end. Record the figures here whenever a step is added.

Two runs of 2026-12-24, each on an 8-core session machine pinned to cores 0 and 1. Run A is on commit "Add gravel lut build: gm/ID tables with named-axis lookups, NPN and resistor sweeps, mismatch coefficients, their tests and user guide"; run B is on commit "Share the table error and number parsing of the NPN, resistor and MOS tables", on a later machine of the same kind. The two machines differ by a factor of about 2.5 in ngspice speed, so you read the budget against the slower one:

.. list-table::
   :header-rows: 1

   * - Step
     - Run A
     - Run B
     - Budget on 2 cores
   * - install (system tools checked, ``.venv`` from PyPI with an empty pip cache)
     - 75 s
     - 31 s
     - 3 min
   * - ``make lut`` (40 ngspice runs on 2 workers)
     - 3 min 21 s
     - 1 min 17 s
     - 8 min
   * - ``make test`` (both layouts, layout check, pytest: 112 cases in A, 115 in B)
     - 1 min 50 s
     - 54 s
     - 5 min for size, emit and layout, 6 min for pytest
   * - ``signoff run signoff/bandgap.toml`` (drc, lvs, pex of both cells, two planted faults)
     - 39 s
     - 13 s
     - 28 min
   * - whole run
     - 7 min 5 s
     - about 3 min (sum of the steps, 2 min 55 s)
     - 60 min

The sizing, the bandgap benches and the comparator's sign-off (8 min) are not built yet, so their budgets are still unspent.
