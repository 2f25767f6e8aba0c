.subckt  sky130_fd_pr__nfet_g5v0d10v5  d g s b  mult=1
+
.param  l = 1 w = 1 nf = 1 ad = 0 as = 0 pd = 0 ps = 0
Msky130_fd_pr__nfet_g5v0d10v5  d g s b nhv_model l = {l} w = {w} ad = {ad} as = {as} pd = {pd} ps = {ps} nf = {nf}
+ delvto = {sw_mm_vth0_sky130_fd_pr__nfet_g5v0d10v5*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(w*mult)}
.ends sky130_fd_pr__nfet_g5v0d10v5
