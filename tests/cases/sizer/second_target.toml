# A second target with its own corners and rows: heavier loads, a larger reference and a lower input common mode
kind = "analog"
kit = "sky130"
guard_band = 0.10

[bench]
cload_pf = 3.0
vcmi_v = 1.0
vocm = "vdd/2"
iref_ua = 20.0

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
cell = "fc_ota"
about = "differential open-loop DC gain, 3 pF on each output"

[[spec]]
name = "gbw"
figure = "ac.gbw_mhz"
min = 6
unit = "MHz"
cell = "fc_ota"
about = "frequency where the differential open-loop gain crosses 0 dB, 3 pF on each output"

[[spec]]
name = "pm_differential"
figure = "loop_dm.pm_deg"
min = 60
unit = "deg"
cell = "fc_ota"
about = "phase margin of the differential loop from a loop probe, unity capacitive feedback, 3 pF on each output"

[[spec]]
name = "pm_common_mode"
figure = "loop_cm.pm_deg"
min = 60
unit = "deg"
cell = "fc_ota_core"
about = "phase margin of the common-mode feedback loop from a loop probe at the loop-break pins, 3 pF on each output"

[[spec]]
name = "input_noise"
figure = "noise.vn_nv"
max = 30
unit = "nV/rtHz"
cell = "fc_ota"
about = "differential input-referred noise density at 100 kHz"

[[spec]]
name = "supply_current"
figure = "op.idd_ua"
max = 300
unit = "uA"
cell = "fc_ota"
about = "all current from the supply, the 20 uA reference included"

[[spec]]
name = "trimmed_offset"
figure = "trim.vos_trimmed_mv"
max = 0.5
unit = "mV"
samples = 40
cell = "fc_ota"
about = "magnitude of the input-referred offset after the calibration search, every one of 40 fixed-seed mismatch samples"

[[spec]]
name = "output_swing"
figure = "swing.vout_ppd_v"
min = 4.0
unit = "Vppd"
stretch = true
cell = "fc_ota"
about = "differential peak-to-peak output range over which the incremental gain stays within 6 dB of its peak"

[[spec]]
name = "cm_error"
figure = "op.vcm_error_mv"
max = 10
unit = "mV"
stretch = true
cell = "fc_ota"
about = "magnitude of the output common-mode voltage minus VOCM"

[[spec]]
name = "area"
figure = "fc_ota.area_um2"
max = 25000
unit = "um2"
stretch = true
about = "bounding box of the whole layout"
