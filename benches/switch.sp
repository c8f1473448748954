clock switch and spine, hand-over at 20 phases, and a second switch under pll_ctrl

* CLOCKS
* The PLL clock runs at the oscillator's highest frequency before preset
* after a real slip at 1.2 GHz (logic bench, real_slip_top). It is parked low
* until 50 ns, as from a stopped oscillator.
.param fpll=1.236e9 tpll={1/fpll} tedge=40p
.param tref=10n tstep=40.25n
.csparam tpll={tpll}
vpll spll vss pulse(0 {vdd} 50.3n {tedge} {tedge} {tpll/2-tedge} {tpll})
rpll spll clk_pll 500
vref sref vss pulse(0 {vdd} 2n 100p 100p {tref/2-100p} {tref})
rref sref clk_ref 500

* CONTROL
* en is low until 50 ns, so only the asynchronous clear can let the reference in.
* sel starts on the reference and toggles every 40.25 ns from 60 ns to the end, 51 times.
* A toggle pair takes 80.5 ns, so each direction steps 0.5 ns against the
* reference and 0.21 of a cycle against the PLL, through 20 phases or more.
vsel ssel vss pulse(0 {vdd} 60n 100p 100p {tstep-100p} {2*tstep})
rsel ssel sel 1k
ven sen vss pulse(0 {vdd} 50n 100p 100p 10u 20u)
ren sen en 1k

* SUPPLIES
vvss vss 0 0
vsw vdd_sw vss {vdd}
vsp vdd_sp vss {vdd}

* SWITCH, SPINE AND ARRAY
* Both PLL-side enable flops start at 1, the state a stopped oscillator can leave them in.
xsw vdd_sw vss clk_pll clk_ref sel en sw_out clk_switch
xsp vdd_sp vss sw_out arr spine
xload arr vss sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4 $ array, 1 pF at 2 fF/um2
.ic v(xsw.qp1)={vdd} v(xsw.qp2)={vdd}
+ v(xsw.p1_s)=0 v(xsw.p2_s)=0 v(xsw.p1_b)=0 v(xsw.p2_b)=0

* SWITCH UNDER PLL_CTRL
* pll_ctrl runs in Icarus (rtl/pll_ctrl_switch_cosim.sv) from the deck's own
* reference, a div at the reference rate and a reset of three reference
* cycles, and drives en and sel_pll through kit buffers. After power-up it
* holds lock while the PLL clock stops from 150 to 400 ns and div from 150 to 400 ns,
* then goes through ten disables in lock, 12 reference cycles apart, and five
* resets in lock, 10 reference cycles apart.
.param tstop={50.3n+123*tpll+0.75*tpll} tstart={50.3n+432*tpll}
vpllb spllb_free vss pulse(0 {vdd} 50.3n {tedge} {tedge} {tpll/2-tedge} {tpll})
vpllc spllb_late vss pulse(0 {vdd} {tstart} {tedge} {tedge} {tpll/2-tedge} {tpll})
bpllb spllb vss v=v(spllb_free)*(1-u(time-tstop))+v(spllb_late)
rpllb spllb clk_pllb 500
vdivb sdivb_free vss pulse(0 {vdd} 4n 100p 100p 3n {tref})
bdivb sdivb vss v=v(sdivb_free)*(1-u(time-150n)+u(time-400n))
rdivb sdivb divb 500
* The resets in lock come from this source and not from the shell, so that
* each falls at an exact phase of the ideal PLL clock, which the shell never
* sees. Each falls about 34 ns after the shell forces LOCKED, about 11 ns after
* the spine end has taken the PLL clock, at 0.1, 0.3, 0.5, 0.7 and 0.9 of a PLL
* period after the start of a PLL rise. It is held low for three reference
* cycles and released 0.9 to 1.6 ns before a rising reference edge, so that the
* bias wait and the next forced lock come 10 reference cycles after the last.
.param treset = 30n
.param treset0={50.3n+1990.1*tpll} treset1={50.3n+2114.3*tpll} treset2={50.3n+2237.5*tpll}
.param treset3={50.3n+2361.7*tpll} treset4={50.3n+2484.9*tpll}
vrstb srstb vss pwl(0 0 25n 0 25.1n {vdd}
+ {treset0} {vdd} {treset0+100p} 0 {treset0+treset} 0 {treset0+treset+100p} {vdd}
+ {treset1} {vdd} {treset1+100p} 0 {treset1+treset} 0 {treset1+treset+100p} {vdd}
+ {treset2} {vdd} {treset2+100p} 0 {treset2+treset} 0 {treset2+treset+100p} {vdd}
+ {treset3} {vdd} {treset3+100p} 0 {treset3+treset} 0 {treset3+treset+100p} {vdd}
+ {treset4} {vdd} {treset4+100p} 0 {treset4+treset} 0 {treset4+treset+100p} {vdd})
arefin [clk_ref] [ref_d] logic_in
adivin [divb] [div_d] logic_in
arstin [srstb] [rst_d] logic_in
alogic [ref_d div_d rst_d] [enb_d sel_d preset_d locked_d] logic
.model logic d_cosim simulation="ivlng" delay=300p sim_args=["$ROOT/build/rtl/pll_ctrl_switch_cosim.vvp"]
aoutputs [enb_d sel_d] [enb_a sel_a] logic_out
.model logic_in adc_bridge (in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12)
.model logic_out dac_bridge (out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=50p t_fall=50p)
xenbuffer enb_a vss vss vdd_lg vdd_lg enb sky130_fd_sc_hd__inv_2 $ the shell sends en inverted
xselbuffer sel_a vss vss vdd_lg vdd_lg selb sky130_fd_sc_hd__buf_2
vlg vdd_lg vss {vdd}
vswb vdd_swb vss {vdd}
vspb vdd_spb vss {vdd}
xswb vdd_swb vss clk_pllb clk_ref selb enb sw_outb clk_switch
xspb vdd_spb vss sw_outb arrb spine
xloadb arrb vss sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4 $ array, 1 pF at 2 fF/um2
* The PLL-side flops start at 1 and the reference-side flops at 0, the worst
* state at power-up.
.ic v(xswb.qp1)={vdd} v(xswb.qp2)={vdd}
+ v(xswb.p1_s)=0 v(xswb.p2_s)=0 v(xswb.p1_b)=0 v(xswb.p2_b)=0
+ v(xswb.qr1)=0 v(xswb.qr2)=0 v(xswb.r1_s)={vdd} v(xswb.r2_s)={vdd}
+ v(xswb.r1_m)=0 v(xswb.r2_m)=0 v(xswb.r1_b)={vdd} v(xswb.r2_b)={vdd}

