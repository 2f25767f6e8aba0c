* fc_ota_pair alone, without the core

.subckt fc_ota_pair INP INN FOLDN FOLDP TAIL VSS
xm1 FOLDN INP TAIL TAIL sky130_fd_pr__pfet_g5v0d10v5 w=40 l=1 nf=4 mult=2 m=2
xm2 FOLDP INN TAIL TAIL sky130_fd_pr__pfet_g5v0d10v5 w=40 l=1 nf=4 mult=2 m=2
xmd TAIL TAIL TAIL TAIL sky130_fd_pr__pfet_g5v0d10v5 w=40 l=1 nf=4 mult=4 m=4
.ends fc_ota_pair
