.subckt div_ext vdd vss r3 mo3 mi2 mi2b r3b

* RANGE BIT
xnr r3b r3 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=2.28 ps=2.28 ; drives the nor and cell 3's swallow flop
xpr r3b r3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.38 as=0.38 pd=3.18 ps=3.18 ; twice n for equal edges

* MODULUS OR, mi2b = !(mo3 | r3b), mi2 = !mi2b
xpna xstack mo3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.38 as=0.38 pd=3.18 ps=3.18 ; two-high stack, doubled
xpnb mi2b r3b xstack vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.38 as=0.38 pd=3.18 ps=3.18 ; two-high stack, doubled
xnna mi2b mo3 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=2.28 ps=2.28 ; parallel pull-down
xnnb mi2b r3b vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=2.28 ps=2.28 ; parallel pull-down
xnio mi2 mi2b vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=2.28 ps=2.28 ; drives cell 2's modulus stage, as mi2b does
xpio mi2 mi2b vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.38 as=0.38 pd=3.18 ps=3.18 ; twice n for equal edges

* WIRE LOADS
cwr r3b vss 1f
cws xstack vss 0.5f
cwb mi2b vss 2f
cwo mi2 vss 2f
.ends div_ext
