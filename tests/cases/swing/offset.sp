* Stand-in for fc_ota: the tanh of tanh.sp shifted by x0 at the input and by c at the differential output
.subckt fc_ota VDD VSS INP INN OUTP OUTN VOCM IBIAS TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0
.param a = 1.6 g0 = 2000 x0 = 5m c = 0.3
boutp OUTP VOCM V = c/2 + a*tanh(g0*(v(INP) - v(INN) - x0)/(2*a))
boutn OUTN VOCM V = -c/2 - a*tanh(g0*(v(INP) - v(INN) - x0)/(2*a))
.ends fc_ota
