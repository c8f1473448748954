.subckt cp vdd vss ib_cp up upb dn dnb out

* NMOS MIRROR
Xnref ib_cp ib_cp vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ diode for the 10 uA from the bias block, long for low lambda
Xnmir pg ib_cp vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ feeds the PMOS diode, one unit
Xntl1 tail ib_cp vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ tail of the NMOS-input half, two units
Xntl2 tail ib_cp vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ tail of the NMOS-input half, two units

* CONSTANT BLEED
* The bleed always sinks 10 uA from out. In lock each up pulse is therefore about 2 ns longer than dn, and div lags ref by about 2 ns.
Xnbl out ib_cp vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one unit, 20 % of the pump

* PMOS MIRROR
Xpref pg pg vdd vdd sky130_fd_pr__pfet_01v8 w=48 l=2 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ diode, wide for 0.2 V overdrive at 1.71 V and 1.2 V out

* UP SOURCE AND SWITCHES
* Both sources are steered, never stopped, so their drains stay near out and the mirror gates see no kick.
Xpup1 pu pg vdd vdd sky130_fd_pr__pfet_01v8 w=48 l=2 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ five units give 50 uA
Xpup2 pu pg vdd vdd sky130_fd_pr__pfet_01v8 w=48 l=2 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ five units give 50 uA
Xpup3 pu pg vdd vdd sky130_fd_pr__pfet_01v8 w=48 l=2 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ five units give 50 uA
Xpup4 pu pg vdd vdd sky130_fd_pr__pfet_01v8 w=48 l=2 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ five units give 50 uA
Xpup5 pu pg vdd vdd sky130_fd_pr__pfet_01v8 w=48 l=2 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ five units give 50 uA
* The up switches are pass gates with their wells on vdd. A well tied to pu was forward biased from out whenever park sagged, and the pump then sank current at 0.5 V.
Xpsw out upb pu vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ low threshold, carries the top of the window
Xpswn out up pu vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ carries the bottom of the window
Xpst park up pu vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ steers the off current to park, same as the switch
Xpstn park upb pu vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ steers the off current to park, same as the switch
Xpdm out up out vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ dummy, half the switch, cancels its charge
Xpdmn out upb out vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ dummy, half the switch, cancels its charge

* DN SOURCE AND SWITCHES
Xndn1 nd ib_cp vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ five units give 50 uA
Xndn2 nd ib_cp vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ five units give 50 uA
Xndn3 nd ib_cp vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ five units give 50 uA
Xndn4 nd ib_cp vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ five units give 50 uA
Xndn5 nd ib_cp vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ five units give 50 uA
Xnsw out dn nd vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drop under 40 mV at 50 uA and 1.2 V out
Xnst park dnb nd vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ steers the off current to park, same as the switch
Xndm out dnb out vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ dummy, half the switch, cancels its charge

* PARK BUFFER
* The park node follows out so that the steered drains do not move. Two followers share it because neither input pair covers 0.5 to 1.2 V at 1.71 V alone.
Xbin1 bo1 out tail vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ low threshold, works from 0.6 V input
Xbin2 park park tail vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ low threshold, works from 0.6 V input
Xbld1 bo1 bo1 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ mirror load
Xbld2 park bo1 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ mirror load
Xqtl1 ptail pg vdd vdd sky130_fd_pr__pfet_01v8 w=48 l=2 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ tail of the PMOS-input half, two units
Xqtl2 ptail pg vdd vdd sky130_fd_pr__pfet_01v8 w=48 l=2 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ tail of the PMOS-input half, two units
Xqin1 qo1 out ptail ptail sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ own well, works down to 0 V input
Xqin2 park park ptail ptail sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ own well, works down to 0 V input
Xqld1 qo1 qo1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ mirror load
Xqld2 park qo1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ mirror load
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
