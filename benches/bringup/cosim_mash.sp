MASH 1-1 modulator through d_cosim, bring-up at 100 MHz

* SUPPLY
vsupply vdd 0 {vdd}

* DIV CLOCK
* A 10 ns pulse through a kit inverter stands in for the divider output.
.param tperiod=10n tedge=60p trelease=20n
.csparam trelease={trelease} threshold={vdd/2}
vclock clock_in 0 pulse(0 {vdd} 0 {tedge} {tedge} {tperiod/2-tedge} {tperiod})
xdriver clock_in 0 0 vdd vdd div sky130_fd_sc_hd__inv_2
cdiv div 0 4f

* RESET AND RESTART
vreset rst_n 0 pwl(0 0 {trelease} 0 {trelease+tedge} {vdd})
vrestart restart 0 0

* INTO THE DIGITAL SIDE
abridge_in [div rst_n restart] [div_d rst_n_d restart_d] bridge_in
.model bridge_in adc_bridge (in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12)

* MODULATOR
* The record path is passed as +record+PATH because the netlist parser reads
* "name=path" in a model line as an expression. Icarus runs the compiled wrapper with N = 8 and f = 0x1999. The output
* delay of 300 ps is about the clock-to-output of a kit flip-flop at tt.
amash [div_d rst_n_d restart_d] [r3_d r2_d r1_d r0_d] mash
.model mash d_cosim simulation="ivlng" delay=300p
+ sim_args=["$ROOT/build/rtl/mash11_cosim.vvp" "+n=8" "+f=6553" "+record+mash11_ratio.txt"]

* BACK TO ANALOG
abridge_out [r3_d r2_d r1_d r0_d] [r3_a r2_a r1_a r0_a] bridge_out
.model bridge_out dac_bridge (out_low=0 out_high={vdd} out_undef={vdd/2}
+ input_load=1f t_rise=50p t_fall=50p)
xbuffer3 r3_a 0 0 vdd vdd r3 sky130_fd_sc_hd__buf_2
xbuffer2 r2_a 0 0 vdd vdd r2 sky130_fd_sc_hd__buf_2
xbuffer1 r1_a 0 0 vdd vdd r1 sky130_fd_sc_hd__buf_2
xbuffer0 r0_a 0 0 vdd vdd r0 sky130_fd_sc_hd__buf_2

* DIVIDER INPUT LOAD
xload3 r3 0 0 vdd vdd load3 sky130_fd_sc_hd__inv_1
xload2 r2 0 0 vdd vdd load2 sky130_fd_sc_hd__inv_1
xload1 r1 0 0 vdd vdd load1 sky130_fd_sc_hd__inv_1
xload0 r0 0 0 vdd vdd load0 sky130_fd_sc_hd__inv_1
cwire3 r3 0 5f
cwire2 r2 0 5f
cwire1 r1 0 5f
cwire0 r0 0 5f

.control
set num_threads=1
set numdgt=12
option method=trap
tran 5p 400n 0 20p
wrdata cosim_mash_nodes.txt v(div) v(r3) v(r2) v(r1) v(r0)
echo "reset_release_s = $&trelease"

* div edges as ngspice sees them
let edge = 1
let found = 0
while edge <= 40
  let tdiv = -1
  meas tran tdiv when v(div)=$&threshold rise=$&edge
  if tdiv < 0
    echo "missing div edge $&edge"
  else
    let div_edge_$&edge = tdiv
    print div_edge_$&edge
    let found = found + 1
  end
  let edge = edge + 1
end
echo "div_edges = $&found"
if found < 40
  quit 1
end
quit
.endc
.end
