.. {{ generator }}; edit the template gravel/templates/bandgap_model.rst.j2, not this file.
{% set run = results.run %}
{% macro k(x) %}{{ "%.2f"|format(x / 1e3) }}{% endmacro %}

Bandgap model
=============

``gravel.bandgap.model`` holds the equations of the bandgap core in sympy, after sections II and III of the sub-bandgap NPN reference paper. Q1 is one NPN unit and Q2 is {{ core.n }} units in parallel, both at the same collector current. Rb sits between the base node VB and the base of Q1, and Re between the emitter of Q2 and VSS. The opamp holds the two collectors equal and drives VB, and the M1 leg of the mirror feeds the PTAT current into the tap of the divider R2, R3. Every figure in this page comes from one run of the study, named at the end.

Equations
---------

With equal collector currents IC and the device's own base and emitter resistances rb and re, the loop through both bases gives

.. math::

   I_C = \frac{n_F V_T \ln N}{(1 + 1/\beta_2)(R_e + r_e/N) + r_b/(N \beta_2) - (R_b + r_b)/\beta_1 - (1 + 1/\beta_1) r_e}

   V_B = V_{BE1} + I_C (R_b + r_b)/\beta_1 + I_C (1 + 1/\beta_1) r_e

   V_{REF} = V_B \frac{R_3}{R_2 + R_3} + I_C \frac{R_2 R_3}{R_2 + R_3}

The model takes every term from the kit and the tables of ``gravel lut build``:

.. list-table::
   :header-rows: 1

   * - Term
     - Source
   * - nF(T), IS(T), rb, re, VAF
     - the card of ``sky130_fd_pr__npn_05v5_W1p00L1p00``, scaled with temperature as the level 1 BJT of ngspice scales them (EG, XTI, tnf1, tnf2, tref = 30 °C)
   * - beta1(T), beta2(T)
     - the fitted polynomials of ``npn_05v5_fit.json``, taken at the collector current of Q1 and of one Q2 unit at each temperature. Between swept currents 1/beta is interpolated along the card's form a + b IC^(nF/nE - 1), so the Q2 units at about 45 nA need the 10 nA sweep. IC is solved twice, first with beta at the 27 °C current and then with beta at the current of the first pass
   * - high-injection knee
     - qb = 1 + IC / (IKF(T) x Early factor), which the level 1 BJT gives exactly with the card's nkf = 0.5. IKF falls from 0.84 mA at 30 °C to 0.55 mA at 125 °C (tikf1, tikf2), so the knee of Q1 grows with temperature, while each Q2 unit carries 1/N of the current
   * - Early factor
     - 1 + VCB/VAF on the collector current and on beta, with the collectors at {{ spec.study.vc_v }} V. Q1's VCB is larger by its Rb drop and by the opamp offset
   * - R(T)
     - a quadratic fitted to the ``res_xhigh_po`` unit sweep, which ngspice holds flat within 0.5 %
   * - VBE1(T)
     - nF VT ln(IC qb / (IS(T) x Early factor)), which carries the curvature of section II: the XTI term and, larger here, the quadratic tnf2 term of nF. The ratio of the two knees enters the PTAT voltage as nF VT ln(qb1 / qb2)

The model writes the Rb term with gamma = 1 + Rb/Re of section II, as Re (1 + 1/beta2 - (gamma - 1)/beta1), so gamma sets how far beta bends IC. At the study core's Rb, gamma is {{ "%.2f"|format(1 + results.rb_design / (core.re_units * figures.nom.unit_ohm)) }} at nom. The Rb that cancels the quadratic term is the root of d2 VREF / dT2 = 0 at the centre of the box ({{ "%g"|format((-40 + 125) / 2) }} °C). The model takes its derivatives in forward mode over the common subexpressions of sympy, and scipy's ``brentq`` finds the root of their lambdified form. The box temperature coefficient is (max - min) / (mean x 165 °C) over -40 to 125 °C in 5 °C steps.

