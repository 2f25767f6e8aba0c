* loop_dm_open: the differential loop gain as the open-loop response times the feedback factor, the second simulation that loop_dm is held against

* Bench conditions of the default target and the feedback network of loop_dm
.param cload = 2p iref = 10u vcmi = 1.2 vocm = {vdd/2}
.param cfb = 1p rfb = 1g

vdd VDD 0 {vdd}
vocm VOCM 0 {vocm}
iref VDD IBIAS {iref}
vcmi CMI 0 {vcmi}
* the inputs' common mode in loop_dm, where 1 GOhm to VCMI and 1 GOhm from an output at VOCM meet
vcmin CMIN 0 {(vcmi + vocm)/2}
vin VIN 0 dc 0 ac 1

* code 0000000
vt6 TRIM6 0 0
vt5 TRIM5 0 0
vt4 TRIM4 0 0
vt3 TRIM3 0 0
vt2 TRIM2 0 0
vt1 TRIM1 0 0
vt0 TRIM0 0 0

* The loop opened at the inputs: the dut's inputs are driven, and a DC servo low-passed near
* 1e-10 Hz holds the outputs at zero difference; vsensep and vsensen read the input current
eservo SA 0 OUTP OUTN 1e4
gservo SA SB SA SB 1n
cservo SB 0 1
einp INPD CMIN value = {-0.5*v(SB) + 0.5*v(VIN)}
einn INND CMIN value = {0.5*v(SB) - 0.5*v(VIN)}
vsensep INPD INP 0
vsensen INND INN 0

xdut VDD 0 INP INN OUTP OUTN VOCM IBIAS TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 fc_ota

* Each output's load and feedback network as in loop_dm, ending at FN and FP in place of the
* inputs. crepp and crepn stand in for the dut's input capacitance, which the first AC run measures.
cloadp OUTP 0 {cload}
cloadn OUTN 0 {cload}
cfbp OUTP FN {cfb}
cfbn OUTN FP {cfb}
rfbp OUTP FN {rfb}
rfbn OUTN FP {rfb}
rinp FP CMI {rfb}
rinn FN CMI {rfb}
crepp FP 0 1f
crepn FN 0 1f

.nodeset v(outp)={vocm} v(outn)={vocm}

.control
op
ac dec 50 1 1g
* the differential input capacitance of one side at 1 MHz, from the current of the driven inputs
let yin = (vsensep#branch - vsensen#branch)/(v(inp) - v(inn))
let yin_imag = imag(yin)
meas ac yin_1mhz find yin_imag at = 1e6
let crep = yin_1mhz/(2*pi*1e6)
alter crepp = $&crep
alter crepn = $&crep
ac dec 50 1 1g
let open = (v(outp) - v(outn))/(v(inp) - v(inn))
let beta = -(v(fp) - v(fn))/(v(outp) - v(outn))
let loop = open*beta
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
meas ac f_cross when loop_db = 0 fall = 1
meas ac phase_cross find loop_deg at = f_cross
let beta_mag = mag(beta)
meas ac beta_cross find beta_mag at = f_cross
let pm_open_deg = 180 + phase_cross
let crossover_open_mhz = f_cross/1e6
let cin_ff = ac1.crep*1e15
echo "cin_ff = $&cin_ff"
echo "beta_at_crossover = $&beta_cross"
echo "pm_open_deg = $&pm_open_deg"
echo "crossover_open_mhz = $&crossover_open_mhz"
.endc

.end
