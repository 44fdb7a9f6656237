Device tables
=============

Every sizing step in gravel reads its device data from ``build/lut/``. The folder holds gm/ID tables of the two 5 V MOS devices, VBE and beta of the NPN unit against temperature, R(T) of the ``res_xhigh_po`` unit segment, and the mismatch coefficients that the error budgets use. All of it comes from ngspice 45 runs on ``$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice``, so the tables hold what the simulator applies, which is also what the benches and ``signoff`` see.

Building the tables
-------------------

You build the tables with::

    make lut
    # or
    .venv/bin/python -m gravel lut build --devices nfet_g5v0d10v5,pfet_g5v0d10v5 --corners tt,ss,ff,sf,fs --temps -40,27,125

The command collects every sweep as one list of ngspice runs and spreads them over one worker for each core that the process may use (``nproc``). Each run has its own folder under ``build/lut/runs/`` and runs with one thread, and the command prints a line as each run ends. A run that exits non-zero, prints an error or leaves out an output file stops the build, and ``build/lut/manifest.json`` is written only when every part has been written. ``--only mos,npn,res,mismatch`` builds some parts while you work, and ``--workers N`` sets the number of parallel runs.

The build makes 40 ngspice runs: 30 for the MOS tables, three each for the NPN and the resistor, and four for mismatch. The figures quoted on this page come from ``taskset -c 0,1 make lut`` on commit ``1748a28``, which ran on two workers in 2 min 14 s on the 8-core session machine while other jobs shared it. The same command on commit ``07afde4``, the last with 40 mismatch pairs, took 1 min 57 s on that machine and wrote the same MOS, NPN and resistor files, compared value by value. The four mismatch decks make the difference: ``.venv/bin/python -m gravel lut build --only mismatch --workers 2`` took 32 s at 200 pairs on ``1748a28`` and 13 s at 40 pairs on ``07afde4``. The CI times of the 40-pair build are runs A to D in ``doc/ci_time.rst``, which names their commits.

MOS gm/ID tables
----------------

There is one table for each device, corner and temperature, named ``DEVICE_CORNER_TEMP.npz`` (for example ``pfet_g5v0d10v5_ss_m40.npz``). A table holds its metadata and axes beside the quantities, so that no reader depends on the order of the axes. Each quantity is an array over the four axes below, in the order ``l, vgs, vds, vsb``.

.. list-table::
   :header-rows: 1

   * - Axis
     - Values
     - Unit
   * - ``l``
     - 0.5, 0.75, 1, 1.5, 2, 3, 4, 6, 8
     - um
   * - ``vgs``
     - 0 to 3.6 in 25 mV steps
     - V
   * - ``vds``
     - 0.025, 0.05, 0.1, 0.2, 0.3, 0.5, 0.75, 1, 1.5, 2, 2.5, 3, 3.6
     - V
   * - ``vsb``
     - 0, 0.25, 0.5, 1, 1.5, 2
     - V

.. list-table::
   :header-rows: 1

   * - Quantity
     - Unit
     - Meaning
   * - ``id_w``
     - A/um
     - drain current over width
   * - ``gm_id``
     - 1/V
     - transconductance over drain current
   * - ``gds_id``
     - 1/V
     - output conductance over drain current
   * - ``cgg_w``
     - F/um
     - total gate capacitance over width, overlaps included
   * - ``cgd_w``
     - F/um
     - gate-drain capacitance over width, overlap included
   * - ``vth``
     - V
     - threshold voltage that the model reports
   * - ``vdsat``
     - V
     - saturation voltage that the model reports

Voltages and currents of the pfet are magnitudes (VSG, VSD, VBS and the source current), so both devices read the same way. ``vsb`` is the reverse bias of the body. The devices are swept at W = 5 um with one finger. ``id_w`` scales a design to another width only as far as the kit's narrow-width terms allow, so a sized device is always checked in ngspice at its own width.

The operating-point capacitances that ngspice reports for BSIM4 leave out the overlap charges. The tables add them back (``cgg + cgdo + cgso + cgbo`` and ``cgdo - cgd``), and a test compares both with the gate current of an AC run.

