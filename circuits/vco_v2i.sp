.subckt vco_v2i vdd vss en vctrl ib_vco iosc

* ENABLE
XPEN enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XNEN enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* CENTRE REFERENCE
* The centre is a fixed share of vdd, the same ratio as the filter's preset divider, so the two track over supply.
XRTOP vdd vref vss sky130_fd_pr__res_high_po w=0.69 l=200.6 $ upper leg of 0.85 V
XRBOT vref vfoot vss sky130_fd_pr__res_high_po w=0.69 l=179.3 $ lower leg of 0.85 V
XNFOOT vfoot en vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ off with en, 0.1 mV drop at 9 uA
XCREF vref vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15 $ 0.46 pF, filters supply noise off the pair

* BIAS INPUT
XNB ib_vco ib_vco vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ unit, 20 uA
XNBOFF ib_vco enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* DEGENERATED PAIR
* Below about 0.65 V the input side leaves its tail under 0.15 V, so the slope near the bottom of the window is up to twice the centre slope.
XNT1 s1 ib_vco vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ It = 20 uA, clamp and floor at It*Rv, about 0.5 V either side of the centre
XNT2 s2 ib_vco vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XNI1 d1 vctrl s1 vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ wide for headroom, 2/gm adds about 15 % to Rv
XNI2 vdd vref s2 vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
XRV s1 s2 vss sky130_fd_pr__res_high_po w=1.41 l=93 $ Rv, same poly and width as the filter's R1

* FOLD
XPD d1 d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ low Vsg keeps the input pair out of triode at 1.2 V
XPO g1 d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XND g1 g1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit of the tuning mirror
XNDOFF g1 enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* OUTPUT
XNOT iosc g1 vss vss sky130_fd_pr__nfet_01v8 w=58 l=1 ad=8.41 as=8.41 pd=61 ps=61 $ 14.5 units of ND, folded
XNOF iosc ib_vco vss vss sky130_fd_pr__nfet_01v8_lvt w=690 l=1 ad=100 as=100 pd=715 ps=715 $ 69 units of NB, folded, fixed share and floor

* WIRE LOADS
Cwd1 d1 vss 10f
Cwg1 g1 vss 20f
Cwib ib_vco vss 30f
Cws1 s1 vss 5f
Cws2 s2 vss 5f
.ends vco_v2i
