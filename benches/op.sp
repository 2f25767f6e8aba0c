* op: supply current and output common-mode error at both full-scale trim codes, offset at code zero

* Bench conditions of the default target. A corner's params override them, because signoff places
* its own .param lines after the deck's.
.param cload = 2p iref = 10u vcmi = 1.2 vocm = {vdd/2}
.param t6 = 0 t5 = 0 t4 = 0 t3 = 0 t2 = 0 t1 = 0 t0 = 0

* Bounds of a linear operating point. The differential output stays within vdiff_max of zero, as
* the plan asks. vin_max bounds the servo's input at every code: the DAC trims offsets up to its
* full scale and its full-scale codes add their own, so it is twice the full scale at the input at
* the default design's worst corner (16.2 mV at ss_hot) with about 20 % margin. The swing range
* is the plan's headroom, 0.6 V up to VDD - 0.5 V. The limits file that albsizer size writes for
* another target sets vin_max from the full scale of the design sized for it.
.param vdiff_max = 5m vin_max = 40m vcm_max = 0.1 vout_min = 0.6 vout_top = 0.5

vdd VDD 0 {vdd}
vocm VOCM 0 {vocm}
iref VDD IBIAS {iref}
vcmi CMI 0 {vcmi}

* the bounds as node voltages, which the control section can read
vlimdiff LIM_DIFF 0 {vdiff_max}
vlimvin LIM_VIN 0 {vin_max}
vlimvcm LIM_VCM 0 {vcm_max}
vlimlo LIM_LO 0 {vout_min}
vlimhi LIM_HI 0 {vdd - vout_top}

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
cloadp OUTP 0 {cload}
cloadn OUTN 0 {cload}

* Start the outputs at VOCM. Under signoff's HSPICE compatibility mode, gmin stepping took one
* mismatch sample in 100 to a spurious solution with VCMS near 1e15 V, where the sense lines'
* voltage coefficient makes their resistance negative.
.nodeset v(outp)={vocm} v(outn)={vocm}

.control
let idd = vector(3)
let vservo = vector(3)
let vdiff = vector(3)
let vcm_error = vector(3)
let vout = vector(6)
let limit = vector(5)

* code 0000000
op
let idd[0] = -i(vdd)
let vservo[0] = v(inp) - v(inn)
let vdiff[0] = v(outp) - v(outn)
let vcm_error[0] = abs((v(outp) + v(outn))/2 - v(vocm))
let vout[0] = v(outp)
let vout[1] = v(outn)
let limit[0] = v(lim_vin)
let limit[1] = v(lim_vcm)
let limit[2] = v(lim_lo)
let limit[3] = v(lim_hi)
let limit[4] = v(lim_diff)

* codes 0111111 and 1111111
alterparam t5 = 1
alterparam t4 = 1
alterparam t3 = 1
alterparam t2 = 1
alterparam t1 = 1
alterparam t0 = 1
reset
op
let idd[1] = -i(vdd)
let vservo[1] = v(inp) - v(inn)
let vdiff[1] = v(outp) - v(outn)
let vcm_error[1] = abs((v(outp) + v(outn))/2 - v(vocm))
let vout[2] = v(outp)
let vout[3] = v(outn)

alterparam t6 = 1
reset
op
let idd[2] = -i(vdd)
let vservo[2] = v(inp) - v(inn)
let vdiff[2] = v(outp) - v(outn)
let vcm_error[2] = abs((v(outp) + v(outn))/2 - v(vocm))
let vout[4] = v(outp)
let vout[5] = v(outn)

* a figure only from a linear operating point
let vdiff_worst = vecmax(abs(vdiff))
let vservo_worst = vecmax(abs(vservo))
let vcm_worst = vecmax(vcm_error)
let vout_low = vecmin(vout)
let vout_high = vecmax(vout)
let vservo_limit = limit[0]
let vcm_limit = limit[1]
let vout_min = limit[2]
let vout_max = limit[3]
let vdiff_limit = limit[4]
if vdiff_worst > vdiff_limit
  echo "no figure: the differential output lies $&vdiff_worst V from zero, past $&vdiff_limit V"
else
  if vservo_worst > vservo_limit
    echo "no figure: the servo holds $&vservo_worst V across the inputs, past $&vservo_limit V"
  else
    if vcm_worst > vcm_limit
      echo "no figure: the output common mode lies $&vcm_worst V from VOCM, past $&vcm_limit V"
    else
      if vout_low < vout_min | vout_high > vout_max
        echo "no figure: the outputs span $&vout_low V to $&vout_high V, outside $&vout_min V to $&vout_max V"
      else
        let idd_ua = 1e6*vecmax(idd[1,2])
        let vcm_error_mv = 1e3*vecmax(vcm_error[1,2])
        let vos_mv = 1e3*vservo[0]
        echo "idd_ua = $&idd_ua"
        echo "vcm_error_mv = $&vcm_error_mv"
        echo "vos_mv = $&vos_mv"
      end
    end
  end
end
.endc

.end
