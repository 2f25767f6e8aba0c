* ac: open-loop differential gain and unity-gain frequency

.param vcmi = 1.2

vdd VDD 0 {vdd}
vocm VOCM 0 {vdd/2}
iref VDD IBIAS 10u
vcmi CMI 0 {vcmi}
vin VIN 0 dc 0 ac 1

* code 0000000
vt6 TRIM6 0 0
vt5 TRIM5 0 0
vt4 TRIM4 0 0
vt3 TRIM3 0 0
vt2 TRIM2 0 0
vt1 TRIM1 0 0
vt0 TRIM0 0 0

* DC servo, low-passed near 1e-10 Hz so that the loop is open at every measured frequency;
* the G element is a noiseless 1 GOhm conductance
eservo SA 0 OUTP OUTN 1e4
gservo SA SB SA SB 1n
cservo SB 0 1
einp INP CMI value = {-0.5*v(SB) + 0.5*v(VIN)}
einn INN CMI value = {0.5*v(SB) - 0.5*v(VIN)}

xdut VDD 0 INP INN OUTP OUTN VOCM IBIAS TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 fc_ota
cloadp OUTP 0 2p
cloadn OUTN 0 2p

.control
op
let vout_diff = abs(v(outp) - v(outn))
ac dec 50 1 1g
let gain = db(v(outp) - v(outn))
meas ac gain_10hz find gain at = 10
meas ac f_unity when gain = 0
if op1.vout_diff < 5m
  let gain_db = gain_10hz
  let gbw_mhz = f_unity/1e6
  echo "gain_db = $&gain_db"
  echo "gbw_mhz = $&gbw_mhz"
else
  echo "ac: differential output not held near zero, $&op1.vout_diff V"
end
.endc

.end
