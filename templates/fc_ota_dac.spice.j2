* fc_ota_dac: placeholder trim DAC, binary PMOS halves on both folding nodes without their switches, written from the Jinja2 template
{%- set unit_w, unit_l = sizes.dac.unit_w, sizes.dac.unit_l %}
{%- macro mos(name, d, g, s, device, w, l, m) -%}
x{{ name }} {{ d }} {{ g }} {{ s }} {{ s }} sky130_fd_pr__{{ device }}
+ w={{ w | num }} l={{ l | num }} nf=1 {{ diffusion(w, 1) }} mult={{ m }} m={{ m }}
{%- endmacro %}

.subckt fc_ota_dac VDD VSS VBN FOLDN FOLDP TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0
{{ mos("mbn", "VBD", "VBN", "VSS", "nfet_g5v0d10v5", sizes.dac.bias_w, sizes.dac.bias_l, 1) }}
{{ mos("mbp", "VBD", "VBD", "VDD", "pfet_g5v0d10v5", unit_w, unit_l, sizes.dac.bias_units) }}
{%- for bit in range(sizes.dac.bits) %}
{{ mos("mn" ~ bit, "FOLDN", "VBD", "VDD", "pfet_g5v0d10v5", unit_w, unit_l, 2 ** bit) }}
{{ mos("mp" ~ bit, "FOLDP", "VBD", "VDD", "pfet_g5v0d10v5", unit_w, unit_l, 2 ** bit) }}
{%- endfor %}
.ends fc_ota_dac
