* ac: open-loop differential gain and unity-gain frequency

* Bench conditions of the default target. A corner's params override them, because signoff places
* its own .param lines after the deck's.
.param cload = 2p iref = 10u vcmi = 1.2 vocm = {vdd/2}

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
vin VIN 0 dc 0 ac 1

* the bounds as node voltages, which the control section can read
vlimdiff LIM_DIFF 0 {vdiff_max}
vlimvin LIM_VIN 0 {vin_max}
vlimvcm LIM_VCM 0 {vcm_max}
vlimlo LIM_LO 0 {vout_min}
vlimhi LIM_HI 0 {vdd - vout_top}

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
cloadp OUTP 0 {cload}
cloadn OUTN 0 {cload}

* Start the outputs at VOCM. Under signoff's HSPICE compatibility mode, gmin stepping took one
* mismatch sample in 100 to a spurious solution with VCMS near 1e15 V, where the sense lines'
* voltage coefficient makes their resistance negative.
.nodeset v(outp)={vocm} v(outn)={vocm}

.control
let vservo = vector(1)
let vdiff = vector(1)
let vcm_error = vector(1)
let vout = vector(2)
let limit = vector(5)

op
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

ac dec 50 1 1g
let gain = db(v(outp) - v(outn))
meas ac gain_10hz find gain at = 10
meas ac f_unity when gain = 0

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
        let gain_db = gain_10hz
        let gbw_mhz = f_unity/1e6
        echo "gain_db = $&gain_db"
        echo "gbw_mhz = $&gbw_mhz"
      end
    end
  end
end
.endc

.end
