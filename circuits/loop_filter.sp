.subckt loop_filter vdd vss cpout vctrl preset

* ZERO BRANCH
Xr1 cpout nc1 vss sky130_fd_pr__res_high_po w=1.41 l=46.99 $ 11.10 kOhm, the VCO's Rv must use the same 1.41 um poly
Xc1_1a nc1 vss sky130_fd_pr__cap_mim_m3_1 w=66.78 l=66.78 $ C1 quarter, 17.9 pF stacked
Xc1_1b nc1 vss sky130_fd_pr__cap_mim_m3_2 w=66.78 l=66.78 $ C1 quarter, 17.9 pF stacked
Xc1_2a nc1 vss sky130_fd_pr__cap_mim_m3_1 w=66.78 l=66.78 $ C1 quarter, 17.9 pF stacked
Xc1_2b nc1 vss sky130_fd_pr__cap_mim_m3_2 w=66.78 l=66.78 $ C1 quarter, 17.9 pF stacked
Xc1_3a nc1 vss sky130_fd_pr__cap_mim_m3_1 w=66.78 l=66.78 $ C1 quarter, 17.9 pF stacked
Xc1_3b nc1 vss sky130_fd_pr__cap_mim_m3_2 w=66.78 l=66.78 $ C1 quarter, 17.9 pF stacked
Xc1_4a nc1 vss sky130_fd_pr__cap_mim_m3_1 w=66.78 l=66.78 $ C1 quarter, 17.9 pF stacked
Xc1_4b nc1 vss sky130_fd_pr__cap_mim_m3_2 w=66.78 l=66.78 $ C1 quarter, 17.9 pF stacked

* SHUNT C2
Xc2a cpout vss sky130_fd_pr__cap_mim_m3_1 w=14.55 l=14.55 $ 0.86 pF stacked, plus 0.14 pF from the pump and wires
Xc2b cpout vss sky130_fd_pr__cap_mim_m3_2 w=14.55 l=14.55 $ 0.86 pF stacked, plus 0.14 pF from the pump and wires

* THIRD POLE
Xr3 cpout vctrl vss sky130_fd_pr__res_high_po w=1.41 l=153.71 $ 35.7 kOhm
Xc3a vctrl vss sky130_fd_pr__cap_mim_m3_1 w=8.2 l=8.2 $ 0.28 pF stacked, plus 0.05 pF from the V-to-I and wires
Xc3b vctrl vss sky130_fd_pr__cap_mim_m3_2 w=8.2 l=8.2 $ 0.28 pF stacked, plus 0.05 pF from the V-to-I and wires

* PRESET REFERENCE
* The divider draws current only while preset is high. Its 2.4 kOhm source resistance sets a 0.18 us time constant with the 73 pF of the filter.
Xpinv presetb preset vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ preset inverter
Xninv presetb preset vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ preset inverter
Xrtop vdd tap vss sky130_fd_pr__res_high_po w=1.41 l=20.33 $ upper leg, 0.875 V open circuit
Xrbot tap foot vss sky130_fd_pr__res_high_po w=1.41 l=19.06 $ lower leg
Xnft foot preset vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ footer, 20 Ohm, counted in the lower leg

* PRESET SWITCHES
Xns_nc1 nc1 preset tap vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ charges C1 directly, through R1 alone it would take 0.8 us
Xps_nc1 nc1 presetb tap vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ charges C1 directly, through R1 alone it would take 0.8 us
Xns_cpout cpout preset tap vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ holds cpout
Xps_cpout cpout presetb tap vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ holds cpout
Xns_vctrl vctrl preset tap vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ holds vctrl
Xps_vctrl vctrl presetb tap vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ holds vctrl

* WIRE LOADS
Cw_cpout cpout vss 20f
Cw_nc1 nc1 vss 10f
Cw_vctrl vctrl vss 5f
Cw_tap tap vss 10f
.ends loop_filter
