.subckt div_ext vdd vss r3 mo3 mi2

* MODULUS OR, mi2 = mo3 | !r3
xnin mo3b mo3 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=2.28 ps=2.28 ; matches a cell's mi load on mo3
xpin mo3b mo3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.38 as=0.38 pd=3.18 ps=3.18 ; twice n for equal edges
xpna mi2 mo3b vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.38 as=0.38 pd=3.18 ps=3.18 ; parallel pull-up of the nand
xpnb mi2 r3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.38 as=0.38 pd=3.18 ps=3.18 ; parallel pull-up of the nand
xnna mi2 mo3b xstack vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.38 as=0.38 pd=3.18 ps=3.18 ; two-high stack, doubled
xnnb xstack r3 vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.38 as=0.38 pd=3.18 ps=3.18 ; two-high stack, doubled

* WIRE LOADS
cwb mo3b vss 0.5f
cwo mi2 vss 2f
.ends div_ext
