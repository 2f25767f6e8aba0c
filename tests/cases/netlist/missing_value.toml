limits = "signoff/fc_ota.limits.toml"
guard_band = 0.10

[bench]
cload_pf = 2.0
vocm = "vdd/2"
iref_ua = 10.0

[sensor]
cs_ff = 100.0
cp_ff = 50.0
