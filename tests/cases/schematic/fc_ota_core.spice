* fc_ota_core in the reference topology and hand sizes, for the schematic tests

.subckt fc_ota_pair INP INN FOLDN FOLDP TAIL VSS
xm1 FOLDN INP TAIL TAIL sky130_fd_pr__pfet_g5v0d10v5 w=40 l=1 nf=4 mult=2 m=2
xm2 FOLDP INN TAIL TAIL sky130_fd_pr__pfet_g5v0d10v5 w=40 l=1 nf=4 mult=2 m=2
xmd TAIL TAIL TAIL TAIL sky130_fd_pr__pfet_g5v0d10v5 w=40 l=1 nf=4 mult=4 m=4
.ends fc_ota_pair

.subckt fc_ota_sense OUTP OUTN VCMS VSS
xrsp OUTP VCMS VSS sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=3500 mult=1 m=1
xrsn OUTN VCMS VSS sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=3500 mult=1 m=1
xcsp VCMS OUTP sky130_fd_pr__cap_mim_m3_1 w=15 l=15 mf=1 m=1
xcsn VCMS OUTN sky130_fd_pr__cap_mim_m3_1 w=15 l=15 mf=1 m=1
.ends fc_ota_sense

.subckt fc_ota_dac VDD VSS VBN FOLDN FOLDP TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0
xmbn VBD VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=8 nf=1 mult=1 m=1
xmbp VBD VBD VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=8 nf=1 mult=32 m=32
xma0 FOLDN VBD VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=8 nf=1 mult=1 m=1
xmb0 FOLDP VBD VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=8 nf=1 mult=1 m=1
xma1 FOLDN VBD VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=8 nf=1 mult=2 m=2
xmb1 FOLDP VBD VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=8 nf=1 mult=2 m=2
xma2 FOLDN VBD VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=8 nf=1 mult=4 m=4
xmb2 FOLDP VBD VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=8 nf=1 mult=4 m=4
xma3 FOLDN VBD VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=8 nf=1 mult=8 m=8
xmb3 FOLDP VBD VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=8 nf=1 mult=8 m=8
xma4 FOLDN VBD VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=8 nf=1 mult=16 m=16
xmb4 FOLDP VBD VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=8 nf=1 mult=16 m=16
xma5 FOLDN VBD VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=8 nf=1 mult=32 m=32
xmb5 FOLDP VBD VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=8 nf=1 mult=32 m=32
.ends fc_ota_dac

.subckt fc_ota_core VDD VSS INP INN OUTP OUTN VOCM IBIAS TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 CMFB_OUT CMFB_IN
xpair INP INN FOLDN FOLDP TAIL VSS fc_ota_pair
xmt TAIL VBP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=10 l=4 nf=1 mult=8 m=8
xm5a FOLDN IBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=32 l=8 nf=1 mult=1 m=1
xm6a FOLDP IBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=32 l=8 nf=1 mult=1 m=1
xm5b FOLDN CMFB_IN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=8 nf=1 mult=1 m=1
xm6b FOLDP CMFB_IN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=8 nf=1 mult=1 m=1
xm7 OUTN VCASN FOLDN VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=1 nf=2 mult=1 m=1
xm8 OUTP VCASN FOLDP VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=1 nf=2 mult=1 m=1
xm9 OUTN VCASP SRCN VDD sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1 nf=2 mult=1 m=1
xm10 OUTP VCASP SRCP VDD sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1 nf=2 mult=1 m=1
xm11 SRCN VBP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=10 l=4 nf=1 mult=4 m=4
xm12 SRCP VBP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=10 l=4 nf=1 mult=4 m=4
xmb0 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=8 nf=1 mult=1 m=1
xmb1 VBP IBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=8 nf=1 mult=1 m=1
xmb2 VBP VBP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=10 l=4 nf=1 mult=2 m=2
xmb5 VCASN VBP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=10 l=4 nf=1 mult=2 m=2
xmb4 VCASN VCASN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=8 nf=1 mult=1 m=1
xmb7 VCASP IBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=8 nf=1 mult=1 m=1
xmb6 VCASP VCASP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 nf=1 mult=1 m=1
xsense OUTP OUTN VCMS VSS fc_ota_sense
xmc0 CTAIL VBP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=10 l=4 nf=1 mult=4 m=4
xmc1 CDUMP VCMS CTAIL CTAIL sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1 nf=1 mult=1 m=1
xmc2 CMFB_OUT VOCM CTAIL CTAIL sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1 nf=1 mult=1 m=1
xmc3 CDUMP CDUMP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=8 nf=1 mult=1 m=1
xmc4 CMFB_OUT CMFB_OUT VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=8 nf=1 mult=1 m=1
xdac VDD VSS IBIAS FOLDN FOLDP TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 fc_ota_dac
.ends fc_ota_core
