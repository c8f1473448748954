.subckt cp vdd vss ib_cp up upb dn dnb out

* NMOS REFERENCE
* Every mirror device is a unit of 10 uA. Each source takes four units of the 50 uA from the bias block, so 40 uA.
Xnref1 ib_cp ib_cp vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ diode for the 50 uA from the bias block, gm/ID near 7 at tt
Xnref2 ib_cp ib_cp vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xnref3 ib_cp ib_cp vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xnref4 ib_cp ib_cp vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xnref5 ib_cp ib_cp vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* GATE FILTER
* The reference current carries the noise of the bias core, which would otherwise set the output noise above 100 kHz.
* A low-pass of about 0.13 MHz on the mirror gates removes it. Its 1.3 us time constant delays the pump current after enable,
* well inside the band search that runs before preset is released.
Xrng ib_cp ng vss sky130_fd_pr__res_high_po w=0.69 l=209 $ 100 kOhm, its own noise 2 pA/rtHz with dn on at 1 MHz
Xcnga ng vss sky130_fd_pr__cap_mim_m3_1 w=51.5 l=51.5 $ 10.8 pF stacked
Xcngb ng vss sky130_fd_pr__cap_mim_m3_2 w=51.5 l=51.5 $ 10.8 pF stacked

* MIRRORS OF THE REFERENCE
Xnmir1 pg ng vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ feeds the PMOS diode, 50 uA
Xnmir2 pg ng vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xnmir3 pg ng vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xnmir4 pg ng vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xnmir5 pg ng vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xntl1 tail ng vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ tail of the NMOS-input half, 20 uA
Xntl2 tail ng vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* CONSTANT BLEED
* The bleed always sinks 8 uA from out. In lock each up pulse is therefore about 2 ns longer than dn, and div lags ref by about 2 ns.
Xnbl out ng vss vss sky130_fd_pr__nfet_01v8 w=3.2 l=4 ad=0.93 as=0.93 pd=6.98 ps=6.98 $ 0.8 unit, 20 % of the pump

* PMOS REFERENCE
Xpref1 pg pg vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ diode, 50 uA
Xpref2 pg pg vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58
Xpref3 pg pg vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58
Xpref4 pg pg vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58
Xpref5 pg pg vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58

* UP SOURCE AND SWITCHES
* Both sources are steered, never stopped, so their drains stay near out and the mirror gates see no kick.
Xpup1 pu pg vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ four units, 40 uA, 0.3 V saturation at ss leaves room for 1.2 V out at 1.71 V
Xpup2 pu pg vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58
Xpup3 pu pg vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58
Xpup4 pu pg vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58
* The up switches are pass gates with their wells on vdd. A well tied to pu was forward biased from out whenever park sagged, and the pump then sank current at 0.5 V.
Xpsw out upb pu vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ low threshold, carries the top of the window
Xpswn out up pu vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ carries the bottom of the window
Xpst park up pu vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ steers the off current to park, same as the switch
Xpstn park upb pu vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ steers the off current to park, same as the switch
Xpdm out up out vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ dummy, half the switch, cancels its charge
Xpdmn out upb out vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ dummy, half the switch, cancels its charge

* DN SOURCE AND SWITCHES
Xndn1 nd ng vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ four units, 40 uA
Xndn2 nd ng vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xndn3 nd ng vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xndn4 nd ng vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xnsw out dn nd vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drop under 40 mV at 50 uA and 1.2 V out
Xnst park dnb nd vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ steers the off current to park, same as the switch
Xndm out dnb out vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ dummy, half the switch, cancels its charge

* PARK BUFFER
* The park node follows out so that the steered drains do not move. Two followers share it because neither input pair covers 0.5 to 1.2 V at 1.71 V alone.
Xbin1 bo1 out tail vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ low threshold, works from 0.6 V input
Xbin2 park park tail vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ low threshold, works from 0.6 V input
Xbld1 bo1 bo1 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ mirror load
Xbld2 park bo1 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ mirror load
* The PMOS-input half alone holds park at the bottom of the window, and a long up pulse leaves it the whole dn current to supply.
* It runs at 40 uA with wider inputs, so that park stays close to out and the pump mismatch at 0.5 V stays small.
Xqtl1 ptail pg vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ tail of the PMOS-input half, 40 uA
Xqtl2 ptail pg vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58
Xqtl3 ptail pg vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58
Xqtl4 ptail pg vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58
Xqin1 qo1 out ptail ptail sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ own well, works down to 0 V input
Xqin2 park park ptail ptail sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ own well, works down to 0 V input
Xqld1 qo1 qo1 vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ mirror load
Xqld2 park qo1 vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ mirror load
Xcpka park vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5 $ 4 pF stacked, park dips under 40 mV in a 3 ns up pulse
Xcpkb park vss sky130_fd_pr__cap_mim_m3_2 w=31.5 l=31.5 $ 4 pF stacked, park dips under 40 mV in a 3 ns up pulse

* WIRE LOADS
Cw_nd nd vss 5f
Cw_pu pu vss 5f
Cw_out out vss 10f
Cw_pg pg vss 5f
Cw_park park vss 5f
Cw_tail tail vss 3f
Cw_ptail ptail vss 3f
.ends cp
