* fc_ota_sense: sense lines from the outputs to VCMS with their bridging MIM capacitors, written from the Jinja2 template
{%- set line = sizes.sense_res %}
{%- set cap = sizes.sense_cap %}
{%- macro resistor(name, r0) -%}
x{{ name }} {{ r0 }} VCMS VSS sky130_fd_pr__res_xhigh_po_0p35
+ w={{ line.w | num }} l={{ line.l | num }} mult={{ line.m }} m={{ line.m }}
{%- endmacro %}
{%- macro capacitor(name, c1) -%}
x{{ name }} VCMS {{ c1 }} sky130_fd_pr__cap_mim_m3_1
+ w={{ cap.w | num }} l={{ cap.l | num }} mf={{ cap.m }} m={{ cap.m }}
{%- endmacro %}

.subckt fc_ota_sense OUTP OUTN VCMS VSS
{{ resistor("rsp", "OUTP") }}
{{ resistor("rsn", "OUTN") }}
* top plate on VCMS, bottom plate on the output
{{ capacitor("csp", "OUTP") }}
{{ capacitor("csn", "OUTN") }}
.ends fc_ota_sense
