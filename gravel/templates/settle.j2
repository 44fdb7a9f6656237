{#- Operating-point macros of the bandgap benches -#}
{% macro rails(nodes, rail) -%}
let wild = 0
foreach node {{ nodes }}
  let wild = wild + (vecmax(v($node) - v(vdd)) gt {{ rail }}) + (vecmin(v($node)) lt -{{ rail }})
end
{%- endmacro %}
{% macro settle(analysis, nodes, rail, tries) -%}
* try each gmin in turn while the solution leaves the rails
option gmin={{ tries[0] }}
{{ analysis }}
{{ rails(nodes, rail) }}
set tries = 1
{% for gmin in tries[1:] -%}
if wild > 0
  option gmin={{ gmin }}
  {{ analysis }}
  {{ rails(nodes, rail) | indent(2) }}
  set tries = {{ loop.index + 1 }}
end
{% endfor -%}
option gmin={{ tries[0] }}
{%- endmacro %}
