* op: supply current and output common-mode error at both full-scale trim codes

.param vcmi = 1.2
.param t6 = 0 t5 = 1 t4 = 1 t3 = 1 t2 = 1 t1 = 1 t0 = 1

vdd VDD 0 {vdd}
vocm VOCM 0 {vdd/2}
iref VDD IBIAS 10u
vcmi CMI 0 {vcmi}

* trim code
vt6 TRIM6 0 {t6*vdd}
vt5 TRIM5 0 {t5*vdd}
vt4 TRIM4 0 {t4*vdd}
vt3 TRIM3 0 {t3*vdd}
vt2 TRIM2 0 {t2*vdd}
vt1 TRIM1 0 {t1*vdd}
vt0 TRIM0 0 {t0*vdd}

* servo: the differential input follows the differential output with a gain of 10^4
eservo SERVO 0 OUTP OUTN 1e4
einp INP CMI SERVO 0 -0.5
einn INN CMI SERVO 0 0.5

xdut VDD 0 INP INN OUTP OUTN VOCM IBIAS TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 fc_ota
cloadp OUTP 0 2p
cloadn OUTN 0 2p

.control
let idd = vector(2)
let vcm_error = vector(2)
let vout_diff = vector(2)

op
let idd[0] = -i(vdd)
let vcm_error[0] = abs((v(outp) + v(outn))/2 - v(vocm))
let vout_diff[0] = abs(v(outp) - v(outn))

alterparam t6 = 1
reset
op
let idd[1] = -i(vdd)
let vcm_error[1] = abs((v(outp) + v(outn))/2 - v(vocm))
let vout_diff[1] = abs(v(outp) - v(outn))

* a figure only from a linear operating point
if vout_diff[0] < 5m & vout_diff[1] < 5m
  let idd_ua = 1e6*vecmax(idd)
  let vcm_error_mv = 1e3*vecmax(vcm_error)
  echo "idd_ua = $&idd_ua"
  echo "vcm_error_mv = $&vcm_error_mv"
else
  echo "op: differential output not held near zero, $&vout_diff V"
end
.endc

.end