.control
set num_threads=1
option klu
set wr_singlescale
set wr_vecnames
option method=trap

* TRANSIENT
* Device bypass moves the pulse widths at the spine ends by less than 0.4 ps
* and saves 12 to 19 % of the CPU time. The step ceiling stays at 12 ps. The
* bridges to pll_ctrl take their inputs at time points, so an en fall moves by
* up to a step, and with 24 ps steps two of the ten disable phases came within
* 0.02 of a PLL period of each other. The run ends 8 ns after en falls at the
* release of the last reset.
option bypass=1
tran 10p 2105n 0 12p
wrdata spine_end.txt v(arr) v(sel) v(vdd_sp) v(arrb) v(selb) v(enb) v(clk_pllb) v(clk_ref) v(srstb)

let half = v(vdd_sp)[0]/2
set h = $&half

* POWER-UP UNDER PLL_CTRL
let ref_start = -1
meas tran ref_start when v(arrb)=$h rise=1

* STEADY PLL PATH
* The first hand-over to the PLL ends within 25 ns of the select change at 60 ns.
let clk_rise = -1
let clk_fall = -1
let out_rise = -1
let out_fall = -1
let end_rise = -1
let end_fall = -1
let end_next = -1
let i_switch = 1
let i_spine = 1
meas tran clk_rise when v(clk_pll)=$h rise=1 td=90n
meas tran out_rise when v(sw_out)=$h rise=1 td=$&clk_rise
meas tran clk_fall when v(clk_pll)=$h fall=1 td=$&clk_rise
meas tran out_fall when v(sw_out)=$h fall=1 td=$&clk_fall
meas tran end_rise when v(arr)=$h rise=1 td=90n
meas tran end_fall when v(arr)=$h fall=1 td=$&end_rise
meas tran end_next when v(arr)=$h rise=1 td=$&end_fall
meas tran i_switch avg i(vsw) from=88n to=100n
meas tran i_spine avg i(vsp) from=88n to=100n

* CHECK EVERY MEASURE
if ref_start < 0
  echo "error: reference never reached the spine end under pll_ctrl after power-up"
  quit 1
end
if clk_rise < 0 | clk_fall < 0 | out_rise < 0 | out_fall < 0
  echo "error: PLL path delay not measured"
  quit 1
end
if end_rise < 0 | end_fall < 0 | end_next < 0
  echo "error: spine end edges not measured"
  quit 1
end
if end_next - end_rise > 2*tpll
  echo "error: the spine end does not carry the PLL clock at 90 ns"
  quit 1
end
if i_switch > 0 | i_spine > 0
  echo "error: supply current not measured"
  quit 1
end

* FIGURES
let clk_to_out_ps = 1e12*(out_rise - clk_rise)
if out_fall - clk_fall > out_rise - clk_rise
  let clk_to_out_ps = 1e12*(out_fall - clk_fall)
end
let end_duty_pct = 100*(end_fall - end_rise)/(end_next - end_rise)
let switch_mw = -1e3*i_switch*v(vdd_sw)[0]
let spine_mw = -1e3*i_spine*v(vdd_sp)[0]
let ref_start_ns = 1e9*ref_start
echo "clk_to_out_ps = $&clk_to_out_ps"
echo "end_duty_pct = $&end_duty_pct"
echo "switch_mw = $&switch_mw"
echo "spine_mw = $&spine_mw"
echo "ref_start_ns = $&ref_start_ns"

.endc

.end
