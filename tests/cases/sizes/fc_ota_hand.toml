# Hand sizes of fc_ota, in the format that albsizer size writes
# MOS groups: w is one device over all its fingers (um), l (um), nf fingers, m devices in parallel

[pair]              # M1 M2, own n-well on TAIL
device = "pfet_g5v0d10v5"
w = 40.0
l = 1.0
nf = 4
units = 2
dummies = 4

[tail]              # MT
w = 10.0
l = 4.0
nf = 1
m = 8

[sink]              # M5A M6A, fixed part of the folding-node sinks
w = 32.0
l = 8.0
nf = 1
m = 1

[sink_cmfb]         # M5B M6B, controlled part
w = 10.0
l = 8.0
nf = 1
m = 1

[cascode_n]         # M7 M8
w = 20.0
l = 1.0
nf = 2
m = 1

[cascode_p]         # M9 M10
w = 20.0
l = 1.0
nf = 2
m = 1

[source]            # M11 M12
w = 10.0
l = 4.0
nf = 1
m = 4

[bias_ref]          # MB0, diode of the IBIAS reference
w = 10.0
l = 8.0
nf = 1
m = 1

[bias_mirror_n]     # MB1 MB7, NMOS mirrors feeding the PMOS diode and the VCASP diode
w = 10.0
l = 8.0
nf = 1
m = 1

[bias_diode_p]      # MB2, PMOS diode of VBP
w = 10.0
l = 4.0
nf = 1
m = 2

[bias_mirror_p]     # MB5, PMOS mirror feeding the VCASN diode
w = 10.0
l = 4.0
nf = 1
m = 2

[bias_casn]         # MB4, NMOS diode of VCASN
w = 3.0
l = 8.0
nf = 1
m = 1

[bias_casp]         # MB6, PMOS diode of VCASP
w = 4.0
l = 4.0
nf = 1
m = 1

[sense_res]         # RSP RSN, xhigh_po of 0.35 um from each output to VCMS
w = 0.35
l = 3500.0
m = 1
segments = 70       # of 50 um in the layout

[sense_cap]         # CSP CSN, MIM across each sense resistor
w = 15.0
l = 15.0
m = 1

[cmfb_tail]         # MC0
w = 10.0
l = 4.0
nf = 1
m = 4

[cmfb_pair]         # MC1 MC2, own n-well on CTAIL
w = 20.0
l = 1.0
nf = 1
m = 1

[cmfb_load]         # MC3 MC4, diodes; MC4 is CMFB_OUT
w = 10.0
l = 8.0
nf = 1
m = 1

[dac]               # split unit halves, units of them a side for each bit, LSB first
bits = 6
units = [1, 2, 4, 8, 16, 32]
unit_w = 1.0
unit_l = 8.0
bias_units = 32     # PMOS diode of the DAC line, in units
bias_w = 1.0        # NMOS mirror feeding it from VBN
bias_l = 8.0
switch_w = 1.0      # PMOS steering switches and the code's inverters
switch_l = 0.5
