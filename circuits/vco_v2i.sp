.subckt vco_v2i vdd vss en vctrl ib_vco iosc preset

* ENABLE
XPEN enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XNEN enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* CENTRE REFERENCES
* Both centres are fixed shares of vdd, the same ratio as the filter's preset divider, so they track it over supply.
XRTOP vdd vref2 vss sky130_fd_pr__res_high_po w=0.69 l=158.3 $ vref2 at 1.05 V
XRMID vref2 vref vss sky130_fd_pr__res_high_po w=0.69 l=42.3
XRBOT vref vfoot vss sky130_fd_pr__res_high_po w=0.69 l=179.3 $ vref at 0.85 V
XNFOOT vfoot en vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ off with en, 0.1 mV drop at 9 uA
XCREF vref vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15 $ 0.46 pF, filters supply noise off the pairs
XCREF2 vref2 vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15

* BIAS INPUT AND FILTER
* The fixed share and every tail mirror the filtered gate vbf, so the bias noise reaches the ring
* only below the pole. RF works into about 40 pF of mirror gates, a pole near 7 kHz, with no added
* capacitor. Preset shorts RF, so vbf has settled before the band search counts and sits at its
* value when preset falls.
XNB ib_vco ib_vco vss vss sky130_fd_pr__nfet_01v8 w=200 l=2 ad=58 as=58 pd=400.6 ps=400.6 $ unit, 100 uA so that it charges the mirror gates within 0.3 us
XNBOFF ib_vco enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XRF ib_vco vbf vss sky130_fd_pr__res_high_po w=0.69 l=1140 $ 600 kOhm, its own noise at vbf falls with R*C
XSF ib_vco preset vbf vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ filter short while preset is asserted
XNFOFF vbf enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* DEGENERATED PAIR
* The tuning path runs at 80 uA a side into a 3.6 times mirror, in place of 20 uA into 14.5 times,
* which keeps its own noise under the fixed share's. It*Rv lies beyond the window, so the pair does not compress there.
XNT1 s1 vbf vss vss sky130_fd_pr__nfet_01v8 w=160 l=2 ad=46.4 as=46.4 pd=320.6 ps=320.6 $ It = 80 uA
XNT2 s2 vbf vss vss sky130_fd_pr__nfet_01v8 w=160 l=2 ad=46.4 as=46.4 pd=320.6 ps=320.6
XNI1 d1 vctrl s1 vss sky130_fd_pr__nfet_01v8_lvt w=80 l=0.15 ad=23.2 as=23.2 pd=160.6 ps=160.6 $ short for a low Vgs at 0.5 V, 0.1 pF on vctrl
XNI2 vdd vref s2 vss sky130_fd_pr__nfet_01v8_lvt w=80 l=0.15 ad=23.2 as=23.2 pd=160.6 ps=160.6
XRV s1 s2 vss sky130_fd_pr__res_high_po w=1.41 l=19 $ Rv, 4.5 kOhm, same poly and width as the filter's R1

* SHAPING PAIR
* A second pair centred on vref2 adds slope above about 0.85 V. The ring's frequency goes about as
* I^0.62, so without it KVCO/f falls across the window. Its span It2*Rv2 is a resistor ratio and holds over corners.
XNT3 s3 vbf vss vss sky130_fd_pr__nfet_01v8 w=42 l=2 ad=12.18 as=12.18 pd=84.58 ps=84.58 $ It2 = 21 uA
XNT4 s4 vbf vss vss sky130_fd_pr__nfet_01v8 w=42 l=2 ad=12.18 as=12.18 pd=84.58 ps=84.58
XNI3 d1 vctrl s3 vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
XNI4 vdd vref2 s4 vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
XRV2 s3 s4 vss sky130_fd_pr__res_high_po w=1.41 l=24 $ Rv2, 5.7 kOhm

* FOLD
XPD d1 d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=160 l=2 ad=46.4 as=46.4 pd=320.6 ps=320.6 $ long for flicker
XPO g1 d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=160 l=2 ad=46.4 as=46.4 pd=320.6 ps=320.6
XND g1 g1 vss vss sky130_fd_pr__nfet_01v8 w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ unit of the tuning mirror
XNDOFF g1 enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* OUTPUT
* The fixed share is regular and 2 um long for a high output resistance, because the ring moves
* iosc by up to 175 mV over the supply range and no cascode fits under the ring at ss (iosc near
* 0.3 V at 2 mA and 1.71 V).
XNOT iosc g1 vss vss sky130_fd_pr__nfet_01v8 w=116 l=2 ad=16.8 as=16.8 pd=122 ps=122 $ 3.6 units of ND, folded
XNOF1 iosc vbf vss vss sky130_fd_pr__nfet_01v8 w=690 l=2 ad=100 as=100 pd=715 ps=715 $ 13.8 units of NB in four parts, fixed share and floor
XNOF2 iosc vbf vss vss sky130_fd_pr__nfet_01v8 w=690 l=2 ad=100 as=100 pd=715 ps=715
XNOF3 iosc vbf vss vss sky130_fd_pr__nfet_01v8 w=690 l=2 ad=100 as=100 pd=715 ps=715
XNOF4 iosc vbf vss vss sky130_fd_pr__nfet_01v8 w=690 l=2 ad=100 as=100 pd=715 ps=715

* WIRE LOADS
Cwd1 d1 vss 10f
Cwg1 g1 vss 20f
Cwib ib_vco vss 30f
Cws1 s1 vss 5f
Cws2 s2 vss 5f
Cws3 s3 vss 5f
Cws4 s4 vss 5f
.ends vco_v2i
