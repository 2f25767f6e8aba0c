* Stand-in for fc_ota whose common and differential output modes decay as pure exponentials

.param tau_high = 1u tau_low = 1u tau_diff = 1u

.subckt fc_ota VDD VSS INP INN OUTP OUTN VOCM IBIAS TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0
xcore OUTP OUTN VOCM VSS relax_core
.ends

* The 1 uF holding capacitors swamp the bench's loads and feedback network.
.subckt relax_core OUTP OUTN VOCM VSS
choldp OUTP VSS 1u
choldn OUTN VSS 1u
bcm VCM VSS v = (v(OUTP) + v(OUTN))/2 - v(VOCM)
btau TAU VSS v = v(VCM) > 0 ? tau_high : tau_low
bp VSS OUTP i = 1u*(-v(VCM)/v(TAU) - v(OUTP, OUTN)/(2*tau_diff))
bn VSS OUTN i = 1u*(-v(VCM)/v(TAU) + v(OUTP, OUTN)/(2*tau_diff))
rsensep OUTP VCMS 1meg
rsensen OUTN VCMS 1meg
.ends
