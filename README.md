# gravel

gravel sizes analog blocks on the SKY130 thick-oxide devices from equations and gm/ID tables, checks each prediction against ngspice, lays the blocks out from generator code and signs them off. It carries two blocks: a curvature-compensated sub-bandgap NPN reference and the brown-out comparator beside it.

The bandgap core holds two vertical NPN devices, Q1 (one unit) and Q2 (24 units in parallel), fed with equal collector currents by a cascoded PMOS mirror. An opamp drives the common base node VB. Rb sits between VB and the base of Q1, so the term Rb/beta cancels the curvature of VBE, and Re degenerates Q2. All resistors are `res_xhigh_po` unit segments 1.41 um wide. Rb carries four binary-weighted trim segments.

## What is built

| Cell | Schematic | Layout | Content |
|---|---|---|---|
| `npn_array` | `cells/npn_array.spice` | `build/gds/npn_array.gds` | 25 units of the kit's `sky130_fd_pr__rf_npn_05v5_W1p00L1p00` as a 5x5 common-centroid array, Q1 in the centre, Q2 around it, closed substrate guard ring |
| `res_array` | `cells/res_array.spice` | `build/gds/res_array.gds` | one row of 56 `res_xhigh_po` segments 1.41 x 3.01 um: a dummy, Re (18 units), the fixed Rb (21 units), trim segments of 1, 2, 4 and 8 units, a dummy |

### npn_array ports

| Port | Net |
|---|---|
| C1, B1, E1 | collector, base and emitter of Q1 |
| C2, B2, E2 | collector, base and emitter of Q2 |
| VSS | substrate and guard ring |

### res_array ports

| Port | Net |
|---|---|
| RE_P, RE_N | ends of Re |
| RB_IN | Rb at VB |
| RB_T0 | Rb after the fixed part |
| RB_T1, RB_T2, RB_T3 | Rb after trim segments 1, 2 and 4 units |
| RB_OUT | Rb at the base of Q1, after the 8-unit segment |
| VSS | substrate, guard ring and both dummies |

The device tables that the sizing reads are built by `gravel lut build` into `build/lut/`: gm/ID tables of `nfet_g5v0d10v5` and `pfet_g5v0d10v5` at five corners and three temperatures, VBE and beta of the NPN unit, R(T) of the resistor unit and the mismatch coefficients. `doc/lut.rst` is their user guide.

The sympy model of the bandgap core lives in `gravel/bandgap/`. `make study` (or `gravel study bandgap-model`) holds it against a study bench of the kit's NPNs and resistors around an ideal opamp and mirror, in the nom, high and low resistor views, and prints each comparison with its tolerance from `specs/bandgap.toml` and the miss list. `doc/bandgap_model.rst` is the study's page, written by `make study-doc`. The study bench is never part of a signed-off block.

The other cells of the bandgap, the sizing flow and the comparator are not built yet. Each of them stands in `signoff/pending` with its reason.

## Set-up and use

You need ngspice 45, Magic, Netgen, KLayout and `$PDK_ROOT/sky130A` on the machine, and `signoff`, the project's sign-off command. Two commands do everything on a fresh machine:

```
make lut       # virtual environment, device tables in build/lut/
make study     # tables, then the model study in build/studies/bandgap_model/
make test      # tables, both layouts, layout check, model study, pytest
make signoff   # virtual environment, both layouts, signoff run signoff/bandgap.toml, open items
```

`make` installs the pinned packages of `pyproject.toml` into `.venv`. laygo2 imports PyYAML and matplotlib without declaring them, so both are pinned too. laygo2's own GDS writer needs gdspy, so the designs that laygo2 holds are written to GDS with `klayout.db` (the `klayout` package from PyPI).

`gravel layout bandgap` draws both cells into `build/gds/` and runs the project's layout check. It writes its report to `build/layout/bandgap.txt` and exits non-zero on any miss. The check confirms that Q1 is in the centre of the array, that the centroid of the Q2 units lies on the centre of Q1 within one grid step (5 nm), that the guard ring is closed around the array and that the resistor row holds a dummy at each end. You can run it on other files with `gravel check-layout npn_array FILE.gds res_array FILE.gds`.

## Sign-off

`signoff run signoff/bandgap.toml` is the project's sign-off. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is listed in `signoff/pending`, and a release is not cut while that list holds a row.

`signoff/bandgap.limits.toml` and `signoff/bor_comp.limits.toml` are copies of the locked specification tables. You refresh them from the shared tree with `rsync -rl --exclude pending ../shared/lock/ .`, and `signoff run` compares them with the lock itself.

The planted faults live in `tests/faults/`:

| Fault | Patch | Must fail |
|---|---|---|
| `npn_removed` | one Q2 unit left out of the array generator | lvs |
| `guard_ring_removed` | the guard ring left out of the array generator | the layout check (`make layout`) |

The design review table is `doc/design_review.rst`, and the time of each CI step is in `doc/ci_time.rst`.
