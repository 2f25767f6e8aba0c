* swing: differential output range over which the open-loop incremental gain stays within 6 dB of its peak

* Bench conditions of the default target. A corner's params override them, because signoff places
* its own .param lines after the deck's.
.param cload = 2p iref = 10u vcmi = 1.2 vocm = {vdd/2}

* Half-width of the input sweep. The gain falls below a tenth of its peak within about 1.5 mV of
* the offset, and 20 mV also holds the offset of a mismatch sample several sigma out.
.param vin_span = 20m

* Steps of 2 uV of input, about 4 mV of output at the peak gain, 20000 over the sweep. The control
* section sets the steps at which a pass begins and ends, counted from -vin_span.
.param vin_step = 2u step_time = 200u first_step = 0 last_step = {2*vin_span/vin_step}
.csparam vin_span = {vin_span}
.csparam vin_step = {vin_step}
.csparam step_time = {step_time}

vdd VDD 0 {vdd}
vocm VOCM 0 {vocm}
iref VDD IBIAS {iref}
vcmi CMI 0 {vcmi}
* A slow ramp in place of a DC sweep, because under signoff's compatibility mode every point of a DC
* sweep of this OTA fell back to gmin stepping (about 25 points a second). Where a DC sweep
* converges, in our own runner, both gave the same vout_ppd_v to 10 uV at the five corners.
vin VIN 0 pwl(0 {-vin_span + first_step*vin_step} {(last_step - first_step)*step_time} {-vin_span + last_step*vin_step})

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

* The coarse pass takes a point each 50 steps over the whole sweep, at the same rate. The fine pass
* takes every step from the coarse peak out to the first coarse step on either side under half the
* coarse peak, and one coarse step more, which keeps the start of its ramp away from the range. A
* coarse gain is the mean of the gains of its steps, so that first coarse step holds a step under
* half the fine peak, and the range is the one that a fine pass over the whole sweep would find.
* Where the window holds no such step, because the gain rose and fell within a coarse step, the
* fine pass runs again over the whole sweep.
.control
let coarse = 50
let steps_all = 2*vin_span/vin_step
let coarse_time = coarse*step_time
let sweep_time = steps_all*step_time
let window = vector(2)
save vin outp outn

tran $&coarse_time $&sweep_time 0 $&coarse_time
* even steps; the first ones of a transient are shorter
linearize vin outp outn
let vd = v(outp) - v(outn)
let vi = v(vin)
let n = length(vd)
let gain = abs((vd[1,n-1] - vd[0,n-2])/(vi[1,n-1] - vi[0,n-2]))
let k = vector(n-1)
let peak = vecmax(gain)
let at_peak = vecmax((gain ge peak)*k)
let below = gain lt peak/2
let before = below*(k lt at_peak)
let after = below*(k gt at_peak)
let lo = vecmax(before*(k + 1)) - 1
let hi = vecmin(after*k + (1 - after)*(n - 1))
let window[0] = coarse*max(lo - 1, 0)
let window[1] = coarse*min(hi + 2, n - 1)

repeat 2
  let first_step = window[0]
  let last_step = window[1]
  let fine_time = (last_step - first_step)*step_time
  alterparam first_step = $&first_step
  alterparam last_step = $&last_step
  reset
  tran $&step_time $&fine_time 0 $&step_time
  linearize vin outp outn
  let vd = v(outp) - v(outn)
  let vi = v(vin)
  let n = length(vd)

  * gain over each step and the output at its middle
  let gain = abs((vd[1,n-1] - vd[0,n-2])/(vi[1,n-1] - vi[0,n-2]))
  let vmid = (vd[1,n-1] + vd[0,n-2])/2
  let k = vector(n-1)
  let peak = vecmax(gain)
  let half = peak/2
  let at_peak = vecmax((gain ge peak)*k)

  * nearest steps below half the peak on either side; lo = -1 or hi = n - 1 where there is none
  let below = gain lt half
  let before = below*(k lt at_peak)
  let after = below*(k gt at_peak)
  let lo = vecmax(before*(k + 1)) - 1
  let hi = vecmin(after*k + (1 - after)*(n - 1))
  let last = n - 2
  if (lo < 0 & window[0] > 0) | (hi > last & window[1] < steps_all)
    let window[0] = 0
    let window[1] = steps_all
  else
    break
  end
end

let steps = hi - lo - 1
* fewer steps than this inside the range would leave the ends to the interpolation alone
let min_steps = 50

if peak <= 0
  echo "no figure: the differential output does not move with the input"
else
  if lo < 0 | hi > last
    echo "no figure: the gain stays above half its peak of $&peak up to an end of the +-vin_span sweep"
  else
    if steps < min_steps
      echo "no figure: the steps of the sweep are too coarse, only $&steps of them within 6 dB of the peak"
    else
      * ends, interpolated between steps
      let v_lo = vmid[lo] + (vmid[lo+1] - vmid[lo])*(half - gain[lo])/(gain[lo+1] - gain[lo])
      let v_hi = vmid[hi-1] + (vmid[hi] - vmid[hi-1])*(gain[hi-1] - half)/(gain[hi-1] - gain[hi])
      let swing_low_v = min(v_lo, v_hi)
      let swing_high_v = max(v_lo, v_hi)
      let vout_ppd_v = swing_high_v - swing_low_v
      echo "vout_ppd_v = $&vout_ppd_v"
      echo "swing_low_v = $&swing_low_v"
      echo "swing_high_v = $&swing_high_v"
    end
  end
end
.endc

.end
