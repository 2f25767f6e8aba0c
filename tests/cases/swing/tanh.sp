* Stand-in for fc_ota: vout_dm = 2a tanh(g0 vin/(2a)), gain at least half its peak g0 for |vout_dm| <= sqrt(2) a
.subckt fc_ota VDD VSS INP INN OUTP OUTN VOCM IBIAS TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0
.param a = 1.6 g0 = 2000
boutp OUTP VOCM V = a*tanh(g0*(v(INP) - v(INN))/(2*a))
boutn OUTN VOCM V = -a*tanh(g0*(v(INP) - v(INN))/(2*a))
.ends fc_ota
