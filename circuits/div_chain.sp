.subckt div_chain vdd vss ib_cml clkp clkn r0 r1 r2 r3 div

* CELL 1 AND ITS CONVERTERS
xcell1 vdd vss ib_cml clkp clkn r0 mi1 op on mop mon cml_div23
xclock2 vdd vss op on clk2 cml2cmos
xdivout vdd vss mop mon div cml2cmos_dc

* CELL 2 STATE CLOCK
* Cell 2's state flop is clocked through this buffer, so that clk2 drives only the flops that set mi1 and
* the converter's fall, which starts mi1's path, is not slowed by the state flop's clock gates.
xnsb clk2b clk2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=2 ps=2
xpsb clk2b clk2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xns sclk2 clk2b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; about 8 fF of clock gates
xps sclk2 clk2b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* CELLS 2 AND 3
* With r3 high the ratio is 8 + 4*r2 + 2*r1 + r0. With r3 low cell 3 parks, div_ext holds cell 2's
* modulus input active, and the ratio is 4 + 2*r1 + r0 whatever r2 is.
xcell2 vdd vss clk2 sclk2 r1 mi2 mi2b vdd vss clk3 mi1 tspc_div23
xcell3 vdd vss clk3 clk3 r2 vdd vss r3 r3b out3 mo3 tspc_div23
xextend vdd vss r3 mo3 mi2 mi2b r3b div_ext

* WIRE LOADS
cwclk2 clk2 vss 4f
cwsclk2 sclk2 vss 1f
cwclk3 clk3 vss 3f
cwout3 out3 vss 1f
cwmi1 mi1 vss 3f
cwmi2 mi2 vss 2f
cwdiv div vss 5f
.ends div_chain
