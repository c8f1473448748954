.subckt cml_div23 vdd vss ib_cml clkp clkn p mi op on mop mon

* LATCH 1
XD1A q1n on sd1 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15
XD1B q1p op sd1 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15
XN1A q1n q1p sn1 vss sky130_fd_pr__nfet_01v8 w=12 l=0.15
XN1B q1p q1n sn1 vss sky130_fd_pr__nfet_01v8 w=12 l=0.15
XC1 sd1 ckn vss vss sky130_fd_pr__nfet_01v8 w=3.1 l=0.15
XL1 sn1 ckp vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15
XR1A vdd q1p vss sky130_fd_pr__res_high_po w=1.41 l=2.5
XR1B vdd q1n vss sky130_fd_pr__res_high_po w=1.41 l=2.5
XC1A q1p vss sky130_fd_pr__cap_mim_m3_1 w=7.5 l=7.5
XC1B q1n vss sky130_fd_pr__cap_mim_m3_1 w=7.5 l=7.5

* LATCH 2
XD2A on q1p sd2 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15
XD2B op q1n sd2 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15
XN2A on op sn2 vss sky130_fd_pr__nfet_01v8 w=12 l=0.15
XN2B op on sn2 vss sky130_fd_pr__nfet_01v8 w=12 l=0.15
XC2 sd2 ckp vss vss sky130_fd_pr__nfet_01v8 w=3.1 l=0.15
XL2 sn2 ckn vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15
XR2A vdd op vss sky130_fd_pr__res_high_po w=1.41 l=2.5
XR2B vdd on vss sky130_fd_pr__res_high_po w=1.41 l=2.5
XC2A op vss sky130_fd_pr__cap_mim_m3_1 w=7.5 l=7.5
XC2B on vss sky130_fd_pr__cap_mim_m3_1
+ w=7.5 l=7.5

* CLOCK BIAS
XBP vbias ckp vss sky130_fd_pr__res_high_po w=0.35 l=40
XBN vbias ckn vss sky130_fd_pr__res_high_po w=0.35 l=40
Cwq1p q1p vss 3f
.ends cml_div23
