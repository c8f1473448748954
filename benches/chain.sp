ravel-clk chain: whole divider on transistors, every ratio transition among 7 to 14, four input frequencies

.include $ROOT/circuits/div_chain.sp

* fclamp is a little above the oscillator's clamp at each corner as the vco bench measures it (1.36 GHz at ss,
* 1.66 at tt, 2.02 at ff), told apart by the corner's supply. periods is the stop time of a lane. It covers the
* player's sequence (707 input periods from state 12), the divider's delay and the DC-coupled div converter's
* start, since that converter follows the cell's start state and div may start high, with room to spare. Each
* lane is halted once div has risen risesneeded times (below).
* The slow lane sits below the oscillator's lowest floor (0.37 GHz at ss -40 C), because the band search counts
* div on every band. The 0.75 and 1.3 GHz lanes are the divider's required range.
* Only the clamp lane gives the settling figures, so it alone runs at 25 steps an input period. The
* other lanes, which are judged by period length alone, step at most 64 ps, 1/12 of a 1.3 GHz period.
* The limit follows the cell's edges, not the input period. At 139 ps a 0.6 GHz lane lost two input
* periods in ten div periods at ff, and at 64 ps it divided right.
.param fslow=0.35g flow=0.75g fhigh=1.3g fin=1g periods=726 steps=12 clampsteps=25
.param fclamp={vdd < 1.75 ? 1.4g : (vdd < 1.85 ? 1.7g : 2.1g)}
.csparam fslow={fslow} flow={flow} fhigh={fhigh} fclamp={fclamp} periods={periods} steps={steps} clampsteps={clampsteps}
.csparam supply={vdd}

* SUPPLIES
vsupply vdd 0 {vdd}

* BIAS
* The CML tail current comes from the bias block, with the other two outputs into diode loads.
xbias vdd 0 vdd ib_vco ib_cp ib bias_beta
xvcoload ib_vco ib_vco 0 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xcpload ib_cp ib_cp 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* VCO-LIKE INPUT
* The divider row's drive, 0.15 V peak each side about 0.9 V (300 mV differential), through 50 ohm.
* The cell couples it in through its own capacitors.
vinp sp 0 sin(0.9 0.15 {fin})
vinn sn 0 sin(0.9 -0.15 {fin})
rinp sp clkp 50
rinn sn clkn 50

* DIVIDER AND ITS LOAD
xchain vdd 0 ib clkp clkn r0 r1 r2 r3 div div_chain
xpfdload div 0 0 vdd vdd pfd_in sky130_fd_sc_hd__inv_1

* RATIO FLOPS
* Clocked by div, as the modulator's flops are. The wire load is about 200 um of route to the cells.
xflop3 div d3 0 0 vdd vdd q3 sky130_fd_sc_hd__dfxtp_1
xflop2 div d2 0 0 vdd vdd q2 sky130_fd_sc_hd__dfxtp_1
xflop1 div d1 0 0 vdd vdd q1 sky130_fd_sc_hd__dfxtp_1
* Bit 0 is taken on the falling edge of div, as in the modulator, so it is settled before cell 1 takes it.
xdivinvert div 0 0 vdd vdd divb sky130_fd_sc_hd__inv_1
xflop0 divb d0 0 0 vdd vdd q0 sky130_fd_sc_hd__dfxtp_1
xbuffer3 q3 0 0 vdd vdd r3 sky130_fd_sc_hd__buf_2
xbuffer2 q2 0 0 vdd vdd r2 sky130_fd_sc_hd__buf_2
xbuffer1 q1 0 0 vdd vdd r1 sky130_fd_sc_hd__buf_2
xbuffer0 q0 0 0 vdd vdd r0 sky130_fd_sc_hd__buf_2
cwire3 r3 0 10f
cwire2 r2 0 10f
cwire1 r1 0 10f
cwire0 r0 0 10f

