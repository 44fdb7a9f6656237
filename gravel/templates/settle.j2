{#- Operating-point macros of the bandgap benches -#}
{% macro rails(nodes, rail) -%}
let wild = 0
{% for line in nodes -%}
foreach node {{ line | join(" ") }}
  let wild = wild + (vecmax(v($node) - v(vdd)) gt {{ rail }}) + (vecmin(v($node)) lt -{{ rail }})
end
{% endfor -%}
{%- endmacro %}
{% macro settle(analysis, nodes, rail, tries) -%}
* try each gmin in turn while the solution leaves the rails; drop the plots first, so that no
* figure can be read from an earlier analysis when this one fails
option gmin={{ tries[0] }}
destroy all
{{ analysis }}
{{ rails(nodes, rail) }}
set tries = 1
{% for gmin in tries[1:] -%}
if wild > 0
  option gmin={{ gmin }}
  destroy all
  {{ analysis }}
  {{ rails(nodes, rail) | indent(2) }}
  set tries = {{ loop.index + 1 }}
end
{% endfor -%}
option gmin={{ tries[0] }}
{%- endmacro %}
