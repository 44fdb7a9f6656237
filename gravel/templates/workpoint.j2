{#- Working-point macros of the bandgap benches: each point judged on the working point, and each
point of a sweep that lands off it solved again. Import with context. -#}
{% from "settle.j2" import rails, analyse with context -%}
{#- figures of a judged point, in the order the benches print them -#}
{% set judged = ["swept", "apart", "ratio", "mirror", "divider", "alpha", "wild"] -%}
{#- judge every point of the current plot: collectors apart, Re drop over VT ln(N) between half the
working drop and the working drop, the output branch and the core's collector current against the
drops of their resistors, labelled nets outside the rails; swept is the expression of the swept value -#}
{% macro judge(swept, level=False) -%}
let swept = {{ swept }}
let apart = abs(v(xdut.c1) - v(xdut.c2))
let ratio = v(xdut.e2) / v(drop)
* currents as drops per long segment: the M1 leg over its degeneration, the core over rx
let i1 = (v(vdd) - v(xdut.s1)) / {{ degeneration }}
let icore = (v(xdut.pg) - v(xdut.c2)) / {{ bias }}
let mirror = i1 / (abs(icore) + 1e-15)
* VREF over the divider equation from VB and the M1 leg's current
let divider = v(vref) / (abs({{ divider_vb }} * v(xdut.vb) + {{ divider_i1 }} * i1) + 1e-15)
* the core's collector current over Q2's emitter current, the Re drop
let alpha = icore / (abs({{ alpha_re }} * v(xdut.e2)) + 1e-15)
{{ rails(rail) }}
{% if level -%}
let level = v(vref)
{% endif -%}
let good = (wild eq 0) * (apart lt {{ settle.collectors }}) * (ratio gt {{ half_drop }}) * (ratio lt {{ working_drop }})
let good = good * (abs(mirror - 1) lt {{ mirror_tol }}) * (abs(divider - 1) lt {{ divider_tol }}) * (alpha lt {{ alpha_max }})
{%- endmacro %}
{#- one sweep: the DC analysis, each point off the working point solved again, each point printed -#}
{% macro sweep(source, analysis, points, setter, swept, tag="wp", retries=None, level=False, whole=(), reverse=None, gmin=gmin_own) -%}
{% set kept = judged + ["good"] + (["level"] if level else []) -%}
{% set count = points | length -%}
option gmin={{ gmin }}
destroy all
{{ analyse(analysis) }}
set sweep = $curplot
* raw file and row of each point's solution
let rawid = $rawn + 0 * v(xdut.c1)
let rawrow = vector(length(v(xdut.c1)))
{% for name, shift in (("values", 0), ("before", -1), ("after", 1)) -%}
let {{ name }} = unitvec({{ points | length }})
{% for label, value in points -%}
{% set k = loop.index0 + shift if 0 <= loop.index0 + shift < points | length else loop.index0 - shift -%}
let {{ name }}[{{ loop.index0 }}] = {{ points[k][1] }}
{% endfor -%}
{% endfor -%}
{{ judge(swept, level) }}
let tries = 1 + 0 * v(xdut.c1)
{% for kind, setting in whole -%}
* run the sweep again whole {{ "from its other end" if kind == "reverse" else ("by the " ~ setting ~ " route" if setting in routes else "at gmin " ~ setting) }} where more than {{ sweep_most }} of its
* points lie off the working point, and take each point that this run puts on it
let held = mean(good) * {{ count }}
if held < {{ count - sweep_most - 0.5 }}
{%- if setting in routes %}
  {{ routes[setting][0] }}
{%- elif setting %}
  option gmin={{ setting }}
{%- endif %}
  {{ analyse(reverse if kind == "reverse" else analysis) | indent(2) }}
{%- if setting in routes %}
  {{ routes[setting][1] }}
{%- endif %}
  set whole = $curplot
  set wholeraw = $rawn
  {{ judge(swept, level) | indent(2) }}
  option gmin={{ gmin }}
  foreach k {{ range(count) | join(" ") }}
    setplot $sweep
    let pick = good[$k]
    if pick = 0
      setplot $whole
      let row = {{ ((count - 1) ~ " - $k") if kind == "reverse" else "$k" }}
      set wholerow = "$&row"
      * a sweep that stopped early holds fewer rows
      let pick = 0
      if row < length(good)
        let pick = good[$&row]
      end
      if pick = 1
{%- for name in kept %}
        let r{{ loop.index }} = {{ name }}[$&row]
{%- endfor %}
        set taken = ( {% for name in kept %}"$&r{{ loop.index }}"{{ " " if not loop.last }}{% endfor %} )
        setplot $sweep
{%- for name in kept %}
        let {{ name }}[$k] = $taken[{{ loop.index }}]
{%- endfor %}
        let tries[$k] = {{ loop.index + 1 }}
        let rawid[$k] = $wholeraw
        let rawrow[$k] = $wholerow
      end
    end
  end
  setplot $sweep
  destroy $whole
end
{% endfor -%}
* solve each point off the working point again, and keep its figures in the sweep's plot: with op at
* another gmin or by another route, by a sweep of VDD from zero (ramp), or by a two-point sweep from
* the point before it in the sweep or from the point after it (at an end, from its one neighbour);
* each two-point sweep starts from scratch at that neighbour's value, as an op does
{% for kind, setting in retries or wp_retries -%}
foreach k {{ range(count) | join(" ") }}
  let pick = good[$k]
  if pick = 0
    let pick = values[$k]
{%- if setting in routes %}
    {{ routes[setting][0] }}
{%- elif setting %}
    option gmin={{ setting }}
{%- endif %}
{%- if kind == "op" %}
    {{ setter }} $&pick
    {{ analyse("op") | indent(4) }}
{%- elif kind == "ramp" %}
    {{ setter }} $&pick
    {{ analyse("dc vdd 0 $vdd0 " ~ tc_ramp_step) | indent(4) }}
{%- else %}
    let fromv = {{ kind }}[$k]
    let stepv = pick - fromv
    {{ analyse("dc " ~ source ~ " $&fromv $&pick $&stepv") | indent(4) }}
{%- endif %}
{%- if setting in routes %}
    {{ routes[setting][1] }}
{%- endif %}
    {{ judge(swept, level) | indent(4) }}
{%- if kind != "op" %}
    let last = length(apart) - 1
    set lastrow = "$&last"
{%- else %}
    set lastrow = 0
{%- endif %}
{%- for name in kept %}
    let r{{ loop.index }} = {{ name }}{{ "[$&last]" if kind != "op" }}
{%- endfor %}
    set again = ( {% for name in kept %}"$&r{{ loop.index }}"{{ " " if not loop.last }}{% endfor %} )
    destroy $curplot
    setplot $sweep
{%- for name in kept %}
    let {{ name }}[$k] = $again[{{ loop.index }}]
{%- endfor %}
    let tries[$k] = {{ loop.index + 1 + whole | length }}
    let rawid[$k] = $rawn
    let rawrow[$k] = $lastrow
  end
end
{% endfor -%}
option gmin={{ gmin }}
{% for label, value in points -%}
{% set index = loop.index0 -%}
{% for name in kept if name != "good" -%}
let pick = {{ name }}[{{ index }}]
set p{{ name }} = "$&pick"
{% endfor -%}
{% for name in ("tries", "rawid", "rawrow") -%}
let pick = {{ name }}[{{ index }}]
set p{{ name }} = "$&pick"
{% endfor -%}
echo "{{ tag }}: {{ label }} at $pswept {{ 'vref $plevel ' if level }}apart $papart ratio $pratio mirror $pmirror divider $pdivider alpha $palpha wild $pwild tries $ptries raw $prawid row $prawrow"
{% endfor -%}
{%- endmacro %}