* SEQUENCE PLAYER
* An XSPICE state table steps through the sequence on each div edge. Icarus cannot serve here because
* one ngspice process runs one Icarus simulation, and the four frequencies run in turn.
* Bridges and the table get explicit delays because XSPICE defaults to 1 ns.
abridge_in [div] [div_d] bridge_in
.model bridge_in adc_bridge (in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12)
alow low_d pulldown
.model pulldown d_pulldown (load=1e-15)
aplayer [low_d] div_d low_d [d3_d d2_d d1_d d0_d] player
* The player starts at state 12, four periods of its run-in before the sequence proper, since the chain
* divides right from its first div period and the run-in's other twelve only cost time. Starting at state 15
* moved mit_setup_ps at tt by 3 ps, so the four periods stay.
.model player d_state (state_file="$ROOT/tests/cases/chain_states.in" clk_delay=50p reset_delay=50p reset_state=12)
abridge_out [d3_d d2_d d1_d d0_d] [d3_src d2_src d1_src d0_src] bridge_out
.model bridge_out dac_bridge (out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1e-15 t_rise=50p t_fall=50p)
rdata3 d3_src d3 1k
rdata2 d2_src d2 1k
rdata1 d1_src d1 1k
rdata0 d0_src d0 1k

.control
set num_threads=1
* The XSPICE player would pull trtol down to 1 and the step with it.
set xtrtol=7
set wr_singlescale
set wr_vecnames

* LANES
let freqs = vector(4)
let freqs[0] = fslow
let freqs[1] = flow
let freqs[2] = fhigh
let freqs[3] = fclamp
let steptimes = vector(4)*0 + 1/(steps*fhigh)
let steptimes[3] = 1/(clampsteps*fclamp)

* HALT
* The player advances on every div rise, so the last judged edge is rise 70 in every lane (four run-in
* periods and 65 of the sequence). The lane then runs 4 input periods more, so that a move of mi1 just
* before that edge still has the rise of o that must take it. The halts count time points, because a
* stop on time sets a breakpoint that moves the points, and they start after 700 input periods, short
* of the earliest rise 70.
let risesneeded = 70
let extra = 0
let half = supply/2
let checkfrom = 0
let interval = 0
let tcheck = 0
let points = 0
let rises = 0
let tnow = 0
let halted = 0
foreach lane 0 1 2 3
  let f = freqs[$lane]
  let tmax = steptimes[$lane]
  alterparam fin = $&f
  reset
  * reset drops every option set before it, so the solver options follow it.
  option method=trap
  option klu
  let tstop = periods/f
  let checkfrom = floor(700/(f*tmax))
  let interval = floor(1/(f*tmax))
  stop after $&checkfrom
  tran $&tmax $&tstop 0 $&tmax
  let halted = 1
  while halted > 0
    delete all
    let above = v(div) - half
    let points = length(above)
    let crossed = (above[1,points-1] ge 0)*(above[0,points-2] lt 0)
    let rises = mean(crossed)*(points - 1)
    let tnow = time[points-1]
    let halted = 0
    if tnow < tstop - tmax/2
      if rises < risesneeded - 0.5
        let halted = 1
        let tcheck = points + interval
      else
        if extra = 0
          let halted = 1
          let extra = 1
          let tcheck = points + 4*interval
        end
      end
    end
    if halted > 0
      stop after $&tcheck
      resume
    end
  end
  let extra = 0
  wrdata chain_lane$lane v(div) v(r0) v(r1) v(r2) v(r3) v(xchain.mop) v(xchain.mon) v(xchain.xcell1.ckp) v(xchain.xcell1.ckn) v(xchain.clk2) v(xchain.xcell2.sb) v(xchain.clk3) v(xchain.xcell3.sb) v(xchain.op) v(xchain.on) v(xchain.mi1) v(xchain.xcell1.mit)
  echo "lane $lane at $&f Hz written"
end
.endc
.end
