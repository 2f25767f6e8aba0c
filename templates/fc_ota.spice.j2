{% include "fc_ota_core.spice.j2" %}
* fc_ota: the core with CMFB_OUT strapped to CMFB_IN, written from the Jinja2 template

.subckt fc_ota VDD VSS INP INN OUTP OUTN VOCM IBIAS TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0
xcore VDD VSS INP INN OUTP OUTN VOCM IBIAS TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 CMFB CMFB fc_ota_core
.ends fc_ota
