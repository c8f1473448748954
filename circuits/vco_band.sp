.subckt vco_band vdd vss b0 b1 b2 b3 b4 p1 n1 p2 n2 p3 n3

* BIT INVERTERS
* A capacitor is in while its bit is low, so band 0 is the slowest.
XPI0 on0 b0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ drives six switches and six keepers
XNI0 on0 b0 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XPI1 on1 b1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XNI1 on1 b1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XPI2 on2 b2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XNI2 on2 b2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XPI3 on3 b3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XNI3 on3 b3 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XPI4 on4 b4 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XNI4 on4 b4 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* BANK P1
* The low bits are oversized because every open switch leaves a few fF of its own, and the
* effective weights must stay binary to keep the carry steps under 5 %.
XCp10 p1x0 p1 sky130_fd_pr__cap_mim_m3_1 w=1.89 l=1.89 $ 8.3 fF, bottom plate on the switch side
XSp10 p1x0 on0 vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18 $ switch scaled with its capacitor, RC under 20 ps
XKp10 p1x0 on0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ keeper holds an open plate at vdd so the switch junction stays reverse biased
XCp11 p1x1 p1 sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6 $ 15.1 fF
XSp11 p1x1 on1 vss vss sky130_fd_pr__nfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78
XKp11 p1x1 on1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
XCp12 p1x2 p1 sky130_fd_pr__cap_mim_m3_1 w=3.62 l=3.62 $ 28.5 fF
XSp12 p1x2 on2 vss vss sky130_fd_pr__nfet_01v8 w=3.2 l=0.15 ad=0.928 as=0.928 pd=6.98 ps=6.98
XKp12 p1x2 on2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
XCp13 p1x3 p1 sky130_fd_pr__cap_mim_m3_1 w=5.12 l=5.12 $ 55.6 fF
XSp13 p1x3 on3 vss vss sky130_fd_pr__nfet_01v8 w=6.4 l=0.15 ad=1.856 as=1.856 pd=13.38 ps=13.38
XKp13 p1x3 on3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
XCp14 p1x4 p1 sky130_fd_pr__cap_mim_m3_1 w=7.18 l=7.18 $ 107.4 fF
XSp14 p1x4 on4 vss vss sky130_fd_pr__nfet_01v8 w=12.8 l=0.15 ad=3.712 as=3.712 pd=26.18 ps=26.18
XKp14 p1x4 on4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42

* BANK N1
XCn10 n1x0 n1 sky130_fd_pr__cap_mim_m3_1 w=1.89 l=1.89
XSn10 n1x0 on0 vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18
XKn10 n1x0 on0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
XCn11 n1x1 n1 sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6
XSn11 n1x1 on1 vss vss sky130_fd_pr__nfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78
XKn11 n1x1 on1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
XCn12 n1x2 n1 sky130_fd_pr__cap_mim_m3_1 w=3.62 l=3.62
XSn12 n1x2 on2 vss vss sky130_fd_pr__nfet_01v8 w=3.2 l=0.15 ad=0.928 as=0.928 pd=6.98 ps=6.98
XKn12 n1x2 on2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
XCn13 n1x3 n1 sky130_fd_pr__cap_mim_m3_1 w=5.12 l=5.12
XSn13 n1x3 on3 vss vss sky130_fd_pr__nfet_01v8 w=6.4 l=0.15 ad=1.856 as=1.856 pd=13.38 ps=13.38
XKn13 n1x3 on3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
XCn14 n1x4 n1 sky130_fd_pr__cap_mim_m3_1 w=7.18 l=7.18
XSn14 n1x4 on4 vss vss sky130_fd_pr__nfet_01v8 w=12.8 l=0.15 ad=3.712 as=3.712 pd=26.18 ps=26.18
XKn14 n1x4 on4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42

* BANK P2
XCp20 p2x0 p2 sky130_fd_pr__cap_mim_m3_1 w=1.89 l=1.89
XSp20 p2x0 on0 vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18
XKp20 p2x0 on0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
XCp21 p2x1 p2 sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6
XSp21 p2x1 on1 vss vss sky130_fd_pr__nfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78
XKp21 p2x1 on1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
XCp22 p2x2 p2 sky130_fd_pr__cap_mim_m3_1 w=3.62 l=3.62
XSp22 p2x2 on2 vss vss sky130_fd_pr__nfet_01v8 w=3.2 l=0.15 ad=0.928 as=0.928 pd=6.98 ps=6.98
XKp22 p2x2 on2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
XCp23 p2x3 p2 sky130_fd_pr__cap_mim_m3_1 w=5.12 l=5.12
XSp23 p2x3 on3 vss vss sky130_fd_pr__nfet_01v8 w=6.4 l=0.15 ad=1.856 as=1.856 pd=13.38 ps=13.38
XKp23 p2x3 on3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
XCp24 p2x4 p2 sky130_fd_pr__cap_mim_m3_1 w=7.18 l=7.18
XSp24 p2x4 on4 vss vss sky130_fd_pr__nfet_01v8 w=12.8 l=0.15 ad=3.712 as=3.712 pd=26.18 ps=26.18
XKp24 p2x4 on4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42

