* trim: untrimmed offset, the calibration search over the trim code, and the trimmed offset

* Bench conditions of the default target. A corner's params override them, because signoff places
* its own .param lines after the deck's.
.param cload = 2p iref = 10u vcmi = 1.2 vocm = {vdd/2}
.param t6 = 0 t5 = 0 t4 = 0 t3 = 0 t2 = 0 t1 = 0 t0 = 0

* Bounds of a linear operating point, as in op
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

* Outputs start at VOCM, as in op
.nodeset v(outp)={vocm} v(outn)={vocm}

* The search keeps its state in vectors made before the first analysis, which outlast every op.
* It runs the code through alterparam and reset, and a sample keeps its mismatch across both
* under signoff. The deck sets no seed of its own, which would override signoff's.
.control
let limit = vector(5)
let offset = vector(4)
let bits = 0*vector(7)
let linear = vector(2)
let point = vector(5)
let found = 0*vector(3)
let neighbour = 0*vector(2)
let reached = 0*vector(2)

* offset at code 0000000
op
let limit[0] = v(lim_vin)
let limit[1] = v(lim_vcm)
let limit[2] = v(lim_lo)
let limit[3] = v(lim_hi)
let limit[4] = v(lim_diff)
let offset[0] = v(inp) - v(inn)
let point[0] = abs(v(outp) - v(outn))
let point[1] = abs(v(inp) - v(inn))
let point[2] = abs((v(outp) + v(outn))/2 - v(vocm))
let point[3] = min(v(outp), v(outn))
let point[4] = max(v(outp), v(outn))
let linear[0] = (point[0] le limit[4]) & (point[1] le limit[0]) & (point[2] le limit[1]) & (point[3] ge limit[2]) & (point[4] le limit[3])

* sign: TRIM6 high moves the offset up by the magnitude
if offset[0] < 0
  let bits[6] = 1
  alterparam t6 = 1
end

* magnitude from TRIM5 down, each bit kept while the offset keeps its sign
foreach bit 5 4 3 2 1 0
  alterparam t$bit = 1
  reset
  op
  let offset[1] = v(inp) - v(inn)
  if offset[1]*offset[0] > 0
    let bits[$bit] = 1
  else
    alterparam t$bit = 0
  end
end

* the found code
reset
op
let offset[2] = v(inp) - v(inn)
let point[0] = abs(v(outp) - v(outn))
let point[1] = abs(v(inp) - v(inn))
let point[2] = abs((v(outp) + v(outn))/2 - v(vocm))
let point[3] = min(v(outp), v(outn))
let point[4] = max(v(outp), v(outn))
let linear[1] = (point[0] le limit[4]) & (point[1] le limit[0]) & (point[2] le limit[1]) & (point[3] ge limit[2]) & (point[4] le limit[3])

let found[0] = 32*bits[5] + 16*bits[4] + 8*bits[3] + 4*bits[2] + 2*bits[1] + bits[0]
let found[1] = 64*bits[6] + found[0]

* one LSB either side of the found code, counted as signed steps that move the offset up
let found[2] = (2*bits[6] - 1)*found[0]
foreach side 0 1
  let step = found[2] + 2*$side - 1
  if abs(step) <= 63
    let reached[$side] = 1
    let upward = step gt 0
    alterparam t6 = $&upward
    let size = abs(step)
    foreach bit 0 1 2 3 4 5
      let value = floor(size/2^$bit) - 2*floor(size/2^($bit + 1))
      alterparam t$bit = $&value
    end
    reset
    op
    let neighbour[$side] = v(inp) - v(inn)
  end
end

let trim_code = found[1]
let vos_untrimmed_mv = 1e3*offset[0]
let vos_found_mv = 1e3*offset[2]
let vos_trimmed_mv = abs(vos_found_mv)
let vos_below_mv = 1e3*neighbour[0]
let vos_above_mv = 1e3*neighbour[1]
if linear[0] = 0 | linear[1] = 0
  echo "no figure: the operating point at code 0000000 or at code $&trim_code is outside the bounds of op"
else
  echo "vos_untrimmed_mv = $&vos_untrimmed_mv"
  echo "trim_code = $&trim_code"
  echo "vos_found_mv = $&vos_found_mv"
  echo "vos_trimmed_mv = $&vos_trimmed_mv"
  if reached[0] = 1
    echo "vos_below_mv = $&vos_below_mv"
  end
  if reached[1] = 1
    echo "vos_above_mv = $&vos_above_mv"
  end
end
.endc

.end
