# An LSB under what six magnitude bits give for the offset sigma, which no current changes
guard_band = 0.10

[bench]
cload_pf = 2.0
vcmi_v = 1.2
vocm = "vdd/2"
iref_ua = 10.0

[sensor]
cs_ff = 100.0
cp_ff = 50.0

[[corner]]
name = "tt"
process = "tt"
vdd = 3.3
temp = 27

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 3.0
temp = 125
res = "high"
cap = "high"

[[corner]]
name = "ff_cold"
process = "ff"
vdd = 3.6
temp = -40
res = "low"
cap = "low"

[[corner]]
name = "sf_hot"
process = "sf"
vdd = 3.0
temp = 125

[[corner]]
name = "fs_cold"
process = "fs"
vdd = 3.6
temp = -40


[[spec]]
name = "dc_gain"
figure = "ac.gain_db"
min = 60
unit = "dB"

[[spec]]
name = "gbw"
figure = "ac.gbw_mhz"
min = 1
unit = "MHz"

[[spec]]
name = "input_noise"
figure = "noise.vn_nv"
max = 80
unit = "nV/rtHz"

[[spec]]
name = "supply_current"
figure = "op.idd_ua"
max = 90
unit = "uA"

[[spec]]
name = "trimmed_offset"
figure = "trim.vos_trimmed_mv"
max = 0.15
unit = "mV"
samples = 40
