Bandgap cell layouts
====================

The bandgap's layouts are drawn by generator code in ``gravel/layout/``. The technology file ``tech.py`` holds the GDS layer map of the sky130 5 V devices, the drawing rules that the generators use, the laygo2 placement grids of the NPN array and the resistor row, and the templates for the NPN unit, the ``res_xhigh_po`` unit segment and the substrate guard ring. The NPN unit is the kit's ``sky130_fd_pr__rf_npn_05v5_W1p00L1p00`` cell. It is placed by reference, and the writer reads it from the kit's ``sky130_fd_pr.gds`` under ``$PDK_ROOT`` at build time, so no kit geometry is kept in the repository.

You draw both cells and run the layout check with::

    make layout            # or: .venv/bin/python -m gravel layout bandgap

The GDS files go to ``build/gds/`` and the report to ``build/layout/bandgap.txt``. ``make gds`` draws without the check.

Note that laygo2 0.6.9 writes GDS only through gdspy, which is not installed, and its export stops with "No module named 'gdspy'". The placement and templates are laygo2 objects, and ``export.py`` writes them with ``klayout.db``. Only the R0 orientation is written, and any other orientation is refused.

npn_array
---------

The 25 units sit on a 14.12 um pitch, because the deep n-well of each unit (7.82 um) must keep 6.3 um from its neighbour. Q1 is the centre unit. Each row carries three met2 tracks over the units (collector, emitter and base), joined to three met3 trunks on each side of the array. The tracks of the centre row are cut around Q1, whose collector, base and emitter rise in met3 to the top edge. A p+ tap ring with li1 and met1 closes around the array and the trunks. The ports are labelled on met3 above the ring (C1, B1, E1, C2, B2, E2) and on the ring's met1 (VSS).

res_array
---------

The row holds 53 segments of ``res_xhigh_po`` 1.41 um wide and 3.01 um long on a 1.89 um pitch: one dummy, Re (18 units), the fixed part of Rb (18 units), the trim segments of 1, 2, 4 and 8 units, and one dummy. Each chain is a serpentine of met1 links between the segment heads. The dummies are tied to the guard ring at both heads. The generator takes the unit length and every count as parameters, and ``gravel layout bandgap`` reads them from the design point ``designs/bandgap.toml``.

The unit reads 4,495 Ohm at tt and 27 °C in ngspice (``tests/test_res_values.py``), which agrees with the card's 2 kOhm per square and head resistance within 0.01 %. That gives the values below.

.. list-table::
   :header-rows: 1

   * - Part
     - Units
     - Value at tt, 27 °C
   * - Re
     - 18
     - 80.9 kOhm
   * - Rb, fixed part
     - 18
     - 80.9 kOhm
   * - Rb, trim LSB
     - 1
     - 4.49 kOhm
   * - Rb, whole trim range
     - 18 to 33
     - 80.9 to 148.3 kOhm

Area
----

The areas are the bounding boxes that ``signoff run signoff/bandgap.toml`` reports (``npn_array.area_um2`` and ``res_array.area_um2``), from the clean-clone run recorded in ``doc/ci_time.rst``.

.. list-table::
   :header-rows: 1

   * - Cell
     - Measured
     - Budget of the plan
   * - npn_array
     - 5,626 um2 (77.5 x 72.6 um)
     - about 4,900 um2 with the guard ring
   * - res_array
     - 1,312 um2 (105.0 x 12.5 um)
     - about 2,300 um2 for every resistor, R2 and R3 included

The NPN array is about 15 % over its estimate, because the met3 trunks on both sides and the risers above the ring add 6 um to the width and 1.5 um to the height. The whole bandgap cell must stay within 45,000 um2 (locked row ``area``), against a plan of about 17,000 um2.

Labelled nets of the bandgap cell
---------------------------------

The benches run unchanged on the extracted netlist, where signoff keeps the schematic's net names only for the ports and for the nets that the layout labels in the top cell. The benches name no other net of the cell, so the top-level layout must carry a label on each net below. ``LABELLED`` in ``gravel/bandgap/emit.py`` holds the same list, and ``tests/test_bandgap_emit.py`` fails on a rendered bench that names any other net.

.. list-table::
   :header-rows: 1

   * - Net
     - Node
     - Read by
   * - ``c1``, ``c2``
     - collectors of Q1 and Q2
     - every bench: the collectors within 10 mV of each other; the ``rx`` drop ends at ``c2``
   * - ``e2``
     - emitter of Q2, top of Re
     - ``wp``, ``tc``: the Re drop against VT ln(N), and Q2's emitter current
   * - ``b1``
     - base of Q1, end of Rb
     - the in-deck rails check
   * - ``vb``
     - common base, opamp output
     - ``wp``, ``tc``: the divider equation
   * - ``pg``
     - mirror gate, top of ``rx``
     - ``wp``, ``tc``: the core current over ``rx``; ``release``: the current pulled into the gate and the tail's VGS
   * - ``tail``
     - opamp tail
     - ``release``: the tail's VSD
   * - ``n1``, ``o1``
     - opamp first stage
     - the in-deck rails check
   * - ``d1``, ``d2``, ``d3``
     - mirror drains under the cascodes
     - the in-deck rails check
   * - ``s1``, ``s2``, ``s3``
     - mirror sources, ends of the degeneration
     - ``wp``, ``tc``: the M1 leg's current (``s1``); ``release``, ``leak``: the Q1 leg's (``s2``) and the Q2 leg's (``s3``) current
   * - ``s4_1``
     - source of the opamp tail device
     - ``release``: the tail's VGS, VSD and VSB
   * - ``sn``
     - start-up sense node, top of Rs
     - ``release``: the sensed current over Rs
   * - ``su``
     - start-up inverter output, pull-down gate
     - ``leak``: finds the pull-down by its gate; the in-deck rails check

A current is read as the drop across its resistor. The bench holds a replica of that resistor, the same number of the cell's own segments, between the two voltages, and reads the replica's current. The ``leak`` and ``tc_card`` benches also need devices: ``gravel.bandgap.commands`` finds the pull-down (gate ``su``, drain or source ``pg``) and every ``res_xhigh_po`` body in the netlist that signoff hands it, under any device name. No bench needs a net beyond this list.

Layout check
------------

``gravel/layout/check.py`` reads each GDS with ``klayout.db`` and reports a miss for:

* a unit whose emitter is on neither E1 nor E2, or a count other than one Q1 and 24 Q2 units, found by tracing the metal from each emitter to the port labels,
* Q1 off the centre of the array by more than one grid step (5 nm),
* a centroid of the Q2 units off the centre of Q1 by more than one grid step,
* a tap ring in the top cell that is missing, open, or not around every unit, or whose metal is not on VSS alone,
* a resistor row without a dummy at either end, a dummy being a segment with both heads on VSS,
* a missing file, a file that is not GDS, a read error or a missing top cell.

It exits with 1 on any miss. The tests in ``tests/test_layout_check.py`` cover each miss on a copy of a generated layout.
