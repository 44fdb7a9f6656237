{#- Working-point macros of the bandgap benches: each point judged on the working point, and each
point of a sweep that lands off it solved again. Import with context. -#}
{#- judge every point of the current plot: collectors apart, Re drop over VT ln(N) between half the working drop and the working drop, nodes outside the rails -#}
{% macro judge(level=False) -%}
let apart = abs(v(xdut.c1) - v(xdut.c2))
let ratio = v(xdut.e2) / v(drop)
let wild = 0 * v(xdut.c1)
{% for line in nodes -%}
foreach node $rails{{ loop.index }}
  let wild = wild + (v($node) - v(vdd) gt {{ rail }}) + (v($node) lt -{{ rail }})
end
{% endfor -%}
{% if level -%}
let level = v(vref)
{% endif -%}
let good = (wild eq 0) * (apart lt {{ settle.collectors }}) * (ratio gt {{ half_drop }}) * (ratio lt {{ working_drop }})
{%- endmacro %}
{#- one sweep: the DC analysis, each point off the working point solved again, each point printed -#}
{% macro sweep(source, analysis, points, setter, tag="wp", retries=None, level=False, most=None) -%}
option gmin={{ gmin_tries[0] }}
destroy all
{{ analysis }}
set sweep = $curplot
{% for name, shift in (("values", 0), ("before", -1), ("after", 1)) -%}
let {{ name }} = unitvec({{ points | length }})
{% for label, value in points -%}
{% set k = loop.index0 + shift if 0 <= loop.index0 + shift < points | length else loop.index0 - shift -%}
let {{ name }}[{{ loop.index0 }}] = {{ points[k][1] }}
{% endfor -%}
{% endfor -%}
{{ judge(level) }}
let tries = 1 + 0 * v(xdut.c1)
* solve each point off the working point again, and keep its figures in the sweep's plot: with op at
* another gmin, by a sweep of VDD from zero (ramp), or by a two-point sweep from the point before it
* in the sweep or from the point after it (at an end, from its one neighbour)
{% if most -%}
* solve no point again where more than {{ most }} points lie off the working point: the sweep then
* started in another state and kept to it, and the run prints its points as they are
let held = mean(good) * {{ points | length }}
if held > {{ points | length - most - 0.5 }}
{% endif -%}
{% for kind, gmin in retries or wp_retries -%}
foreach k {{ range(points | length) | join(" ") }}
  let pick = good[$k]
  if pick = 0
    let pick = values[$k]
    option gmin={{ gmin }}
{%- if kind == "op" %}
    {{ setter }} $&pick
    op
{%- elif kind == "ramp" %}
    {{ setter }} $&pick
    dc vdd 0 $vdd0 {{ tc_ramp_step }}
{%- else %}
    let fromv = {{ kind }}[$k]
    let stepv = pick - fromv
    dc {{ source }} $&fromv $&pick $&stepv
{%- endif %}
    {{ judge(level) | indent(4) }}
{%- if kind == "op" %}
    let r1 = apart
    let r2 = ratio
    let r3 = wild
    let r4 = good
{%- if level %}
    let r5 = level
{%- endif %}
{%- else %}
    let last = length(apart) - 1
    let r1 = apart[$&last]
    let r2 = ratio[$&last]
    let r3 = wild[$&last]
    let r4 = good[$&last]
{%- if level %}
    let r5 = level[$&last]
{%- endif %}
{%- endif %}
    set again = ( "$&r1" "$&r2" "$&r3" "$&r4"{{ ' "$&r5"' if level }} )
    destroy $curplot
    setplot $sweep
    let apart[$k] = $again[1]
    let ratio[$k] = $again[2]
    let wild[$k] = $again[3]
    let good[$k] = $again[4]
{%- if level %}
    let level[$k] = $again[5]
{%- endif %}
    let tries[$k] = {{ loop.index + 1 }}
  end
end
{% endfor -%}
{% if most -%}
end
{% endif -%}
option gmin={{ gmin_tries[0] }}
{% for label, value in points -%}
let pick = apart[{{ loop.index0 }}]
set pa = "$&pick"
let pick = ratio[{{ loop.index0 }}]
set pr = "$&pick"
let pick = wild[{{ loop.index0 }}]
set pw = "$&pick"
let pick = tries[{{ loop.index0 }}]
set pt = "$&pick"
{% if level -%}
let pick = level[{{ loop.index0 }}]
set pv = "$&pick"
{% endif -%}
echo "{{ tag }}: {{ label }} {{ 'vref $pv ' if level }}apart $pa ratio $pr wild $pw tries $pt"
{% endfor -%}
{%- endmacro %}