You run the study with ``make study``, or with ``gravel study bandgap-model --doc doc/bandgap_model.rst`` to rewrite this page. It reads ``specs/bandgap.toml`` and ``build/lut/``, runs {{ results.run.runs }} ngspice decks in ``build/studies/bandgap_model/runs/`` and writes ``results.json`` there. A comparison outside its tolerance goes on the printed miss list, and each miss must stand under a ``gravel:model:NAME`` row of ``signoff/pending``, NAME being the tolerance. The command exits non-zero when a miss is not listed, when a listed row is met by every comparison of its name (so that the row must be removed), or when the sign check fails. It also fails on a missing table, a garbled specification or pending list, an ngspice run that does not converge, a least value at an end of its sweep, and a tree that git cannot read.

Study core
----------

The study bench holds the kit's NPNs ({{ core.n }} repeated Q2 instances) and ``res_xhigh_po`` unit segments of 1.41 x 3.01 um, around a VCVS opamp (gain 1e5) and CCCS mirrors. It is a study bench for the model and never part of a signed-off block. It holds no ``.nodeset``: ngspice's operating-point search finds each core's working point, and the study refuses a core whose IC or VB lies off it. The model sized the core at the nom view: the divider that gives VREF = {{ spec.vref }} V at 27 °C with no linear term at the box centre, and the Rb that then cancels the quadratic term, with R2 and R3 rounded to whole units.

.. list-table::
   :header-rows: 1

   * - Part
     - Units
     - Value at nom, 27 °C
   * - Re
     - {{ core.re_units }}
     - {{ k(core.re_units * figures.nom.unit_ohm) }} kOhm
   * - R2
     - {{ core.r2_units }}
     - {{ k(core.r2_units * figures.nom.unit_ohm) }} kOhm
   * - R3
     - {{ core.r3_units }}
     - {{ k(core.r3_units * figures.nom.unit_ohm) }} kOhm
   * - Rb (predictions, steps and mismatch samples)
     - {{ results.rb_units }}
     - {{ k(results.rb_units * figures.nom.unit_ohm) }} kOhm
   * - Rb (sweeps)
     - one segment of the length that gives each value
     - see below

Rb against the temperature coefficient
--------------------------------------

Each view sweeps Rb over about {{ results.views.nom.sweep.rb|length }} cores. The fixed study divider gives the least box TC and the trimmed figures. With the divider ratio chosen afresh for each Rb (the free divider), only the curvature is left, so its least TC is the one that the quadratic rule aims at. Rb is in kOhm at 27 °C and TC in ppm/°C.

.. list-table::
   :header-rows: 1

   * - View
     - sympy Rb, quadratic cancelled
     - least TC, free divider, model
     - least TC, free divider, bench
     - least TC, study divider, model
     - least TC, study divider, bench
     - Rb trimmed to {{ spec.vref }} V, model
     - same, bench
     - TC trimmed, model
     - TC trimmed, bench
{% for view, f in figures.items() %}
   * - {{ view }}
     - {{ k(f.rb_quadratic) }}
     - {{ k(f.rb_free) }}
     - {{ k(f.bench_rb_quadratic) }}
     - {{ k(f.rb_best) }}
     - {{ k(f.bench_rb_best) }}
     - {{ k(f.rb_trim) }}
     - {{ k(f.bench_rb_trim) }}
     - {{ "%.1f"|format(f.tc_trim) }}
     - {{ "%.1f"|format(f.bench_tc_trim) }}
{% endfor %}