* BANK N2
XCn20 n2x0 n2 sky130_fd_pr__cap_mim_m3_1 w=1.89 l=1.89
XSn20 n2x0 on0 vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18
XKn20 n2x0 on0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
XCn21 n2x1 n2 sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6
XSn21 n2x1 on1 vss vss sky130_fd_pr__nfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78
XKn21 n2x1 on1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
XCn22 n2x2 n2 sky130_fd_pr__cap_mim_m3_1 w=3.62 l=3.62
XSn22 n2x2 on2 vss vss sky130_fd_pr__nfet_01v8 w=3.2 l=0.15 ad=0.928 as=0.928 pd=6.98 ps=6.98
XKn22 n2x2 on2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
XCn23 n2x3 n2 sky130_fd_pr__cap_mim_m3_1 w=5.12 l=5.12
XSn23 n2x3 on3 vss vss sky130_fd_pr__nfet_01v8 w=6.4 l=0.15 ad=1.856 as=1.856 pd=13.38 ps=13.38
XKn23 n2x3 on3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
XCn24 n2x4 n2 sky130_fd_pr__cap_mim_m3_1 w=7.18 l=7.18
XSn24 n2x4 on4 vss vss sky130_fd_pr__nfet_01v8 w=12.8 l=0.15 ad=3.712 as=3.712 pd=26.18 ps=26.18
XKn24 n2x4 on4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42

* BANK P3
XCp30 p3x0 p3 sky130_fd_pr__cap_mim_m3_1 w=1.89 l=1.89
XSp30 p3x0 on0 vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18
XKp30 p3x0 on0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
XCp31 p3x1 p3 sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6
XSp31 p3x1 on1 vss vss sky130_fd_pr__nfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78
XKp31 p3x1 on1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
XCp32 p3x2 p3 sky130_fd_pr__cap_mim_m3_1 w=3.62 l=3.62
XSp32 p3x2 on2 vss vss sky130_fd_pr__nfet_01v8 w=3.2 l=0.15 ad=0.928 as=0.928 pd=6.98 ps=6.98
XKp32 p3x2 on2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
XCp33 p3x3 p3 sky130_fd_pr__cap_mim_m3_1 w=5.12 l=5.12
XSp33 p3x3 on3 vss vss sky130_fd_pr__nfet_01v8 w=6.4 l=0.15 ad=1.856 as=1.856 pd=13.38 ps=13.38
XKp33 p3x3 on3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
XCp34 p3x4 p3 sky130_fd_pr__cap_mim_m3_1 w=7.18 l=7.18
XSp34 p3x4 on4 vss vss sky130_fd_pr__nfet_01v8 w=12.8 l=0.15 ad=3.712 as=3.712 pd=26.18 ps=26.18
XKp34 p3x4 on4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42

* BANK N3
XCn30 n3x0 n3 sky130_fd_pr__cap_mim_m3_1 w=1.89 l=1.89
XSn30 n3x0 on0 vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18
XKn30 n3x0 on0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
XCn31 n3x1 n3 sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6
XSn31 n3x1 on1 vss vss sky130_fd_pr__nfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78
XKn31 n3x1 on1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
XCn32 n3x2 n3 sky130_fd_pr__cap_mim_m3_1 w=3.62 l=3.62
XSn32 n3x2 on2 vss vss sky130_fd_pr__nfet_01v8 w=3.2 l=0.15 ad=0.928 as=0.928 pd=6.98 ps=6.98
XKn32 n3x2 on2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
XCn33 n3x3 n3 sky130_fd_pr__cap_mim_m3_1 w=5.12 l=5.12
XSn33 n3x3 on3 vss vss sky130_fd_pr__nfet_01v8 w=6.4 l=0.15 ad=1.856 as=1.856 pd=13.38 ps=13.38
XKn33 n3x3 on3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
XCn34 n3x4 n3 sky130_fd_pr__cap_mim_m3_1 w=7.18 l=7.18
XSn34 n3x4 on4 vss vss sky130_fd_pr__nfet_01v8 w=12.8 l=0.15 ad=3.712 as=3.712 pd=26.18 ps=26.18
XKn34 n3x4 on4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42

* WIRE LOADS
Cwp1 p1 vss 4f
Cwn1 n1 vss 4f
Cwp2 p2 vss 4f
Cwn2 n2 vss 4f
Cwp3 p3 vss 4f
Cwn3 n3 vss 4f
.ends vco_band
