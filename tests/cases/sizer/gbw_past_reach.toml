# GBW just past what the tables give within the supply_current row and its guard band at tt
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

[[spec]]
name = "gbw"
figure = "ac.gbw_mhz"
min = 36
unit = "MHz"

[[spec]]
name = "input_noise"
figure = "noise.vn_nv"
max = 30
unit = "nV/rtHz"

[[spec]]
name = "supply_current"
figure = "op.idd_ua"
max = 400
unit = "uA"
