{{ title }}
* {{ generator }}
* Study bench of the bandgap core. The opamp is a VCVS and the mirror is made of CCCS, so this
* bench is never part of a signed-off block. It holds no .nodeset: ngspice's own operating-point
* search finds each core's working point, and gravel.bandgap.bench refuses a core that sits elsewhere.
{{ lib_line }}
.temp 27
.options reltol=1e-6 abstol=1e-15 vntol=1e-9 gmin=1e-15{% if seed is not none %} seed={{ seed }}{% endif %}

{% for core in cores %}
* core {{ core.name }}: Rb {{ core.rb_label }} in the Q{{ core.side }} base
{% set p = core.name ~ "_" %}
vc2{{ p }} {{ p }}c2 0 {{ vc }}
{% for j in range(n) %}
xq2{{ p }}{{ j }} {{ p }}c2 {{ p }}{{ "b2" if core.side == 2 else "vb" }} {{ p }}e2 0 {{ npn }}
{% endfor %}
vdvbe{{ p }} {{ p }}b1 {{ p }}b1q {{ core.dvbe }}
xq1{{ p }} {{ p }}c1 {{ p }}b1q 0 0 {{ npn }}
vrb{{ p }} {{ p }}vb {{ p }}rb0 0
{% set far = p ~ ("b1" if core.side == 1 else "b2") %}
{% if core.rb_units %}
{% for j in range(core.rb_units) %}
xrb{{ p }}{{ j }} {{ p }}rb{{ j }} {{ far if loop.last else p ~ "rb" ~ (j + 1) }} 0 {{ res }} w={{ width }} l={{ length }}
{% endfor %}
{% elif core.rb_length %}
xrb{{ p }}0 {{ p }}rb0 {{ far }} 0 {{ res }} w={{ width }} l={{ core.rb_length }}
{% else %}
vrz{{ p }} {{ p }}rb0 {{ far }} 0
{% endif %}
{% if core.side == 2 %}
vb1{{ p }} {{ p }}vb {{ p }}b1 0
{% endif %}
{% for j in range(core.re_units) %}
xre{{ p }}{{ j }} {{ p }}e2{{ "" if j == 0 else "_" ~ j }} {{ "0" if loop.last else p ~ "e2_" ~ (j + 1) }} 0 {{ res }} w={{ width }} l={{ length }}
{% endfor %}
f2{{ p }} {{ p }}c1 0 vc2{{ p }} {{ core.mirror2 }}
vos{{ p }} {{ p }}cx {{ p }}c2 {{ core.vos }}
eop{{ p }} {{ p }}vb 0 {{ p }}c1 {{ p }}cx {{ gain }}
{% if core.divider %}
f1{{ p }} {{ p }}tap 0 vc2{{ p }} {{ core.mirror1 }}
{% for j in range(core.r2_units) %}
xr2{{ p }}{{ j }} {{ p ~ "vb" if j == 0 else p ~ "r2_" ~ j }} {{ p ~ "tap" if loop.last else p ~ "r2_" ~ (j + 1) }} 0 {{ res }} w={{ width }} l={{ length }}
{% endfor %}
{% for j in range(core.r3_units) %}
xr3{{ p }}{{ j }} {{ p ~ "tap" if j == 0 else p ~ "r3_" ~ j }} {{ "0" if loop.last else p ~ "r3_" ~ (j + 1) }} 0 {{ res }} w={{ width }} l={{ length }}
{% endfor %}
{% endif %}

{% endfor %}
.control
set num_threads=1
set filetype=binary
op
write {{ op_raw }} {{ saves }}
{% if sweep %}
dc temp {{ sweep[0] }} {{ sweep[1] }} {{ sweep[2] }}
write {{ sweep_raw }} {{ saves }}
{% endif %}
.endc
.end
