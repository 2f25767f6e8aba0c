* loop_cm: phase margin of the common-mode loop from Tian's loop probe between CMFB_OUT and CMFB_IN

* Bench conditions of the default target. A corner's params override them, because signoff places
* its own .param lines after the deck's.
.param cload = 2p iref = 10u vcmi = 1.2 vocm = {vdd/2}

* Feedback network of loop_dm
.param cfb = 1p rfb = 1g

* Bounds of a linear operating point, as in op without the servo
.param vdiff_max = 5m vcm_max = 0.1 vout_min = 0.6 vout_top = 0.5

* A second copy of the bench holds its outputs apart by vd_swing, the lower one 50 mV above
* vout_min, where the output branches leave their cascodes least room
.param vd_swing = {2*(vocm - vout_min - 0.05)}

* A loop of negative feedback has nearly zero phase at 10 Hz
.param phase_max = 45

vdd VDD 0 {vdd}
vocm VOCM 0 {vocm}
iref VDD IBIAS {iref}
isref VDD SIBIAS {iref}
vcmi CMI 0 {vcmi}

* the bounds as node voltages, which the control section can read
vlimdiff LIM_DIFF 0 {vdiff_max}
vlimvcm LIM_VCM 0 {vcm_max}
vlimlo LIM_LO 0 {vout_min}
vlimhi LIM_HI 0 {vdd - vout_top}
vlimphase LIM_PHASE 0 {phase_max}
vlimswing LIM_SWING 0 {vd_swing}

* code 0000000
vt6 TRIM6 0 0
vt5 TRIM5 0 0
vt4 TRIM4 0 0
vt3 TRIM3 0 0
vt2 TRIM2 0 0
vt1 TRIM1 0 0
vt0 TRIM0 0 0

xdut VDD 0 INP INN OUTP OUTN VOCM IBIAS TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 CMFB_OUT CMFB_IN fc_ota_core
xswing VDD 0 SINP SINN SOUTP SOUTN VOCM SIBIAS TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 SCMFB_OUT SCMFB_IN fc_ota_core

* Tian's probe from the error amplifier's output (CMFB_OUT) to the controlled sinks' gates (CMFB_IN)
vprb CMFB_IN CMFB_OUT dc 0 ac 0
iprb 0 CMFB_IN dc 0 ac 0
vsprb SCMFB_IN SCMFB_OUT dc 0 ac 0
isprb 0 SCMFB_IN dc 0 ac 0

cloadp OUTP 0 {cload}
cloadn OUTN 0 {cload}
cfbp OUTP INN {cfb}
cfbn OUTN INP {cfb}
rfbp OUTP INN {rfb}
rfbn OUTN INP {rfb}
rinp INP CMI {rfb}
rinn INN CMI {rfb}

* at swing, the input resistors' references vd_swing apart
csloadp SOUTP 0 {cload}
csloadn SOUTN 0 {cload}
csfbp SOUTP SINN {cfb}
csfbn SOUTN SINP {cfb}
rsfbp SOUTP SINN {rfb}
rsfbn SOUTN SINP {rfb}
rsinp SINP SREFP {rfb}
rsinn SINN SREFN {rfb}
vsrefp SREFP CMI {vd_swing/2}
vsrefn CMI SREFN {vd_swing/2}

* Outputs start at VOCM, as in op
.nodeset v(outp)={vocm} v(outn)={vocm} v(soutp)={vocm + vd_swing/2} v(soutn)={vocm - vd_swing/2}

.control
* operating points of both copies, kept past the ac runs
let point = vector(8)
let limit = vector(6)
op
let point[0] = v(outp) - v(outn)
let point[1] = abs((v(outp) + v(outn))/2 - v(vocm))
let point[2] = min(v(outp), v(outn))
let point[3] = max(v(outp), v(outn))
let point[4] = v(soutp) - v(soutn)
let point[5] = abs((v(soutp) + v(soutn))/2 - v(vocm))
let point[6] = min(v(soutp), v(soutn))
let point[7] = max(v(soutp), v(soutn))
let limit[0] = v(lim_diff)
let limit[1] = v(lim_vcm)
let limit[2] = v(lim_lo)
let limit[3] = v(lim_hi)
let limit[4] = v(lim_phase)
let limit[5] = v(lim_swing)

