* noise: input-referred differential noise density at 100 kHz, at both full-magnitude trim codes

.param vcmi = 1.2
.param t6 = 0

vdd VDD 0 {vdd}
vocm VOCM 0 {vdd/2}
iref VDD IBIAS 10u
vcmi CMI 0 {vcmi}
vin VIN 0 dc 0 ac 1

* codes 0111111 and 1111111
vt6 TRIM6 0 {t6*vdd}
vt5 TRIM5 0 {vdd}
vt4 TRIM4 0 {vdd}
vt3 TRIM3 0 {vdd}
vt2 TRIM2 0 {vdd}
vt1 TRIM1 0 {vdd}
vt0 TRIM0 0 {vdd}

* DC servo, noiseless and low-passed near 1e-10 Hz; the G element is a 1 GOhm
* conductance, which unlike a resistor adds no noise
eservo SA 0 OUTP OUTN 1e4
gservo SA SB SA SB 1n
cservo SB 0 1
einp INP CMI value = {-0.5*v(SB) + 0.5*v(VIN)}
einn INN CMI value = {0.5*v(SB) - 0.5*v(VIN)}

xdut VDD 0 INP INN OUTP OUTN VOCM IBIAS TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 fc_ota
cloadp OUTP 0 2p
cloadn OUTN 0 2p

.control
* densities in V/rtHz
unset sqrnoise
let vn = vector(2)
let vout_diff = vector(2)

op
let vout_diff[0] = abs(v(outp) - v(outn))
noise v(outp,outn) vin lin 1 100k 100k
let vn[0] = inoise_spectrum

alterparam t6 = 1
reset
op
let vout_diff[1] = abs(v(outp) - v(outn))
noise v(outp,outn) vin lin 1 100k 100k
let vn[1] = inoise_spectrum

if vout_diff[0] < 5m & vout_diff[1] < 5m
  let vn_nv = 1e9*vecmax(vn)
  echo "vn_nv = $&vn_nv"
else
  echo "noise: differential output not held near zero, $&vout_diff V"
end
.endc

.end
