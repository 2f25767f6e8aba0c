* Stand-in for fc_ota whose OUTP holds its starting voltage while OUTN decays to VOCM in 1 us

.subckt fc_ota VDD VSS INP INN OUTP OUTN VOCM IBIAS TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0
xcore OUTP OUTN VOCM VSS stuck_core
.ends

.subckt stuck_core OUTP OUTN VOCM VSS
choldp OUTP VSS 1
choldn OUTN VSS 1u
rn OUTN VOCM 1
rsensep OUTP VCMS 1meg
rsensen OUTN VCMS 1meg
.ends
