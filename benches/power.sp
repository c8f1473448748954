power at the top of the range, every block running

* SUPPLIES
* The kit buffers that stand for the logic have their own supply, so the figure is the IP's alone.
vcore vdd 0 {vdd}
vlogic vddl 0 {vdd}

* REFERENCE AND CONTROLS
vreference refs 0 pulse(0 {vdd} 2n 50p 50p 4.95n 10n)
xrefbuffer refs 0 0 vddl vddl ref sky130_fd_sc_hd__buf_2
ven ens 0 {vdd}
xenbuffer ens 0 0 vddl vddl en sky130_fd_sc_hd__buf_2
vpreset presets 0 0
xpresetbuffer presets 0 0 vddl vddl preset sky130_fd_sc_hd__buf_2
vselect sels 0 {vdd}
xselectbuffer sels 0 0 vddl vddl sel_pll sky130_fd_sc_hd__buf_2

* TOP BAND, RATIO 12
vbandbits bands 0 {vdd}
xb0 bands 0 0 vddl vddl b0 sky130_fd_sc_hd__buf_2
xb1 bands 0 0 vddl vddl b1 sky130_fd_sc_hd__buf_2
xb2 bands 0 0 vddl vddl b2 sky130_fd_sc_hd__buf_2
xb3 bands 0 0 vddl vddl b3 sky130_fd_sc_hd__buf_2
xb4 bands 0 0 vddl vddl b4 sky130_fd_sc_hd__buf_2
vlow lows 0 0
xr0 lows 0 0 vddl vddl r0 sky130_fd_sc_hd__buf_2
xr1 lows 0 0 vddl vddl r1 sky130_fd_sc_hd__buf_2
xr2 bands 0 0 vddl vddl r2 sky130_fd_sc_hd__buf_2
xr3 bands 0 0 vddl vddl r3 sky130_fd_sc_hd__buf_2

* PLL AND ARRAY LOAD
.include circuits/div_chain.sp
.include circuits/pll_core.sp
xpll vdd 0 ref en b0 b1 b2 b3 b4 r0 r1 r2 r3 div preset sel_pll clk_out pll_core
carray clk_out 0 1p

* The loop runs open here: vctrl starts at the preset voltage and moves by a few mV over the window.
.ic v(xpll.xfilter.nc1)=0.85 v(xpll.cpout)=0.85 v(xpll.vctrl)=0.85 v(xpll.p1)={vdd} v(xpll.n1)=0.5

.control
set num_threads=1
option method=trap
tran 10p 60n 0 10p

* MEASURES
let icore = 1
let tstart = -1
let tstop = -1
let vsupply = -1
meas tran icore avg i(vcore) from=20n to=60n
meas tran tstart when v(clk_out)=0.9 rise=20
meas tran tstop when v(clk_out)=0.9 rise=60
meas tran vsupply avg v(vdd) from=20n to=60n
if (icore >= 0) | (vsupply <= 0)
  echo "error: power: supply current not measured"
  quit 1
end
if (tstart <= 0) | (tstop <= tstart)
  echo "error: power: fewer than 60 clock edges at the spine end"
  quit 1
end

* FIGURES
let total = -1e3*icore*vsupply
let fout = 40/(tstop - tstart)/1e9
echo "total_mw = $&total"
echo "fout_ghz = $&fout"
if fout < 1.2
  echo "power: clock at $&fout GHz, below 1.2 GHz"
  quit 1
end
quit
.endc
.end
