.subckt tspc_div23 vdd vss clk sclk p mi mib run runb o mo

* INPUT INVERTER
xnpi pb p vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum, p is sampled a clock after it settles
xppi pb p vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; twice n for equal edges

* STATE FLOP, RISING EDGE, D = run & qb & (sb | pb), STORES qb
xpq1r xq1 run vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; one of three parallel pull-ups
xpq1q xq1 qb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; one of three parallel pull-ups
xpq1s xq2 sb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; two in series, doubled
xpq1p xq1 pb xq2 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; two in series, doubled
xpq1c xq sclk xq1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; clock device next to xq, so the stack cannot share charge into xq while sclk is high
xnq1r xq run xq3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; three-high stack, widened
xnq1q xq3 qb xq4 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; three-high stack, widened
xnq1s xq4 sb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; three-high stack, widened
xnq1p xq4 pb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; three-high stack, widened
xpq2 yq sclk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; precharge within half a clock
xnq2x yq xq xq5 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; data device on top isolates yq while xq is low
xnq2c xq5 sclk vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; two-high evaluate stack
xpq3 qb yq vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58 ; drives the output inverter and the stage 1 gates
xnq3c qb sclk xq6 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58 ; clock device on top keeps xq6 off qb while sclk is low
xnq3y xq6 yq vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58 ; two-high stack
xnqo o qb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; clocks the next cell, about 10 fF
xpqo o qb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; twice n for equal edges

* MODULUS FLOP, FALLING EDGE, MO = O & MI
* mo changes on the falling clock edge, while the previous cell's output is low, so that cell never sees mi move inside its sampling phase.
* Both forms of D are held through the clock-high phase, xm = !(o & mi) and xn = o & mi. On the falling edge xm low
* pulls mo up through one stage, while xn low raises ym, which pulls mo down. mo has no static driver while
* clk is high and is held by its own wire and gate load.
xpm1o xm o vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; parallel pull-up
xpm1i xm mi vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; parallel pull-up
xnm1c xm clk xm1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58 ; clock device next to xm against charge sharing
xnm1o xm1 o xm2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58 ; three-high stack, widened
xnm1i xm2 mi vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58 ; three-high stack, widened
xpn1q xn1 qb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; two in series, doubled
xpn1i xn mib xn1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; two in series, doubled
xnn1c xn clk xn2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; clock device next to xn against charge sharing
xnn1q xn2 qb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; parallel pull-down
xnn1i xn2 mib vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; parallel pull-down
xnm2 ym clk vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=2 ps=2 ; discharge within half a clock
xpm2x ym xn xm3 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; data device next to ym isolates it while xn is high, two fingers share the drain to keep ym light
xpm2c xm3 clk vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; two-high evaluate stack, widened for the fall of mo
xnmo mo ym vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; mo drives about 25 fF (mi wire, the CML cell's mi buffer, the swallow flop)
xpmoc mo clk xm4 vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; clock device next to mo, so xm4 cannot share charge into mo while clk is high
xpmox xm4 xm vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; two-high stack, widened for the rise of mo

* SWALLOW FLOP, FALLING EDGE, D = mo | runb, STORES sb
* With run low the cell parks with s set and q low, its state just before it samples p, so it restarts at the start of its cycle.
xps1m xs1 mo vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; small, mo settles a clock period before it is sampled
xps1r xs runb xs1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; two in series
xns1c xs clk xs2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; clock device next to xs against charge sharing
xns1m xs2 mo vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=2 ps=2 ; parallel pull-down, small as xps1m
xns1r xs2 runb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; parallel pull-down
xns2 ys clk vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=2 ps=2 ; discharge within half a clock
xps2x ys xs xs3 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; data device next to ys
xps2c xs3 clk vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; two-high evaluate stack
xns3 sb ys vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.22 as=0.22 pd=3 ps=3 ; drives the state flop gates
xps3c sb clk xs4 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; clock device next to sb
xps3y xs4 ys vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; two-high stack

* WIRE LOADS
cwq xq vss 0.5f
cwyq yq vss 0.5f
cwqb qb vss 1f
cwo o vss 2f
cwm xm vss 0.5f
cwym ym vss 0.5f
cwn xn vss 0.5f
cwmo mo vss 2f
cws xs vss 0.5f
cwys ys vss 0.5f
cwsb sb vss 1f
cwclk clk vss 2f
.ends tspc_div23
