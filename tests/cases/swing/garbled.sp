* Stand-in for fc_ota, garbled: cut off inside its first B source, with no .ends
.subckt fc_ota VDD VSS INP INN OUTP OUTN VOCM IBIAS TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0
.param a = 1.6 g0 = 2000
boutp OUTP VOCM V = a*tanh(g0*(v(INP) - v(