* voltage injection
alter @vprb[acmag] = 1
alter @vsprb[acmag] = 1
ac dec 50 1 1g
* current injection
alter @vprb[acmag] = 0
alter @vsprb[acmag] = 0
alter @iprb[acmag] = 1
alter @isprb[acmag] = 1
ac dec 50 1 1g

* Tian's combination, as in loop_dm with one probe
define tian(tv, ti) (tv*ti - 1)/(tv + ti + 2)
let loop = tian(-ac1.v(cmfb_out)/ac1.v(cmfb_in), ac2.vprb#branch/(1 - ac2.vprb#branch))
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
meas ac f_cross when loop_db = 0 fall = 1
meas ac phase_cross find loop_deg at = f_cross
meas ac phase_low find loop_deg at = 10
meas ac gain_low find loop_db at = 10
let swing = tian(-ac1.v(scmfb_out)/ac1.v(scmfb_in), ac2.vsprb#branch/(1 - ac2.vsprb#branch))
let swing_db = db(swing)
let swing_deg = 180/pi*cph(swing)
meas ac f_swing when swing_db = 0 fall = 1
meas ac phase_swing find swing_deg at = f_swing
meas ac phase_low_swing find swing_deg at = 10
meas ac gain_low_swing find swing_db at = 10

* a figure only from a linear operating point
let vdiff_limit = limit[0]
let vcm_limit = limit[1]
let vout_min = limit[2]
let vout_max = limit[3]
let phase_limit = limit[4]
let vd_swing = limit[5]

let vdiff = point[0]
let vcm_error = point[1]
let vout_low = point[2]
let vout_high = point[3]
if abs(vdiff) > vdiff_limit
  echo "no figure: the differential output lies $&vdiff V from zero, past $&vdiff_limit V"
else
  if vcm_error > vcm_limit
    echo "no figure: the output common mode lies $&vcm_error V from VOCM, past $&vcm_limit V"
  else
    if vout_low < vout_min | vout_high > vout_max
      echo "no figure: the outputs span $&vout_low V to $&vout_high V, outside $&vout_min V to $&vout_max V"
    else
      if abs(phase_low) > phase_limit
        echo "no figure: the loop gain has a phase of $&phase_low deg at 10 Hz, past $&phase_limit deg from that of negative feedback"
      else
        let pm_deg = 180 + phase_cross
        let crossover_mhz = f_cross/1e6
        let loop_gain_db = gain_low
        echo "pm_deg = $&pm_deg"
        echo "crossover_mhz = $&crossover_mhz"
        echo "loop_gain_db = $&loop_gain_db"
      end
    end
  end
end

let vdiff = point[4] - vd_swing
let vcm_error = point[5]
let vout_low = point[6]
let vout_high = point[7]
if abs(vdiff) > vdiff_limit
  echo "no figure at swing: the differential output lies $&vdiff V from $&vd_swing V, past $&vdiff_limit V"
else
  if vcm_error > vcm_limit
    echo "no figure at swing: the output common mode lies $&vcm_error V from VOCM, past $&vcm_limit V"
  else
    if vout_low < vout_min | vout_high > vout_max
      echo "no figure at swing: the outputs span $&vout_low V to $&vout_high V, outside $&vout_min V to $&vout_max V"
    else
      if abs(phase_low_swing) > phase_limit
        echo "no figure at swing: the loop gain has a phase of $&phase_low_swing deg at 10 Hz, past $&phase_limit deg"
      else
        let pm_swing_deg = 180 + phase_swing
        let loop_gain_swing_db = gain_low_swing
        echo "pm_swing_deg = $&pm_swing_deg"
        echo "loop_gain_swing_db = $&loop_gain_swing_db"
      end
    end
  end
end
.endc

.end
