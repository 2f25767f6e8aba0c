* loop_dm: phase margin of the differential loop from Tian's loop probe at both outputs

* Bench conditions of the default target. A corner's params override them, because signoff places
* its own .param lines after the deck's.
.param cload = 2p iref = 10u vcmi = 1.2 vocm = {vdd/2}

* Feedback network. The 1 GOhm resistors hold the inputs near (VOCM + VCMI)/2.
.param cfb = 1p rfb = 1g

* Bounds of a linear operating point, as in op without the servo
.param vdiff_max = 5m vcm_max = 0.1 vout_min = 0.6 vout_top = 0.5

* At 10 Hz the feedback capacitors are open and a loop of negative feedback has nearly zero phase,
* so a larger phase there means a probe or sign error and gives no figure
.param phase_max = 45

vdd VDD 0 {vdd}
vocm VOCM 0 {vocm}
iref VDD IBIAS {iref}
vcmi CMI 0 {vcmi}

* the bounds as node voltages, which the control section can read
vlimdiff LIM_DIFF 0 {vdiff_max}
vlimvcm LIM_VCM 0 {vcm_max}
vlimlo LIM_LO 0 {vout_min}
vlimhi LIM_HI 0 {vdd - vout_top}
vlimphase LIM_PHASE 0 {phase_max}

* code 0000000
vt6 TRIM6 0 0
vt5 TRIM5 0 0
vt4 TRIM4 0 0
vt3 TRIM3 0 0
vt2 TRIM2 0 0
vt1 TRIM1 0 0
vt0 TRIM0 0 0

xdut VDD 0 INP INN OUTP OUTN VOCM IBIAS TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 fc_ota

* Tian's probe at each output, between the pin and its load and feedback network (XP, XN). The two
* sides are driven in antiphase, so that the probe sees the differential loop alone.
vprbp XP OUTP dc 0 ac 0
vprbn XN OUTN dc 0 ac 0 180
iprbp 0 XP dc 0 ac 0
iprbn 0 XN dc 0 ac 0 180

cloadp XP 0 {cload}
cloadn XN 0 {cload}
cfbp XP INN {cfb}
cfbn XN INP {cfb}
rfbp XP INN {rfb}
rfbn XN INP {rfb}
rinp INP CMI {rfb}
rinn INN CMI {rfb}

* Outputs start at VOCM, as in op
.nodeset v(outp)={vocm} v(outn)={vocm}

.control
* The operating point's values go into vectors made before any analysis, because vectors made
* after op belong to its plot and vanish from view once ac runs
let point = vector(4)
let limit = vector(5)
op
let point[0] = v(outp) - v(outn)
let point[1] = abs((v(outp) + v(outn))/2 - v(vocm))
let point[2] = min(v(outp), v(outn))
let point[3] = max(v(outp), v(outn))
let limit[0] = v(lim_diff)
let limit[1] = v(lim_vcm)
let limit[2] = v(lim_lo)
let limit[3] = v(lim_hi)
let limit[4] = v(lim_phase)

* voltage injection
alter @vprbp[acmag] = 1
alter @vprbn[acmag] = 1
ac dec 50 1 1g
* current injection
alter @vprbp[acmag] = 0
alter @vprbn[acmag] = 0
alter @iprbp[acmag] = 1
alter @iprbn[acmag] = 1
ac dec 50 1 1g

* Tian's combination, T = (Tv Ti - 1)/(Tv + Ti + 2). Tv is minus the pin side's voltage over the
* load side's under voltage injection. Ti is minus the current out of the pins over the current
* into the loads under current injection; the differential current into the loads is the
* injected 1 - (-1) = 2 less what the pins draw through the series sources.
let tv = -(ac1.v(outp) - ac1.v(outn))/(ac1.v(xp) - ac1.v(xn))
let di = ac2.vprbp#branch - ac2.vprbn#branch
let ti = di/(2 - di)
let loop = (tv*ti - 1)/(tv + ti + 2)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
meas ac f_cross when loop_db = 0 fall = 1
meas ac phase_cross find loop_deg at = f_cross
meas ac phase_low find loop_deg at = 10

* a figure only from a linear operating point
let vdiff = point[0]
let vcm_error = point[1]
let vout_low = point[2]
let vout_high = point[3]
let vdiff_limit = limit[0]
let vcm_limit = limit[1]
let vout_min = limit[2]
let vout_max = limit[3]
let phase_limit = limit[4]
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
        echo "pm_deg = $&pm_deg"
        echo "crossover_mhz = $&crossover_mhz"
      end
    end
  end
end
.endc

.end
