.subckt cml_div23 vdd vss ib_cml clkp clkn p mi op on mop mon

* PRESCALER LATCH 1
* Sizes follow the geometric current-vector method of M. Zhu and D. Zhao, "Geometric Analysis and Systematic
* Design of Millimeter-Wave Low-Power Frequency Dividers in 65-nm CMOS", IEEE Access, 2020, section II, whose
* equation numbers are quoted. Currents and gm R are read at the divider testbench's bias with each latch held at
* balance, and the node capacitance counts about 30 fF of wiring. The logic is Vaucher's 2/3 cell (JSSC, 2000).
* This latch is transparent while the clock is low and takes the inverse of the output. A set swallow signal forces
* a 0, so the output stays low one more input period.
* Regeneration comes from a wider regenerative pair and a lower alpha rather than from a swing reference that
* tracks gm/ID, because the replica and its headroom then stay as they were and only the tail split moves.
XD1A q1n on sd1 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 8 um, V_Omin 98 mV at I_SS1 188 uA at tt, 105 mV at ss (eq. 15)
XD1B q1p op sd1 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XN1A q1n q1p sn1 vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=4 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 24 um as four 6 um fingers, gm R 1.97 tt, 1.77 ss, 3.11 ff, 1.48 ff_hot (1.69 at 1.89 V), 1.64 ss_rc_low (eq. 14)
XN1B q1p q1n sn1 vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=4 ad=1.74 as=1.74 pd=12.58 ps=12.58
XC1 sd1 ckn vss vss sky130_fd_pr__nfet_01v8 w=2.8 l=0.15 nf=1 ad=0.812 as=0.812 pd=6.18 ps=6.18 $ I_SS1 188 uA at tt, alpha 0.61
XL1 sn1 ckp vss vss sky130_fd_pr__nfet_01v8 w=4.3 l=0.15 nf=1 ad=1.25 as=1.25 pd=9.18 ps=9.18 $ I_SS2 307 uA at tt, gm/ID 5.6
XR1A vdd q1p vss sky130_fd_pr__res_high_po w=1.41 l=2.5 $ 854 Ohm, 365 mV swing at 427 uA
XR1B vdd q1n vss sky130_fd_pr__res_high_po w=1.41 l=2.5
XC1A q1p vss sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5 $ 60 fF on 72 fF of devices and 30 fF of wiring sets f_osc 0.70 GHz at tt (eq. 7)
XC1B q1n vss sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
XS1A q1p sp ss1 vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.6 ps=12.6 $ 6 um switches fully on the 365 mV swing of latch 4
XS1B vdd sn ss1 vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.6 ps=12.6
XS1C ss1 ckn vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1.4 times I_SS1, so a set s outweighs the data pair

* PRESCALER LATCH 2
XD2A on q1p sd2 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XD2B op q1n sd2 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XN2A on op sn2 vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=4 ad=1.74 as=1.74 pd=12.58 ps=12.58
XN2B op on sn2 vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=4 ad=1.74 as=1.74 pd=12.58 ps=12.58
XC2 sd2 ckp vss vss sky130_fd_pr__nfet_01v8 w=2.8 l=0.15 nf=1 ad=0.812 as=0.812 pd=6.18 ps=6.18
XL2 sn2 ckn vss vss sky130_fd_pr__nfet_01v8 w=4.3 l=0.15 nf=1 ad=1.25 as=1.25 pd=9.18 ps=9.18
XR2A vdd op vss sky130_fd_pr__res_high_po w=1.41 l=2.5
XR2B vdd on vss sky130_fd_pr__res_high_po w=1.41 l=2.5
XC2A op vss sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5 $ same as latch 1, latch 3 and the converter add about 12 fF
XC2B on vss sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5

* END-OF-CYCLE LATCH 3
* mi steers the sampling current into the data pair or straight into mop, which gives mi AND o.
XD3A mon op sd3 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XD3B mop on sd3 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XN3A mon mop sn3 vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=4 ad=1.74 as=1.74 pd=12.58 ps=12.58
XN3B mop mon sn3 vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=4 ad=1.74 as=1.74 pd=12.58 ps=12.58
XC3 sc3 ckn vss vss sky130_fd_pr__nfet_01v8 w=2.8 l=0.15 nf=1 ad=0.812 as=0.812 pd=6.18 ps=6.18
XL3 sn3 ckp vss vss sky130_fd_pr__nfet_01v8 w=4.3 l=0.15 nf=1 ad=1.25 as=1.25 pd=9.18 ps=9.18
XR3A vdd mop vss sky130_fd_pr__res_high_po w=1.41 l=2.5
XR3B vdd mon vss sky130_fd_pr__res_high_po w=1.41 l=2.5
XC3A mop vss sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5 $ same as latch 1
XC3B mon vss sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
XW3A sd3 mit sc3 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ triode switch, its 140 mV drop at I_SS1 leaves the tail saturated
XW3B mop mib sc3 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58

