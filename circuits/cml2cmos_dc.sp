.subckt cml2cmos_dc vdd vss inp inn out

* BIAS
xbiasr vdd nb vss sky130_fd_pr__res_xhigh_po w=0.35 l=4 ; 28 uA unit at tt
xbiasn nb nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; unit mirror, long for matching

* INPUT PAIR
* The pair takes the CML levels directly, so no duty of the input can move the threshold.
xtail1 t1 nb vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; three units
xina a inp t1 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; low threshold leaves the tail its headroom under a common mode near vdd - 0.2 V
xinb b inn t1 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; matches inp side
xloada vdd a vss sky130_fd_pr__res_xhigh_po w=0.35 l=0.7 ; about 6 kohm, 0.45 V swing at tt with a short time constant
xloadb vdd b vss sky130_fd_pr__res_xhigh_po w=0.35 l=0.7 ; matches inp side

* SECOND PAIR
xtail2 t2 nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; four units, a and b sit high enough for a standard pair
xpaira d b t2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; b rises with inp and pulls on the diode
xpairb m a t2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; a falls with inp, so the mirror raises m
xmirrord d d vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; low threshold keeps d above the pair's saturation
xmirrorm m d vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; matches the diode
xbleedd d nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; keeps the diode on, so the mirror never starts from cut-off
xbleedm m nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; matches the diode's bleed, so the threshold stays near zero

* OUTPUT DRIVER
xn1 z m vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; m swings from about 0.5 V to vdd, so n is the weaker side
xp1 z m vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; trip raised to the middle of m
xn2 out z vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; div carries the ratio flops' clocks and the detector input, about 15 fF
xp2 out z vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; twice n

* WIRE LOADS
cwa a vss 1f
cwb b vss 1f
cwd d vss 1f
cwm m vss 1.5f
cwz z vss 1f
cwo out vss 2f
.ends cml2cmos_dc
