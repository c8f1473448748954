.subckt cml2cmos vdd vss inp inn out

* BIAS REPLICA
xrn vb vb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; half of the input inverter, same trip point
xrp vb vb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; p/n 2 centres the trip near mid-rail
xbiascap vb vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5 ; keeps input kickback off the shared bias

* INPUT COUPLING
xcouplep inp a sky130_fd_pr__cap_mim_m3_1 w=7 l=7 ; 100 fF, 83 % of the swing reaches the gate
xcouplen inn b sky130_fd_pr__cap_mim_m3_1 w=7 l=7 ; matches inp side
xbiasp vb a vss sky130_fd_pr__res_xhigh_po w=0.35 l=50 ; 370 kohm, 44 ns time constant holds the idle level between modulus pulses
xbiasn vb b vss sky130_fd_pr__res_xhigh_po w=0.35 l=50 ; matches inp side

* GAIN STAGE
xn1a x a vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 40 uA at trip, gain-bandwidth 6 GHz into stage 2
xp1a x a vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; ratio as replica
xn1b y b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; matches inp side
xp1b y b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; matches inp side

* SECOND STAGE AND KEEPER
xn2a x2 x vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; fan-out 2 from the gain stage
xp2a x2 x vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; same trip as the gain stage
xn2b y2 y vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; matches inp side
xp2b y2 y vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; matches inp side
xnka y2 x2 vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 ad=0.2 as=0.2 pd=1.98 ps=1.98 ; cross-coupled pair at 0.7 of stage 2 forces complementary edges, so duty stays near 50 %
xpka y2 x2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.4 l=0.15 ad=0.41 as=0.41 pd=3.38 ps=3.38 ; any stronger and it stops flipping at 0.05 V input
xnkb x2 y2 vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 ad=0.2 as=0.2 pd=1.98 ps=1.98 ; matches the other keeper
xpkb x2 y2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.4 l=0.15 ad=0.41 as=0.41 pd=3.38 ps=3.38 ; matches the other keeper

* OUTPUT DRIVER
xn3b out y2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; drives a TSPC clock or a cell input
xp3b out y2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; equal rise and fall
xn3a spare x2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; dummy driver balances the x2 load
xp3a spare x2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; dummy driver balances the x2 load

* WIRE LOADS
cwa a vss 1f
cwb b vss 1f
cwx x vss 1.5f
cwy y vss 1.5f
cwx2 x2 vss 1.5f
cwy2 y2 vss 1.5f
cws spare vss 2f
cwo out vss 2f
.ends cml2cmos
