.subckt pll_core vdd vss ref en b0 b1 b2 b3 b4 r0 r1 r2 r3 div preset sel_pll clk_out

* BIAS
xbias vdd vss en ib_vco ib_cp ib_cml bias_beta

* OSCILLATOR
xv2i vdd vss en vctrl ib_vco iosc preset vco_v2i
xring vdd vss iosc p1 n1 p2 n2 p3 n3 vco_ring
xband vdd vss b0 b1 b2 b3 b4 p1 n1 p2 n2 p3 n3 vco_band

* DIVIDER
xdivider vdd vss ib_cml p1 n1 r0 r1 r2 r3 div div_chain

* OUTPUT BUFFER AND RING DUMMY
* The dummy converter gives stage 3 the same load as the divider and buffer taps.
xbuffer vdd vss p2 n2 clk_pll cml2cmos
xdummy vdd vss p3 n3 dummy_out cml2cmos

* PHASE DETECTOR, PUMP, FILTER
xpfd vdd vss ref div preset up upb dn dnb pfd
xcp vdd vss ib_cp up upb dn dnb cpout cp
xfilter vdd vss cpout vctrl preset loop_filter

* CLOCK SWITCH AND SPINE
xswitch vdd vss clk_pll ref sel_pll en clk_mux clk_switch
xspine vdd vss clk_mux clk_out spine

.ends pll_core
