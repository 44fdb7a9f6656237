CI time
=======

CI must end within 60 minutes on a 2-core machine. You measure each step on a clean clone, with a copy of the shared tree beside it, an empty HOME and two cores::

    CI=true HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run

``.ci/run`` prints the time of each step at its end. Record the figures here whenever a step is added.

Run of 2026-12-24, commit "Add gravel lut build: gm/ID tables with named-axis lookups, NPN and resistor sweeps, mismatch coefficients, their tests and user guide", on the 8-core session machine pinned to cores 0 and 1:

.. list-table::
   :header-rows: 1

   * - Step
     - Time
     - Budget on 2 cores
   * - install (system tools checked, ``.venv`` from PyPI with an empty pip cache)
     - 75 s
     - 3 min
   * - ``make lut`` (40 ngspice runs on 2 workers)
     - 3 min 21 s
     - 8 min
   * - ``make test`` (both layouts, layout check, 112 pytest cases)
     - 1 min 50 s
     - 5 min for size, emit and layout, 6 min for pytest
   * - ``signoff run signoff/bandgap.toml`` (drc, lvs, pex of both cells, two planted faults)
     - 39 s
     - 28 min
   * - whole run
     - 7 min 5 s
     - 60 min

The sizing, the bandgap benches and the comparator's sign-off (8 min) are not built yet, so their budgets are still unspent.
