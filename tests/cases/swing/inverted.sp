* Stand-in for fc_ota: upper_tight.sp with the outputs swapped, so that the differential output falls as the input rises
.subckt fc_ota VDD VSS INP INN OUTP OUTN VOCM IBIAS TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0
.param ahi = 1.2 alo = 1.8 g0 = 2000
boutp OUTN VOCM V = v(INP) > v(INN) ? ahi*tanh(g0*(v(INP) - v(INN))/(2*ahi)) : alo*tanh(g0*(v(INP) - v(INN))/(2*alo))
boutn OUTP VOCM V = v(INP) > v(INN) ? -ahi*tanh(g0*(v(INP) - v(INN))/(2*ahi)) : -alo*tanh(g0*(v(INP) - v(INN))/(2*alo))
.ends fc_ota