The grid covers the operating points of the bandgap and the comparator and no more, because the whole CI run must end within 60 minutes on two cores:

* ``l`` runs from the shortest 5 V gate (0.5 um, the trim switches) to 8 um, the longest that the mirrors (W L of at least 32 um2) and the comparator's loads need.
* ``vgs`` runs to 3.6 V, the highest supply, which the trim switches see on their gates.
* ``vds`` starts at 25 mV for the trim switches in their linear region and ends at the highest supply.
* ``vsb`` reaches 2 V for the comparator's PMOS input pair, whose inputs sit near 0.6 V with the body at VDD.

Only the three temperatures of the build are tabulated, and a lookup at any other temperature is refused.

Looking up a value
------------------

You look up a quantity with named axes::

    from gravel import lut

    lut.lookup("pfet_g5v0d10v5", corner="ss", temp=-40, quantity="gm_id",
               l=4.0, vds=1.0, vsb=0.0, vgs=1.3)

The lookup interpolates linearly between grid points, and ``id_w`` in its logarithm. A point outside the grid, a missing or unknown axis, an unknown quantity and a corner or temperature without a table each raise ``lut.TableError``, and nothing is ever extrapolated. The tables are read from ``build/lut/`` unless you pass ``root=`` or set ``GRAVEL_LUT``.

Sizing needs the inverse lookups:

* ``lut.vgs_for(device, corner=, temp=, gm_id=, l=, vds=, vsb=)`` returns the VGS at which the device has that gm/ID. It searches the side of the gm/ID curve above its peak, and refuses a gm/ID above the peak, below the table's least value, or a curve that rises again above its peak.
* ``lut.width_for(device, corner=, temp=, gm_id=, current=, l=, vds=, vsb=)`` returns the width in um and the VGS of a device that carries ``current`` at that gm/ID.

``gravel lut lookup DEVICE --corner C --temp T --l L --vgs V --vds V --vsb V`` prints every quantity at one point.

As a check of the tables against the plan, the VSG and VGS at which the headroom devices of the bandgap draw 1 uA (VDS of 1 V) are read from the tables below. They agree with the plan's exploratory sweep (1.36, 1.23 and 1.06 V for the pfet, 1.07, 0.99 and 0.88 V for the nfet) within 10 mV.

.. list-table::
   :header-rows: 1

   * - Corner
     - pfet W/L = 4/4, VSG
     - nfet W/L = 2/4, VGS
   * - ss, -40 °C
     - 1.362 V (gm/ID 9.4)
     - 1.062 V (gm/ID 11.3)
   * - tt, 27 °C
     - 1.235 V (gm/ID 8.3)
     - 0.983 V (gm/ID 9.2)
   * - ff, 125 °C
     - 1.069 V (gm/ID 7.3)
     - 0.874 V (gm/ID 7.3)

NPN unit
--------

``npn_05v5.csv`` holds VBE, beta and the base current of ``sky130_fd_pr__npn_05v5_W1p00L1p00`` from -40 to 125 °C in 5 °C steps, at collector currents of 0.01, 0.1, 1 and 10 uA with VCB = 0. The 0.01 uA sweep covers one of the 24 Q2 units of the bandgap core, which runs near 45 nA. Each device is fed a fixed collector current, and a unity-gain source holds the base at the collector voltage, so the current is exact and nothing is interpolated. The card's DC parameters (IS, BF, ISE, VAF) depend only on the resistor-process parameters of the library, not on the FET corner, so the sweep runs at the three resistor views: nom (section ``tt``), high (``hh``) and low (``ll``). The bandgap's ss_cold and sf_hot corners take the high view, ff_hot and fs_cold the low view.

``npn_05v5_fit.json`` holds beta(T) at each view and current as ``c0 + c1 (T - 27) + c2 (T - 27)^2``, with the worst residual of the fit. The build fails when a residual passes 0.5 %. You read the data with ``gravel.lut.npn.vbe(view, ic, temp)``, ``beta(...)`` and ``fitted_beta(...)``. Temperatures between the sweep points are interpolated, and a current other than the four swept ones is refused.

