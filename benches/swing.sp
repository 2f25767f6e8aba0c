* swing: differential output range over which the open-loop incremental gain stays within 6 dB of its peak

* Bench conditions of the default target. A corner's params override them, because signoff places
* its own .param lines after the deck's.
.param cload = 2p iref = 10u vcmi = 1.2 vocm = {vdd/2}

* Half-width of the input sweep. The gain falls below a tenth of its peak within about 1.5 mV of
* the offset, and 20 mV also holds the offset of a mismatch sample several sigma out.
.param vin_span = 20m

vdd VDD 0 {vdd}
vocm VOCM 0 {vocm}
iref VDD IBIAS {iref}
vcmi CMI 0 {vcmi}
* A slow ramp in place of a DC sweep, because under signoff's compatibility mode every point of a DC
* sweep of this OTA fell back to gmin stepping (about 25 points a second). Where a DC sweep
* converges, in our own runner, both gave the same vout_ppd_v to 10 uV at the five corners. The
* ramp's 4 s is the stop time of the tran line.
vin VIN 0 pwl(0 {-vin_span} 4 {vin_span})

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

.control
* 20000 steps: 2 uV of input, about 4 mV of output at the peak gain
tran 200u 4 0 200u
* even steps; the first ones of a transient are shorter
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
