* cm_sweep: output common mode while the differential output swings from -2 V to +2 V

* Bench conditions of the default target. A corner's params override them, because signoff places
* its own .param lines after the deck's.
.param cload = 2p iref = 10u vcmi = 1.2 vocm = {vdd/2}

vdd VDD 0 {vdd}
vocm VOCM 0 {vocm}
iref VDD IBIAS {iref}
vcmi CMI 0 {vcmi}
* slow enough that the outputs follow the input as at DC
vin VIN 0 pwl(0 0 5m 10m 15m -10m)

* code 0000000
vt6 TRIM6 0 0
vt5 TRIM5 0 0
vt4 TRIM4 0 0
vt3 TRIM3 0 0
vt2 TRIM2 0 0
vt1 TRIM1 0 0
vt0 TRIM0 0 0

* open loop
einp INP CMI VIN 0 0.5
einn INN CMI VIN 0 -0.5

xdut VDD 0 INP INN OUTP OUTN VOCM IBIAS TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 fc_ota
cloadp OUTP 0 {cload}
cloadn OUTN 0 {cload}

* Outputs start at VOCM, as in op. With the DAC's switches in place the hand sizes' netlist
* otherwise stopped at the first time step with "Timestep too small".
.nodeset v(outp)={vocm} v(outn)={vocm}

.control
tran 2u 15m 0 5u
let vout = v(outp) - v(outn)
* change of the output common mode from its value at zero input
let cm = (v(outp) + v(outn))/2
let cm_shift = abs(1e3*(cm - cm[0]))

* the two spans with the output inside -2 V to +2 V
meas tran t_up when vout = 2 rise = 1
meas tran t_back when vout = 2 fall = 1
meas tran t_down when vout = -2 fall = 1
meas tran shift_up max cm_shift from = 0 to = $&t_up
meas tran shift_down max cm_shift from = $&t_back to = $&t_down
let cm_shift_max_mv = max(shift_up, shift_down)
echo "cm_shift_max_mv = $&cm_shift_max_mv"
.endc

.end