The model finds the bench's least TC within {{ "%.0f"|format(spec.tolerances.rb_free.rel * 100) }} % with the free divider and within {{ "%.0f"|format(spec.tolerances.rb_best.rel * 100) }} % with the study divider. The Rb that cancels the quadratic term at the box centre lies {{ "%.0f"|format((figures.nom.rb_quadratic / figures.nom.bench_rb_quadratic - 1) * 100) }} % above the bench's least TC at nom, because the box method also weighs the higher even terms of VREF(T), which the quadratic rule leaves out. The model's own free-divider optimum lands where the bench's does, so the gap lies in the rule and not in the equations. {% if misses|selectattr("name", "equalto", "rb_quadratic")|list %}The sympy Rb is still the figure that the specification holds against the sweep, so it stays on the miss list.{% endif %}

Note that the trim to the nominal VREF moves Rb {{ "%.0f"|format((figures.nom.bench_rb_trim / figures.nom.bench_rb_best - 1) * 100) }} % above the least TC at nom with this divider, which costs the TC after trim shown above. The joint sizing of the design point chooses the divider so that the two coincide.

{% set gap = namespace(worst=0.0) %}
{% for f in figures.values() %}
{% set gap.worst = [gap.worst, ((f.tc_trim / f.bench_tc_trim - 1) * 100)|abs]|max %}
{% endfor %}
In the run of ``gravel study bandgap-model`` at ``07afde4``, the model's trimmed TC ran 22 to 30 % above the bench's in every view (28.5 against 22.8 ppm/°C at nom, 18.5 against 14.3 at high and 36.4 against 29.8 at low). That model left out the high-injection knee of the NPN, which raises VBE1 by about nF VT IC / IKF while IKF falls with temperature, so at nom its IC sat 0.04 % low at 27 °C and 0.10 % low at 125 °C, and in every view its VREF sat 0.31 to 0.37 mV low at 125 °C. Evaluated at the bench's trimmed Rb, it read 27.4 ppm/°C at nom, so 4.6 ppm/°C of the gap came from its VREF(T) and 1.1 ppm/°C from the 0.7 % higher Rb that it trimmed to, because its VREF at 27 °C sat 0.12 mV low. The knee alone accounts for 3.8 ppm/°C of the gap at nom, and beta taken at the 27 °C current, 2.4 % low for a Q2 unit at 125 °C, for 1.6 ppm/°C. The model now carries the knee and takes beta at each temperature's own current, and in this run its trimmed TC lies within {{ "%.0f"|format(gap.worst) }} % of the bench in every view. Note that the sweep cores draw Rb as one long segment, which lacks the temperature coefficient of the unit's heads, and this alone lowers the bench's trimmed TC by 0.35 to 0.6 ppm/°C against Rb in whole units.

Predictions against the bench
-----------------------------

The bench core holds Rb of {{ results.rb_units }} units and the drawn divider.

.. list-table::
   :header-rows: 1

   * - View
     - T (°C)
     - IC model (uA)
     - IC bench (uA)
     - VB model (mV)
     - VB bench (mV)
     - VREF model (mV)
     - VREF bench (mV)
{% for view in figures %}
{% set rows = results.views[view].predictions %}
{% for temp in (-40.0, 27.0, 125.0) %}
{% set ic = rows|selectattr("name", "equalto", "ic")|selectattr("temp", "equalto", temp)|first %}
{% set vb = rows|selectattr("name", "equalto", "vb")|selectattr("temp", "equalto", temp)|first %}
{% set vr = rows|selectattr("name", "equalto", "vref")|selectattr("temp", "equalto", temp)|first %}
   * - {{ view }}
     - {{ "%g"|format(temp) }}
     - {{ "%.4f"|format(ic.model * 1e6) }}
     - {{ "%.4f"|format(ic.bench * 1e6) }}
     - {{ "%.2f"|format(vb.model * 1e3) }}
     - {{ "%.2f"|format(vb.bench * 1e3) }}
     - {{ "%.2f"|format(vr.model * 1e3) }}
     - {{ "%.2f"|format(vr.bench * 1e3) }}
{% endfor %}
{% endfor %}

