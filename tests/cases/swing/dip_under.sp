* Stand-in for fc_ota: the tanh of tanh.sp less a narrow dip of the gain, d g0 sech^2((vin - x1)/w), at x1 inside the 6 dB range; with this d the gain at the dip is just under half its peak
.subckt fc_ota VDD VSS INP INN OUTP OUTN VOCM IBIAS TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0
.param a = 1.6 g0 = 2000 d = 0.4184 x1 = 0.5m w = 50u
boutp OUTP VOCM V = a*tanh(g0*(v(INP) - v(INN))/(2*a)) - d*g0*w/2*(tanh((v(INP) - v(INN) - x1)/w) + tanh(x1/w))
boutn OUTN VOCM V = -a*tanh(g0*(v(INP) - v(INN))/(2*a)) + d*g0*w/2*(tanh((v(INP) - v(INN) - x1)/w) + tanh(x1/w))
.ends fc_ota
