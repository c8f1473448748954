.subckt bias_beta vdd vss en ib_vco ib_cp ib_cml

* ENABLE
XPEN enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XNEN enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* CORE
XN1 vn vn vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ long for matching with N2
XN2 xn2 vn rs vss sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ K = 4
XNC2 vp vnc xn2 vss sky130_fd_pr__nfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ holds the N2 drain near vn
XRS rs vss vss sky130_fd_pr__res_high_po w=1.41 l=40 $ 9.5 kOhm sets 10 uA, same poly as the loop filter
XP1 xp1 vp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ lvt so the stack fits 1.71 V
XPC1 vn vpc xp1 vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ holds the P1 drain near vp
XP2 vp vp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* CASCODE BIAS
* Each gate sits one device above a replica of the core diode, so that N2 and P1 see the
* drain voltages of N1 and P2 at every supply.
XPNC vnc vp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XNCB vnc vnc vnb vss sky130_fd_pr__nfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XNBB vnb vnb vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNPC vpc vn vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPCB vpc vpc vpb vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPBB vpb vpb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* START-UP
* The P1 cascode bias comes from the core itself, so its gate is kicked down with vp.
XPSU su enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ about 1 uA pull-up, overpowered by NSU once vn is up
XNSU su vn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNKICK vp su vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ pulls vp down until the core conducts
XNKICKC vpc su vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* POWER DOWN
XPOFF vp en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNOFF vn enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNSOFF su enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPCOFF vct en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* CTAT CURRENT
* The amplifier holds the pnp's Vbe across RC. Its output swing must reach up to vdd - Vsg of PR
* at 125 C, so the input pair is NMOS.
XPQ ve vp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 10 uA PTAT bias of the pnp
XQ vss vss ve sky130_fd_pr__pnp_05v5_W3p40L3p40 $ large emitter keeps Vbe low for headroom at -40 C
XNT ot vn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 5 uA tail
XNI1 od1 vs ot vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XNI2 vct ve ot vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPL1 od1 od1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPL2 vct od1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPR xr vct vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 10 uA CTAT reference
XPRC vs vpc xr vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XRC vs vss vss sky130_fd_pr__res_high_po w=0.69 l=140 $ 74 kOhm, Vbe/RC = 10 uA at 27 C
XCC vct vs sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ 0.8 pF Miller capacitor across PR

* OUTPUT MIRRORS
* The CML units are 4 % wider than the core devices. The cascoded core runs about 4 % below the
* first one, whose P1 and N2 drains sat higher, and the CML tails must keep their first-loop current.
* Each mixed unit is 81 % PTAT and 19 % CTAT, 10 uA at tt and 27 C, and its cascode holds the
* sources at the drain voltage of P2.
XPCML1 ib_cml vp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8.32 l=2 ad=2.413 as=2.413 pd=17.22 ps=17.22 $ 20 uA PTAT as two units
XPCML2 ib_cml vp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8.32 l=2 ad=2.413 as=2.413 pd=17.22 ps=17.22
XPVP xv vp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=65 l=2 ad=18.85 as=18.85 pd=130.6 ps=130.6 $ ten mixed units, 100 uA
XPVC xv vct vdd vdd sky130_fd_pr__pfet_01v8_lvt w=15 l=2 ad=4.35 as=4.35 pd=30.58 ps=30.58
XPVK ib_vco vpc xv vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=1 ad=23.2 as=23.2 pd=160.6 ps=160.6
XPCP xc vp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32.5 l=2 ad=9.425 as=9.425 pd=65.58 ps=65.58 $ five mixed units, 50 uA
XPCC xc vct vdd vdd sky130_fd_pr__pfet_01v8_lvt w=7.5 l=2 ad=2.175 as=2.175 pd=15.58 ps=15.58
XPCK ib_cp vpc xc vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58

* WIRE LOADS
Cwvp vp vss 20f
Cwvn vn vss 10f
Cwrs rs vss 5f
.ends bias_beta