{% set derived = namespace(worst=0.0) %}
{% for c in comparisons if "derived divider" in c.where %}
{% set derived.worst = [derived.worst, c.predicted - c.measured]|max %}
{% endfor %}
The sweeps hold no divider, to keep the decks small. Their VREF is worked out from VB and IC with the unit's R(T), and the drawn divider of the prediction core checks that figure at every temperature. The drawn divider reads up to {{ "%.3f"|format(derived.worst * 1e3) }} mV below the worked-out figure, because the substrate term of the ``res_xhigh_po`` body lowers each segment by about 0.05 % per volt above VSS. The model leaves that term out, as the worked-out figure does.

Rb in either base
-----------------

The free-divider TC at nom, in ppm/°C, with Rb in the base of Q1 (the single unit) and in the common base of the {{ core.n }} Q2 units:

.. list-table::
   :header-rows: 1

   * - Rb (kOhm)
     - Q1 base, bench
     - Q1 base, model
     - Q2 base, bench
     - Q2 base, model
{% set one = results.sign.rows["1"] %}
{% set two = results.sign.rows["2"] %}
{% for i in range(one.rb|length) %}
   * - {{ k(one.rb[i]) }}
     - {{ "%.1f"|format(one.bench[i]) }}
     - {{ "%.1f"|format(one.model[i]) }}
     - {{ "%.1f"|format(two.bench[i]) }}
     - {{ "%.1f"|format(two.model[i]) }}
{% endfor %}

In the Q1 base, Rb lowers the TC to a minimum and raises it beyond. In the Q2 base it raises the TC at every step. The sign check {{ "holds" if results.sign.holds.bench else "fails" }} on the bench and {{ "holds" if results.sign.holds.model else "fails" }} in the model.

Error budget
------------

Section III of the paper names the opamp offset, the M2 against M3 mirror error and the M1 against M3 mirror error. The opamp offset moves the collector of Q1 and reaches the PTAT current only through the Early effect, so it is divided by the NPN gain (VAF + VCB) / (nF VT), about {{ "%.0f"|format(results.npn_gain) }} at nom and 27 °C. Section III counts the M2 against M3 error among those that the NPN gain suppresses. In this core it changes the ratio of the two collector currents directly, so it moves the PTAT voltage by VT times the error and is divided only by ln N. The step of each source below bears this out. The M1 against M3 error passes into the PTAT part of VREF in full, and so do Re and R3. The NPN term is Q1 against the mean of the {{ core.n }} Q2 units.

The sigmas come from ``build/lut/mismatch.json``: a resistor of k units has the unit's sigma over sqrt(k), a unit being the unit pair's sigma over sqrt(2). The opamp and mirror rows use the study sizes of ``specs/bandgap.toml`` (input pair W/L = {{ spec.study.opamp.pair_w }}/{{ spec.study.opamp.pair_l }} um, mirror W/L = {{ spec.study.mirror.w }}/{{ spec.study.mirror.l }} um at gm/ID = {{ spec.study.mirror.gm_id }} /V, {{ spec.study.mirror.degeneration_v }} V of degeneration on {{ spec.study.mirror.degeneration_units }} units).

.. list-table::
   :header-rows: 1

   * - Source
     - dVREF/dsource
     - sigma of source
     - sigma of VREF (mV)
     - step on the bench
     - VREF step, model (uV)
     - VREF step, bench (uV)
{% for name, row in results.mismatch.full_rows.items() %}
{% set step = results.steps|selectattr("source", "equalto", name)|first %}
   * - {{ sources[name] }}
     - {{ "%.4g"|format(row[0]) }}
     - {{ "%.3g"|format(row[1]) }}
     - {{ "%.3f"|format(row[2] * 1e3) }}
     - {{ "%.4g"|format(step.step) }}
     - {{ "%.2f"|format(step.model * 1e6) }}
     - {{ "%.2f"|format(step.bench * 1e6) }}
{% endfor %}

