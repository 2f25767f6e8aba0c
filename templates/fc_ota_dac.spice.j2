* fc_ota_dac: trim DAC of split unit halves steered by PMOS switches, written from the Jinja2 template
{%- set dac = sizes.dac %}
{%- macro mos(name, d, g, s, b, device, w, l, m) -%}
x{{ name }} {{ d }} {{ g }} {{ s }} {{ b }} sky130_fd_pr__{{ device }}
+ w={{ w | num }} l={{ l | num }} nf=1 {{ diffusion(w, 1) }} mult={{ m }} m={{ m }}
{%- endmacro %}

.subckt fc_ota_dac VDD VSS VBN FOLDN FOLDP TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0
{{ mos("mbn", "VBD", "VBN", "VSS", "VSS", "nfet_g5v0d10v5", dac.bias_w, dac.bias_l, 1) }}
{{ mos("mbp", "VBD", "VBD", "VDD", "VDD", "pfet_g5v0d10v5", dac.unit_w, dac.unit_l, dac.bias_units) }}
{%- for bit in range(dac.bits + 1) %}
{{ mos("mip" ~ bit, "TRIM" ~ bit ~ "B", "TRIM" ~ bit, "VDD", "VDD", "pfet_g5v0d10v5", dac.switch_w, dac.switch_l, 1) }}
{{ mos("min" ~ bit, "TRIM" ~ bit ~ "B", "TRIM" ~ bit, "VSS", "VSS", "nfet_g5v0d10v5", dac.switch_w, dac.switch_l, 1) }}
{%- endfor %}
{%- for bit in range(dac.bits) %}
{%- for side, fold in (("n", "FOLDN"), ("p", "FOLDP")) %}
{%- set half = "H" ~ side | upper ~ bit %}
{{ mos("m" ~ side ~ bit, half, "VBD", "VDD", "VDD", "pfet_g5v0d10v5", dac.unit_w, dac.unit_l, dac.units[bit]) }}
{{ mos("s" ~ side ~ bit, fold, "TRIM" ~ bit, half, "VDD", "pfet_g5v0d10v5", dac.switch_w, dac.switch_l, 1) }}
{{ mos("c" ~ side ~ bit, "COMMON", "TRIM" ~ bit ~ "B", half, "VDD", "pfet_g5v0d10v5", dac.switch_w, dac.switch_l, 1) }}
{%- endfor %}
{%- endfor %}
{{ mos("gn", "FOLDN", "TRIM6B", "COMMON", "VDD", "pfet_g5v0d10v5", dac.switch_w, dac.switch_l, 1) }}
{{ mos("gp", "FOLDP", "TRIM6", "COMMON", "VDD", "pfet_g5v0d10v5", dac.switch_w, dac.switch_l, 1) }}
.ends fc_ota_dac
