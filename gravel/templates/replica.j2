{#- Replicas of the cell's labelled resistors -#}
{#- a chain of the cell's own segments held between the voltages of two labelled nets, so that its
current, which the ammeter v<name> reads, is the current of the resistor that it copies -#}
{% macro replica(name, top, bottom, segments) -%}
* {{ name }}: {{ segments }} segments from {{ top }} to {{ bottom }}
{% if top != "vdd" -%}
e{{ name }}_top {{ name }}_0 0 {{ top }} 0 1
{% endif -%}
{% for k in range(1, segments + 1) -%}
x{{ name }}_{{ k }} {{ "vdd" if k == 1 and top == "vdd" else name ~ "_" ~ (k - 1) }} {{ name }}_{{ k }} 0 {{ res }} l={{ long_l }}
{% endfor -%}
v{{ name }} {{ name }}_{{ segments }} {{ name ~ "_end" if bottom != "0" else "0" }} 0
{% if bottom != "0" -%}
e{{ name }}_end {{ name }}_end 0 {{ bottom }} 0 1
{% endif -%}
{%- endmacro %}