.. list-table:: NPN at 1 uA
   :header-rows: 1

   * - View
     - VBE at -40, 27, 125 °C
     - beta at -40, 27, 125 °C
     - Worst fit residual
   * - nom
     - 0.835, 0.718, 0.539 V
     - 18.3, 35.9, 64.6
     - 0.02 %
   * - high
     - 0.839, 0.723, 0.546 V
     - 30.2, 58.3, 103.1
     - 0.05 %
   * - low
     - 0.831, 0.712, 0.532 V
     - 9.4, 18.7, 34.0
     - 0.01 %

At 0.01 uA and 27 °C beta is 27.9 at nom, 38.2 at high and 16.5 at low, and the worst residual of any fit is 0.29 % (high view, 0.01 uA), in the ``make lut`` run on ``1748a28``.

The swept beta lies 1.4 to 12.4 % below the card's bf (1 + tbf1 dT + tbf2 dT^2), because the ISE term draws base current at 1 uA. Note that ngspice reads the card's ``tref = 30`` as the nominal temperature. A hand calculation of bf(T) plus the ISE current, with the card values read from ``models_bjt.spice``, agrees with the sweep within 0.2 % at -40, 25 and 125 °C in every view. A hand calculation of VBE from IS(T) and NF(T), as ngspice scales them, plus the drops on RB and RE, agrees within 0.1 mV at the same points (both in ``tests/test_lut_npn.py``).

Poly resistor
-------------

``res_xhigh_po.csv`` holds R(T) of the unit segment, 1.41 um wide and 3.01 um long, from -40 to 125 °C at the nom, high and low views. ngspice applies no temperature coefficient to the body of ``res_xhigh_po``, because the kit draws it as an expression resistor, so only the two heads follow their card coefficients.

.. list-table:: Unit segment
   :header-rows: 1

   * - View
     - R at -40 °C
     - R at 27 °C
     - R at 125 °C
   * - nom
     - 4,491 Ohm
     - 4,495 Ohm
     - 4,471 Ohm
   * - high
     - 5,162 Ohm
     - 5,165 Ohm
     - 5,139 Ohm
   * - low
     - 3,821 Ohm
     - 3,824 Ohm
     - 3,803 Ohm

``res_xhigh_po.json`` holds the card's sheet resistance and the tc1 and tc2 of body and heads in each view, evaluated from ``models_resistors.spice``, for benches that apply the card's coefficient. The swept R at 27 °C agrees with a hand calculation from the card's sheet resistance and the segment's size within 0.01 % in every view (``tests/test_lut_res.py``). Read it with ``gravel.lut.res.resistance(view, temp)``.

Mismatch coefficients
---------------------

``mismatch.json`` holds 200-sample mismatch runs at ``tt_mm`` and 27 °C, with one fixed seed for each device (``.options seed``). Each run places all 200 pairs at every size in one deck, because the kit draws its mismatch for each instance. The MOS pairs are biased in strong inversion, the resistor pairs carry 10 uA and the NPN pairs 1 uA with VCB = 0. The figures below come from the ``make lut`` run on ``1748a28``.

.. list-table:: Fitted coefficients
   :header-rows: 1

   * - Device
     - Figure
     - Sizes
     - Fitted
     - From the card
   * - nfet_g5v0d10v5
     - A_VT of a pair
     - W/L 4/1, 8/2, 16/4
     - 11.5 mV um
     - 11.6 mV um
   * - pfet_g5v0d10v5
     - A_VT of a pair
     - W/L 4/1, 8/2, 16/4
     - 17.2 mV um
     - 17.0 mV um
   * - nfet_g5v0d10v5
     - A_beta of a pair
     - as above
     - 0.096 % um
     - none
   * - pfet_g5v0d10v5
     - A_beta of a pair
     - as above
     - 0.440 % um
     - none
   * - res_xhigh_po
     - A_R of a pair
     - 1.41 x 3.01, 12.04, 48.16 um
     - 6.62 % um
     - 6.48 % um
   * - npn_05v5_W1p00L1p00
     - sigma of delta VBE of a pair at 1 uA
     - one unit
     - 0.179 mV
     - 0.180 mV

