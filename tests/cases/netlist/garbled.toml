limits = "signoff/fc_ota.limits.toml"
guard_band = 0.10
[bench
cload_pf = 2.0
