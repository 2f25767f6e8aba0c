{% include "fc_ota_pair.spice.j2" %}
{% include "fc_ota_sense.spice.j2" %}
{% include "fc_ota_dac.spice.j2" %}
* fc_ota_core: folded-cascode OTA with its bias, common-mode sense and error amplifier, CMFB loop open, written from the Jinja2 template
{%- macro mos(name, d, g, s, b, device, size) -%}
x{{ name }} {{ d }} {{ g }} {{ s }} {{ b }} sky130_fd_pr__{{ device }}
+ w={{ size.w | num }} l={{ size.l | num }} nf={{ size.nf }} {{ diffusion(size.w, size.nf) }} mult={{ size.m }} m={{ size.m }}
{%- endmacro %}
{%- macro nmos(name, d, g, s, size) -%}{{ mos(name, d, g, s, "VSS", "nfet_g5v0d10v5", size) }}{%- endmacro %}
{%- macro pmos(name, d, g, s, size, b="VDD") -%}{{ mos(name, d, g, s, b, "pfet_g5v0d10v5", size) }}{%- endmacro %}

.subckt fc_ota_core VDD VSS INP INN OUTP OUTN VOCM IBIAS TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 CMFB_OUT CMFB_IN
* input pair and tail
xpair INP INN FOLDN FOLDP TAIL VSS fc_ota_pair
{{ pmos("mt", "TAIL", "VBP", "VDD", sizes.tail) }}
* folding-node sinks
{{ nmos("m5a", "FOLDN", "IBIAS", "VSS", sizes.sink) }}
{{ nmos("m6a", "FOLDP", "IBIAS", "VSS", sizes.sink) }}
{{ nmos("m5b", "FOLDN", "CMFB_IN", "VSS", sizes.sink_cmfb) }}
{{ nmos("m6b", "FOLDP", "CMFB_IN", "VSS", sizes.sink_cmfb) }}
* cascodes and sources
{{ nmos("m7", "OUTN", "VCASN", "FOLDN", sizes.cascode_n) }}
{{ nmos("m8", "OUTP", "VCASN", "FOLDP", sizes.cascode_n) }}
{{ pmos("m9", "OUTN", "VCASP", "SRCN", sizes.cascode_p) }}
{{ pmos("m10", "OUTP", "VCASP", "SRCP", sizes.cascode_p) }}
{{ pmos("m11", "SRCN", "VBP", "VDD", sizes.source) }}
{{ pmos("m12", "SRCP", "VBP", "VDD", sizes.source) }}
* bias from the reference current into IBIAS
{{ nmos("mb0", "IBIAS", "IBIAS", "VSS", sizes.bias_ref) }}
{{ nmos("mb1", "VBP", "IBIAS", "VSS", sizes.bias_mirror_n) }}
{{ pmos("mb2", "VBP", "VBP", "VDD", sizes.bias_diode_p) }}
{{ pmos("mb5", "VCASN", "VBP", "VDD", sizes.bias_mirror_p) }}
{{ nmos("mb4", "VCASN", "VCASN", "VSS", sizes.bias_casn) }}
{{ nmos("mb7", "VCASP", "IBIAS", "VSS", sizes.bias_mirror_n) }}
{{ pmos("mb6", "VCASP", "VCASP", "VDD", sizes.bias_casp) }}
* common-mode sense
xsense OUTP OUTN VCMS VSS fc_ota_sense
* error amplifier
{{ pmos("mc0", "CTAIL", "VBP", "VDD", sizes.cmfb_tail) }}
{{ pmos("mc1", "CDUMP", "VCMS", "CTAIL", sizes.cmfb_pair, b="CTAIL") }}
{{ pmos("mc2", "CMFB_OUT", "VOCM", "CTAIL", sizes.cmfb_pair, b="CTAIL") }}
{{ nmos("mc3", "CDUMP", "CDUMP", "VSS", sizes.cmfb_load) }}
{{ nmos("mc4", "CMFB_OUT", "CMFB_OUT", "VSS", sizes.cmfb_load) }}
* trim DAC, fed from IBIAS
xdac VDD VSS IBIAS FOLDN FOLDP TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 fc_ota_dac
.ends fc_ota_core
