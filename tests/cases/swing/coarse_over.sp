* Stand-in for fc_ota: the tanh of tanh.sp with so high a gain that about 55 steps of the sweep lie within 6 dB of its peak, just over the bench's 50
.subckt fc_ota VDD VSS INP INN OUTP OUTN VOCM IBIAS TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0
.param a = 1.6 g0 = 51000
boutp OUTP VOCM V = a*tanh(g0*(v(INP) - v(INN))/(2*a))
boutn OUTN VOCM V = -a*tanh(g0*(v(INP) - v(INN))/(2*a))
.ends fc_ota
