* startup: settling of the outputs to VOCM after power-up, with each output starting at either rail

* Bench conditions of the default target. A corner's params override them, because signoff places
* its own .param lines after the deck's.
.param cload = 2p iref = 10u vcmi = 1.2 vocm = {vdd/2}

* Feedback factor of 1/2: cfb with rfb across it from each output to the opposite input, and the
* same from each input to VCMI. The pair's gate capacitance unbalances this divider, and the
* differential error that it leaves after a mixed start decays with the network's own time
* constant, so we use 2 MOhm (about 2 us) rather than 10 MOhm (about 10 us). The load of 0.45 V
* over 4 MOhm shifts the output common mode by about 2 mV.
.param cfb = 1p rfb = 2meg

* Settled means the output common mode within band of VOCM and the differential output within band
* of zero, from the settle time to the end of the run. The band leaves room for the static
* common-mode error, which reaches about 17 mV in op at fs_cold and 13 mV here. tbound is the
* latest settle time that still gives a figure, about twice what the slowest corner needs. The run
* lasts twice tbound, so that a start which drifts out of the band again after tbound is caught.
.param band = 25m tbound = 40u
.csparam band = {band}
.csparam tbound = {tbound}

vocm VOCM 0 {vocm}
vcmi CMI 0 {vcmi}

* code 0000000
vt6 TRIM6 0 0
vt5 TRIM5 0 0
vt4 TRIM4 0 0
vt3 TRIM3 0 0
vt2 TRIM2 0 0
vt1 TRIM1 0 0
vt0 TRIM0 0 0

* start 1: OUTP low, OUTN low
vdd1 VDD1 0 {vdd}
iref1 VDD1 IBIAS1 {iref}
xdut1 VDD1 0 INP1 INN1 OUTP1 OUTN1 VOCM IBIAS1 TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 fc_ota
cloadp1 OUTP1 0 {cload}
cloadn1 OUTN1 0 {cload}
cfbp1 OUTP1 INN1 {cfb}
cfbn1 OUTN1 INP1 {cfb}
rfbp1 OUTP1 INN1 {rfb}
rfbn1 OUTN1 INP1 {rfb}
cinp1 INP1 CMI {cfb}
cinn1 INN1 CMI {cfb}
rinp1 INP1 CMI {rfb}
rinn1 INN1 CMI {rfb}

* start 2: OUTP high, OUTN high
vdd2 VDD2 0 {vdd}
iref2 VDD2 IBIAS2 {iref}
xdut2 VDD2 0 INP2 INN2 OUTP2 OUTN2 VOCM IBIAS2 TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 fc_ota
cloadp2 OUTP2 0 {cload}
cloadn2 OUTN2 0 {cload}
cfbp2 OUTP2 INN2 {cfb}
cfbn2 OUTN2 INP2 {cfb}
rfbp2 OUTP2 INN2 {rfb}
rfbn2 OUTN2 INP2 {rfb}
cinp2 INP2 CMI {cfb}
cinn2 INN2 CMI {cfb}
rinp2 INP2 CMI {rfb}
rinn2 INN2 CMI {rfb}

* start 3: OUTP high, OUTN low
vdd3 VDD3 0 {vdd}
iref3 VDD3 IBIAS3 {iref}
xdut3 VDD3 0 INP3 INN3 OUTP3 OUTN3 VOCM IBIAS3 TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 fc_ota
cloadp3 OUTP3 0 {cload}
cloadn3 OUTN3 0 {cload}
cfbp3 OUTP3 INN3 {cfb}
cfbn3 OUTN3 INP3 {cfb}
rfbp3 OUTP3 INN3 {rfb}
rfbn3 OUTN3 INP3 {rfb}
cinp3 INP3 CMI {cfb}
cinn3 INN3 CMI {cfb}
rinp3 INP3 CMI {rfb}
rinn3 INN3 CMI {rfb}

