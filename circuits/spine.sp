.subckt spine vdd vss in out

* TAPERED INVERTERS
Xp1 s1 in vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ 2.5 times the nfet for equal edges
Xn1 s1 in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small load on the switch output
Xp2 s2 s1 vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ 2.5 times the nfet for equal edges, 2 fingers
Xn2 s2 s1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ fan-out 4, 2 fingers
Xp3 s3 s2 vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9 $ 2.5 times the nfet for equal edges, 8 fingers
Xn3 s3 s2 vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9 $ fan-out 5 into trunk and array driver, 8 fingers

* TRUNK, TWO PI SECTIONS
Cw0 s3 vss 50f $ met4 trunk, 1 mm by 2 um, 0.2 fF/um
Rw1 s3 t1 12 $ 0.047 ohm/sq over 250 squares
Cw1 t1 vss 100f
Rw2 t1 t2 12
Cw2 t2 vss 50f

* ARRAY DRIVER
Xp4 out t2 vdd vdd sky130_fd_pr__pfet_01v8 w=135 l=0.15 nf=20 ad=19.575 as=21.5325 pd=140.8 ps=154.88 $ 3.1 times the nfet, centres the duty between ss and ff under mismatch, 20 fingers
Xn4 out t2 vss vss sky130_fd_pr__nfet_01v8 w=44 l=0.15 nf=20 ad=6.38 as=7.018 pd=49.8 ps=54.78 $ fan-out 5 into the 1 pF array, 20 fingers

.ends spine
