* fc_ota_pair: PMOS input pair with its dummies, written from the Jinja2 template
{%- set unit_m = pair.units %}
{%- macro mos(name, d, g, s, b, m) -%}
x{{ name }} {{ d }} {{ g }} {{ s }} {{ b }} sky130_fd_pr__{{ pair.device }}
+ w={{ pair.w | num }} l={{ pair.l | num }} nf={{ pair.nf }} {{ diffusion(pair.w, pair.nf) }} mult={{ m }} m={{ m }}
{%- endmacro %}

.subckt fc_ota_pair INP INN FOLDN FOLDP TAIL VSS
{{ mos("m1", "FOLDN", "INP", "TAIL", "TAIL", unit_m) }}
{{ mos("m2", "FOLDP", "INN", "TAIL", "TAIL", unit_m) }}
{%- if pair.dummies %}
{{ mos("md", "TAIL", "TAIL", "TAIL", "TAIL", pair.dummies) }}
{%- endif %}
.ends fc_ota_pair