* start 4: OUTP low, OUTN high
vdd4 VDD4 0 {vdd}
iref4 VDD4 IBIAS4 {iref}
xdut4 VDD4 0 INP4 INN4 OUTP4 OUTN4 VOCM IBIAS4 TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 fc_ota
cloadp4 OUTP4 0 {cload}
cloadn4 OUTN4 0 {cload}
cfbp4 OUTP4 INN4 {cfb}
cfbn4 OUTN4 INP4 {cfb}
rfbp4 OUTP4 INN4 {rfb}
rfbn4 OUTN4 INP4 {rfb}
cinp4 INP4 CMI {cfb}
cinn4 INN4 CMI {cfb}
rinp4 INP4 CMI {rfb}
rinn4 INN4 CMI {rfb}

* The supplies are on from t = 0, and every node without an .ic starts at 0 V, the bias included.
* The inputs and the sense node VCMS start where the resistors hold them for outputs at the rails.
* Left at 0 V, they would put up to VDD across the feedback and sense capacitors, a charge that
* outputs driven to a rail never leave and that only the resistors bleed off.
.ic v(outp1)=0 v(outn1)=0 v(inp1)={vcmi/2} v(inn1)={vcmi/2} v(xdut1.xcore.vcms)=0
.ic v(outp2)={vdd} v(outn2)={vdd} v(inp2)={(vdd + vcmi)/2} v(inn2)={(vdd + vcmi)/2} v(xdut2.xcore.vcms)={vdd}
.ic v(outp3)={vdd} v(outn3)=0 v(inp3)={vcmi/2} v(inn3)={(vdd + vcmi)/2} v(xdut3.xcore.vcms)={vdd/2}
.ic v(outp4)=0 v(outn4)={vdd} v(inp4)={(vdd + vcmi)/2} v(inn4)={vcmi/2} v(xdut4.xcore.vcms)={vdd/2}

* Steps of at most 100 ns, and trtol at 1 in place of ngspice's 7, which the fast first microsecond
* of each start needs. Against steps of at most 20 ns at trtol 7, the settle times moved by at most
* 3 ns at the five corners on the extracted netlist, and by under 0.08 % on an exponential of 1 us.
.option trtol=1

.control
let settle = vector(4)
let runtime = 2*tbound
tran 10n $&runtime 0 100n uic
let tend = vecmax(time)

* last time outside the band, then the crossing into it by linear interpolation
foreach start 1 2 3 4
  let index = $start - 1
  let cm = abs((v(outp$start) + v(outn$start))/2 - v(vocm))/band
  let dm = abs(v(outp$start) - v(outn$start))/band
  let error = (cm + dm + abs(cm - dm))/2
  let outside = error gt 1
  let last = vecmax(time*outside)
  if vecmax(outside) = 0
    let settle[index] = -1
  else
    if last >= tend
      let settle[index] = tend
    else
      let next = vecmin(time + (time le last))
      let error_last = vecmax(error*(time eq last))
      let error_next = vecmax(error*(time eq next))
      let settle[index] = last + (next - last)*(error_last - 1)/(error_last - error_next)
    end
  end
end

let latest = vecmax(settle)
let settle_us = 1e6*latest
let settle_low_low_us = 1e6*settle[0]
let settle_high_high_us = 1e6*settle[1]
let settle_high_low_us = 1e6*settle[2]
let settle_low_high_us = 1e6*settle[3]
let bound_us = 1e6*tbound

* a start that was never outside the band did not begin at the rails
if vecmin(settle) < 0
  echo "no figure: a start never left the band, so its outputs did not begin at the rails"
else
  if latest > tbound
    echo "no figure: not every start settles by $&bound_us us, the starts low/low, high/high, high/low and low/high of OUTP/OUTN settle at $&settle_low_low_us, $&settle_high_high_us, $&settle_high_low_us and $&settle_low_high_us us, where the end of the run means never"
  else
    echo "settle_us = $&settle_us"
    echo "settle_low_low_us = $&settle_low_low_us"
    echo "settle_high_high_us = $&settle_high_high_us"
    echo "settle_high_low_us = $&settle_high_low_us"
    echo "settle_low_high_us = $&settle_low_high_us"
  end
end
.endc

.end
