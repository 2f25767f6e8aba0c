* Stand-in for fc_ota: a gain of g0 with no limit, which never falls to half its peak
.subckt fc_ota VDD VSS INP INN OUTP OUTN VOCM IBIAS TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0
.param g0 = 2000
boutp OUTP VOCM V = g0*(v(INP) - v(INN))/2
boutn OUTN VOCM V = -g0*(v(INP) - v(INN))/2
.ends fc_ota
