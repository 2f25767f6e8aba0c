# A target with its own rows for a kit that the tables do not come from
kind = "analog"
kit = "nokit"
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

[[spec]]
name = "gbw"
figure = "ac.gbw_mhz"
min = 8
unit = "MHz"

[[spec]]
name = "input_noise"
figure = "noise.vn_nv"
max = 30
unit = "nV/rtHz"

[[spec]]
name = "supply_current"
figure = "op.idd_ua"
max = 300
unit = "uA"
