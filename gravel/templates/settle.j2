{#- Operating-point macros of the bandgap benches -#}
{#- count the labelled nets more than rail outside the rails, point by point -#}
{% macro rails(rail) -%}
let wild = 0 * v(vdd)
foreach node {{ labelled | join(" ") }}
  let wild = wild + (v($node) - v(vdd) gt {{ rail }}) + (v($node) lt -{{ rail }})
end
{%- endmacro %}
{#- one analysis, its plot written to the next raw file of the run folder, p1.raw, p2.raw, ... -#}
{% macro analyse(analysis) -%}
let rawk = $rawn + 1
set rawn = "$&rawk"
{{ analysis }}
write p{$rawn}.raw
{%- endmacro %}
{#- the labelled nets outside the rails, and the collectors apart, point by point -#}
{% macro off(rail) -%}
{{ rails(rail) }}
let off = wild + (abs(v(xdut.c1) - v(xdut.c2)) gt {{ collectors }})
{%- endmacro %}
{% macro settle(analysis, rail, routes) -%}
* try each route in turn while a labelled net leaves the rails or the collectors part; drop the plots
* first, so that no figure can be read from an earlier analysis when this one fails
destroy all
{{ analyse(analysis) }}
{{ off(rail) }}
set tries = 1
{% for name, on, after in routes -%}
if off > 0
  * route {{ name }}
  {{ on }}
  destroy all
  {{ analyse(analysis) | indent(2) }}
  {{ off(rail) | indent(2) }}
  {{ after }}
  set tries = {{ loop.index + 1 }}
end
{% endfor -%}
{%- endmacro %}
{#- raw files in binary, numbered from 1 -#}
{% macro raw_files() -%}
set filetype=binary
set rawn = 0
{%- endmacro %}
