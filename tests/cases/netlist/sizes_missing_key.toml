pair = {device = "pfet_g5v0d10v5", w = 40.0, l = 1.0, nf = 4, units = 2, dummies = 4}
tail = {w = 10.0, l = 4.0, nf = 1, m = 8}
sink = {w = 32.0, l = 8.0, nf = 1, m = 1}
sink_cmfb = {w = 10.0, l = 8.0, nf = 1, m = 1}
cascode_n = {w = 20.0, l = 1.0, nf = 2, m = 1}
cascode_p = {w = 20.0, l = 1.0, nf = 2, m = 1}
source = {w = 10.0, l = 4.0, nf = 1}
bias_ref = {w = 10.0, l = 8.0, nf = 1, m = 1}
bias_mirror_n = {w = 10.0, l = 8.0, nf = 1, m = 1}
bias_diode_p = {w = 10.0, l = 4.0, nf = 1, m = 2}
bias_mirror_p = {w = 10.0, l = 4.0, nf = 1, m = 2}
bias_casn = {w = 3.0, l = 8.0, nf = 1, m = 1}
bias_casp = {w = 4.0, l = 4.0, nf = 1, m = 1}
sense_res = {w = 0.35, l = 3500.0, m = 1, segments = 70}
sense_cap = {w = 15.0, l = 15.0, m = 1}
cmfb_tail = {w = 10.0, l = 4.0, nf = 1, m = 4}
cmfb_pair = {w = 20.0, l = 1.0, nf = 1, m = 1}
cmfb_load = {w = 10.0, l = 8.0, nf = 1, m = 1}
dac = {bits = 6, units = [1, 2, 4, 8, 16, 32], unit_w = 1.0, unit_l = 8.0, bias_units = 32, bias_w = 1.0, bias_l = 8.0, switch_w = 1.0, switch_l = 0.5}
