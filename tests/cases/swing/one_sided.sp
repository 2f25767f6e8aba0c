* Stand-in for fc_ota: the tanh of tanh.sp below zero and a gain of g0 with no limit above it
.subckt fc_ota VDD VSS INP INN OUTP OUTN VOCM IBIAS TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0
.param a = 1.6 g0 = 2000
boutp OUTP VOCM V = v(INP) > v(INN) ? g0*(v(INP) - v(INN))/2 : a*tanh(g0*(v(INP) - v(INN))/(2*a))
boutn OUTN VOCM V = v(INP) > v(INN) ? -g0*(v(INP) - v(INN))/2 : -a*tanh(g0*(v(INP) - v(INN))/(2*a))
.ends fc_ota
