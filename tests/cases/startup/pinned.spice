* Stand-in for fc_ota whose outputs are sources at VOCM, so the bench cannot start them at the rails

.subckt fc_ota VDD VSS INP INN OUTP OUTN VOCM IBIAS TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0
xcore OUTP OUTN VOCM VSS pinned_core
.ends

.subckt pinned_core OUTP OUTN VOCM VSS
ep OUTP VSS VOCM VSS 1
en OUTN VSS VOCM VSS 1
rsensep OUTP VCMS 1meg
rsensen OUTN VCMS 1meg
.ends
