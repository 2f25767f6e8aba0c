* Stand-in for fc_ota that relaxes like relax.spice but has no sense node VCMS for the bench's .ic

.subckt fc_ota VDD VSS INP INN OUTP OUTN VOCM IBIAS TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0
xcore OUTP OUTN VOCM VSS no_sense_core
.ends

.subckt no_sense_core OUTP OUTN VOCM VSS
choldp OUTP VSS 1u
choldn OUTN VSS 1u
rp OUTP VOCM 1
rn OUTN VOCM 1
.ends
