* Matching constants of the kit's form, with a current-factor term added
.param
+ sw_mm_vth0_sky130_fd_pr__nfet_g5v0d10v5 = 8.200e-03 ;  5V Nmos VT
+ sw_mm_u0_sky130_fd_pr__nfet_g5v0d10v5 = 1.000e-02 ;  5V Nmos mobility
+ sw_mm_tox_hv = 6.728e-11