The whole budget gives a sigma of {{ "%.2f"|format(results.mismatch.sigma_full * 1e3) }} mV, {{ "%.2f"|format(results.mismatch.sigma_full / spec.vref * 100) }} % of VREF, against the design target of {{ "%.1f"|format(spec.sigma_fraction * 100) }} %. The bench has ideal opamp and mirrors, so its {{ results.mismatch.samples }} samples at ``tt_mm`` ({{ results.mismatch.decks }} decks of up to 40 cores, with seeds from {{ results.mismatch.seed }} up) draw only the NPNs and resistors. They give a sigma of {{ "%.3f"|format(results.mismatch.sigma_bench * 1e3) }} mV against the model's {{ "%.3f"|format(results.mismatch.sigma_model * 1e3) }} mV for the same sources, with a mean VREF of {{ "%.2f"|format(results.mismatch.mean * 1e3) }} mV.

Trim range
----------

With an ideal opamp and mirror, the FET corners leave the core unchanged, so the five corners of the specification fall on the three resistor views (ss_cold and sf_hot on high, ff_hot and fs_cold on low). The least TC of the study divider, counted in units of each view's resistor, sets the range that the trim must span:

.. list-table::
   :header-rows: 1

   * - View
     - Least-TC Rb (units)
     - Code in the range
     - Range (kOhm)
{% for view, units in results.trim.optima_units.items() %}
   * - {{ view }}
     - {{ "%.1f"|format(units) }}
     - {{ "%.1f"|format(results.trim.codes[view]) }}
     - {{ k(results.trim.ohms[view][0]) }} to {{ k(results.trim.ohms[view][1]) }}
{% endfor %}

The least range that keeps every optimum an LSB inside both end codes is {{ results.trim.fixed_units }} units plus 15 steps of {{ results.trim.lsb_units }} units, so its top is {{ results.trim.top_units }} units. {% if results.trim.doubled_outside %}A doubled Rb ({{ 2 * results.trim.fixed_units }} units at code 0000) lies outside it.{% else %}A doubled Rb ({{ 2 * results.trim.fixed_units }} units at code 0000) lies inside it, so the 27 °C trim could bring a doubled Rb back. The beta of the kit's NPN follows the resistor views (about 19 at low, 36 at nom and 58 at high at 1 uA), and the least-TC Rb follows beta, so the optima of the three views span {{ "%.2f"|format(results.trim.optima_units.values()|max / results.trim.optima_units.values()|min) }} times in units. With an LSB to spare at each end, a range that brackets them all reaches past twice its bottom.{% endif %} The trim of the design sets its range from the Rb that gives the nominal VREF at each corner, not from these optima.

Comparisons and misses
----------------------

Each tolerance is stated in ``specs/bandgap.toml``. A comparison holds when the model is within max(rel x bench, abs) of the bench. {{ comparisons|length }} comparisons were made and {{ misses|length }} missed.{% if results.listed %} The pending list holds {% for name, reason in results.listed.items() %}``gravel:model:{{ name }}``{{ ", " if not loop.last else "" }}{% endfor %}.{% endif %} {% if results.failures %}The study failed: {% for failure in results.failures %}{{ failure }}{{ "; " if not loop.last else "." }}{% endfor %}{% else %}Every miss is listed, so the study passed.{% endif %}


.. list-table::
   :header-rows: 1

   * - Figure
     - Where
     - Model
     - Bench
     - Limit
     - Holds
{% for c in comparisons %}
   * - {{ c.name }}
     - {{ c.where }}
     - {{ "%.6g"|format(c.predicted) }}
     - {{ "%.6g"|format(c.measured) }}
     - {{ "%.3g"|format(c.limit) }}
     - {{ "yes" if c.holds else "no" }}
{% endfor %}

Run
---

The figures above come from ``{{ run.command }} --doc doc/bandgap_model.rst`` on {{ run.date }}, with the tree at ``{{ run.state }}`` (``-dirty`` when a file other than this page differed from it), on {{ run.workers }} workers in {{ "%.0f"|format(run.seconds) }} s.
