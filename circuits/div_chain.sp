.subckt div_chain vdd vss ib_cml clkp clkn r0 r1 r2 r3 div

* CELL 1 AND ITS CONVERTERS
xcell1 vdd vss ib_cml clkp clkn r0 mi1 op on mop mon cml_div23
xclock2 vdd vss op on clk2 cml2cmos
xdivout vdd vss mop mon div cml2cmos_dc

* CELLS 2 AND 3
* With r3 high the ratio is 8 + 4*r2 + 2*r1 + r0. With r3 low cell 3 parks, div_ext holds cell 2's
* modulus input active, and the ratio is 4 + 2*r1 + r0 whatever r2 is.
xcell2 vdd vss clk2 r1 mi2 vdd clk3 mi1 tspc_div23
xcell3 vdd vss clk3 r2 vdd r3 out3 mo3 tspc_div23
xextend vdd vss r3 mo3 mi2 div_ext

* WIRE LOADS
cwclk2 clk2 vss 4f
cwclk3 clk3 vss 3f
cwout3 out3 vss 1f
cwmi1 mi1 vss 3f
cwmi2 mi2 vss 2f
cwdiv div vss 5f
.ends div_chain
