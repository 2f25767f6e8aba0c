* Stand-in for fc_ota: the tanh of tanh.sp with a limit of 2 ahi above zero and 2 alo below, ahi < alo
.subckt fc_ota VDD VSS INP INN OUTP OUTN VOCM IBIAS TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0
.param ahi = 1.2 alo = 1.8 g0 = 2000
boutp OUTP VOCM V = v(INP) > v(INN) ? ahi*tanh(g0*(v(INP) - v(INN))/(2*ahi)) : alo*tanh(g0*(v(INP) - v(INN))/(2*alo))
boutn OUTN VOCM V = v(INP) > v(INN) ? -ahi*tanh(g0*(v(INP) - v(INN))/(2*ahi)) : -alo*tanh(g0*(v(INP) - v(INN))/(2*alo))
.ends fc_ota