* END-OF-CYCLE LATCH 4
* p gates the swallow signal the same way.
XD4A sn mop sd4 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XD4B sp mon sd4 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XN4A sn sp sn4 vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=4 ad=1.74 as=1.74 pd=12.58 ps=12.58
XN4B sp sn sn4 vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=4 ad=1.74 as=1.74 pd=12.58 ps=12.58
XC4 sc4 ckp vss vss sky130_fd_pr__nfet_01v8 w=2.8 l=0.15 nf=1 ad=0.812 as=0.812 pd=6.18 ps=6.18
XL4 sn4 ckn vss vss sky130_fd_pr__nfet_01v8 w=4.3 l=0.15 nf=1 ad=1.25 as=1.25 pd=9.18 ps=9.18
XR4A vdd sp vss sky130_fd_pr__res_high_po w=1.41 l=2.5
XR4B vdd sn vss sky130_fd_pr__res_high_po w=1.41 l=2.5
XC4A sp vss sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5 $ same as latch 1
XC4B sn vss sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
XW4A sd4 pt sc4 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XW4B sp pb sc4 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58

* CMOS INPUTS
XIMIBN mib mi vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ each drives 10 fF of wire and a 3 um switch from beside it, mi to mit 97 ps at ss
XIMIBP mib mi vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XIMITN mit mib vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XIMITP mit mib vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XIPBN pb p vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XIPBP pb p vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XIPTN pt pb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XIPTP pt pb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* CLOCK COUPLING
XKP ckp clkp sky130_fd_pr__cap_mim_m3_1 w=14 l=14 $ 403 fF, cut from 590 fF with the clock wiring, so about 90 % of the clock still reaches the tail gates and the smaller bottom plate loads the source less; top plate on ckp
XKN ckn clkn sky130_fd_pr__cap_mim_m3_1 w=14 l=14
XBP vbias ckp vss sky130_fd_pr__res_high_po w=0.35 l=40 $ 41 kOhm, 24 ns with the coupling cap
XBN vbias ckn vss sky130_fd_pr__res_high_po w=0.35 l=40

* SWING REPLICA
* The tails run at gm/ID 6 so that the clock cannot pump their mean current far above the replica's.
* At gm/ID 12 the ff swing reached 890 mV and drove the data pairs into triode.
* The OTA holds vrep at the vref tap. The replica current is then vref over a resistor of the load poly,
* so every tail current times R stays a fixed share of vdd over corners.
XB0 ib_cml ib_cml vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ ib_cml, 20 uA
XB1 pbias ib_cml vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XB2 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XA5 ota pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 10 uA OTA tail
XA1 oa vref ota vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ pmos pair, vref near 0.35 V is too low for nmos inputs
XA2 vg vrep ota vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XA3 oa oa vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XA4 vg oa vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCG vg vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15 $ 460 fF dominant pole of the replica loop
XF1 mir vg vrep vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 nf=2 ad=1.45 as=1.45 pd=10.6 ps=10.6 $ lvt follower keeps vg near 1 V, so A2 stays saturated
XREF vrep vss vss sky130_fd_pr__res_high_po w=1.41 l=33 $ 7.9 kOhm, 9.2 times the load, 43 uA
XDT vdd vref vss sky130_fd_pr__res_high_po w=0.69 l=40 $ vref 0.19 vdd, so the swing tracks vdd
XDB vref vss vss sky130_fd_pr__res_high_po w=0.69 l=8.5
XM1 mir mir vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM2 vbias mir vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XT0 vbias vbias vss vss sky130_fd_pr__nfet_01v8 w=0.71 l=0.15 nf=1 ad=0.206 as=0.206 pd=2 ps=2 $ a tenth of one latch's tails at the same density sets vbias
XCB vbias vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15

.ends cml_div23
