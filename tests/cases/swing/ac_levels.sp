* ac_levels: small-signal differential gain at 10 Hz with a servo holding the differential output at zero, vlow and vhigh

* Bench conditions of benches/swing.sp; the test sets vlow and vhigh to the ends that it reports
.param cload = 2p iref = 10u vcmi = 1.2 vocm = {vdd/2}
.param vlow = 0 vhigh = 0

vdd VDD 0 {vdd}
vocm VOCM 0 {vocm}
iref VDD IBIAS {iref}
vcmi CMI 0 {vcmi}
vin VIN 0 dc 0 ac 1

* the two levels as node voltages, which the control section can read, and the level that the
* servo holds, which it alters
vlevlo LEV_LO 0 {vlow}
vlevhi LEV_HI 0 {vhigh}
vtarget TARGET 0 0

* code 0000000
vt6 TRIM6 0 0
vt5 TRIM5 0 0
vt4 TRIM4 0 0
vt3 TRIM3 0 0
vt2 TRIM2 0 0
vt1 TRIM1 0 0
vt0 TRIM0 0 0

* the DC servo of benches/ac.sp, low-passed near 1e-10 Hz, here to the target level
eservo SA 0 value = {1e4*(v(OUTP) - v(OUTN) - v(TARGET))}
gservo SA SB SA SB 1n
cservo SB 0 1
einp INP CMI value = {-0.5*v(SB) + 0.5*v(VIN)}
einn INN CMI value = {0.5*v(SB) - 0.5*v(VIN)}

xdut VDD 0 INP INN OUTP OUTN VOCM IBIAS TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 fc_ota
cloadp OUTP 0 {cload}
cloadn OUTN 0 {cload}
.nodeset v(outp)={vocm} v(outn)={vocm}

.control
let level = vector(3)
let held = vector(3)
let gain = vector(3)

op
let level[1] = v(lev_lo)
let level[2] = v(lev_hi)
let held[0] = v(outp) - v(outn)
ac lin 1 10 10
let gain[0] = mag(v(outp) - v(outn))

let target = level[1]
alter vtarget = $&target
op
let held[1] = v(outp) - v(outn)
ac lin 1 10 10
let gain[1] = mag(v(outp) - v(outn))

let target = level[2]
alter vtarget = $&target
op
let held[2] = v(outp) - v(outn)
ac lin 1 10 10
let gain[2] = mag(v(outp) - v(outn))

let gain_zero = gain[0]
let gain_low = gain[1]
let gain_high = gain[2]
let held_zero = held[0]
let held_low = held[1]
let held_high = held[2]
echo "gain_zero = $&gain_zero"
echo "gain_low = $&gain_low"
echo "gain_high = $&gain_high"
echo "held_zero = $&held_zero"
echo "held_low = $&held_low"
echo "held_high = $&held_high"
.endc

.end
