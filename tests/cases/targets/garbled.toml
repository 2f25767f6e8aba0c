# A target cut off in the middle of its bench table
guard_band = 0.10

[bench
cload_pf = 3.0