The card draws the MOS mismatch on ``delvto`` alone, so A_beta is only the part of that VTH step that the mobility model passes on to the current. The card draws the resistor's body over sqrt(W L) and both heads together over sqrt(W), so the area law holds for the body alone. A sigma from 200 samples scatters by about 5 % (one sigma, 1/sqrt(2 x 199)), and a coefficient fitted over three sizes by about 2.9 %. Every fitted coefficient lies within 2.2 % of the card and every size within 8 % (the furthest is the pfet at W/L 16/4). The build drew 40 pairs before commit ``c97c3c3``, and in the ``make lut`` run on ``07afde4`` its A_R lay 16 % and its NPN figure 27 % above the card.

``studies/mismatch_seeds.py`` reruns the same decks at the build's 200 pairs with seeds 2201 and 2202, so that you can see the scatter between seeds at the count that the table uses. The figures below come from ``.venv/bin/python studies/mismatch_seeds.py`` on commit ``8a7afbc``, on two workers in 52 s, and the script prints them beside those of the ``make lut`` run on ``1748a28`` (the table above):

.. list-table:: Coefficients at two other seeds, 200 pairs each
   :header-rows: 1

   * - Coefficient
     - Seed 2201
     - Seed 2202
   * - nfet A_VT
     - 11.20 mV um
     - 11.62 mV um
   * - pfet A_VT
     - 16.65 mV um
     - 16.53 mV um
   * - nfet A_beta
     - 0.093 % um
     - 0.097 % um
   * - pfet A_beta
     - 0.427 % um
     - 0.424 % um
   * - res_xhigh_po A_R
     - 6.47 % um
     - 6.28 % um
   * - NPN sigma of delta VBE
     - 0.187 mV
     - 0.173 mV

At all three seeds each coefficient with a card figure lies within 5 % of it (the furthest is the NPN at seed 2201, 4.2 % above).

``tests/test_lut_mismatch.py`` refuses a size whose sigma lies more than 17 % from the card's hand figure (the NPN's one unit among them), and a fitted coefficient more than 12 % from it. Three standard errors of chance at 200 pairs (15 % for one size, 8.7 % for a fit) lie inside these limits. Both limits lie below (sqrt(2) - 1) / (sqrt(2) + 1) = 17.2 %, so any figure that passes fails once it is multiplied or divided by sqrt(2), and each test asserts that for the measured figure too. The limits therefore refuse a factor of 2 and a slip of sqrt(2) between a pair and a single device, at every size and in every fit. An error smaller than the limit, such as a 10 % error in one size, passes. You read the sigmas with ``gravel.lut.mismatch.sigma_dvth(device, w, l)``, ``sigma_dbeta``, ``sigma_dr(w, l)`` and ``sigma_dvbe()``.

Tests
-----

``make test`` builds the tables first and then runs the table tests among the rest. The tests read the tables and run folders of that build in ``build/lut/`` (or ``GRAVEL_LUT``), and they fail when the build is missing or lacks a part:

.. list-table::
   :header-rows: 1

   * - Test file
     - What it checks
   * - ``tests/test_lut_mos.py``
     - a lookup of ID/W, gm/ID, gds/ID, VTH and VDSAT at one bias point of each device (the pfet between grid points at VSB = 0.5 V) against a direct ngspice operating point within 1 %, cgg/W and cgd/W against an AC run within 2 %, gm/ID against the slope of ln(ID), ID/W falling along the whole ``vsb`` axis in every table of the build, refusals outside the grid, inverse lookups on synthetic tables, garbled and missing tables
   * - ``tests/test_lut_npn.py``
     - the fit residual below 0.5 %, the card's bf(T) plus the ISE current and the card's VBE against the sweep, garbled and missing files
   * - ``tests/test_lut_res.py``
     - R at 27 °C against the card's sheet resistance and size, the shape of R(T), garbled and missing files
   * - ``tests/test_lut_mismatch.py``
     - each sigma and fit against the card's mismatch parameters, with the measured figure times and over sqrt(2) refused, the Pelgrom fit on synthetic values, the seed, garbled and missing files
   * - ``tests/test_card.py``
     - the card evaluator that the hand calculations use: a random draw at its mean and at one sigma, the resistor body's one-sigma step against a hand calculation, garbled expressions
