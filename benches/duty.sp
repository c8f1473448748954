ravel-clk duty: oscillator, output buffer, clock switch and spine, 1.2 GHz in every sample, 0.8 and 1.0 GHz too in sample 1 and the nominal run

.param vring=1.1
.param viosc={0.37*vdd}
.csparam supply={vdd}
.csparam sampled={mc_mm_switch}

* SUPPLIES
* The kit buffers stand for the logic and have their own supply.
vcore vdd 0 {vdd}
vlogic vddl 0 {vdd}

* CONTROLS
* sel_pll = 1 routes the oscillator to the spine. The prescaler divides by 2 (r0 low, mi low).
vhigh highs 0 {vdd}
vlow lows 0 0
xenbuffer highs 0 0 vddl vddl en sky130_fd_sc_hd__buf_2
xselbuffer highs 0 0 vddl vddl sel_pll sky130_fd_sc_hd__buf_2
xr0 lows 0 0 vddl vddl r0 sky130_fd_sc_hd__buf_2
xmi1 lows 0 0 vddl vddl mi1 sky130_fd_sc_hd__buf_2
xpresetbuffer lows 0 0 vddl vddl preset sky130_fd_sc_hd__buf_2

* REFERENCE
vreference refs 0 pulse(0 {vdd} 2n 50p 50p 4.95n 10n)
xrefbuffer refs 0 0 vddl vddl ref sky130_fd_sc_hd__buf_2

* BAND BITS
* The search sets these sources with alter.
vb0 b0s 0 0
vb1 b1s 0 0
vb2 b2s 0 0
vb3 b3s 0 0
vb4 b4s 0 0
xb0 b0s 0 0 vddl vddl b0 sky130_fd_sc_hd__buf_2
xb1 b1s 0 0 vddl vddl b1 sky130_fd_sc_hd__buf_2
xb2 b2s 0 0 vddl vddl b2 sky130_fd_sc_hd__buf_2
xb3 b3s 0 0 vddl vddl b3 sky130_fd_sc_hd__buf_2
xb4 b4s 0 0 vddl vddl b4 sky130_fd_sc_hd__buf_2

* CONTROL VOLTAGE
* 13.7 kOhm is the filter R1, and 2 pF stands for C2.
vvc vcs 0 0.85
rvc vcs vctrl 13.7k
cvc vctrl 0 2p

* OSCILLATOR
* The pump's input diode takes ib_cp.
xbias vdd 0 en ib_vco ib_cp ib_cml bias_beta
xcpload ib_cp ib_cp 0 0 sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xv2i vdd 0 en vctrl ib_vco iosc preset vco_v2i
xring vdd 0 iosc p1 n1 p2 n2 p3 n3 vco_ring
xband vdd 0 b0 b1 b2 b3 b4 p1 n1 p2 n2 p3 n3 vco_band

* RING LOADS
* Of the divider only the prescaler and its two converters load the ring, so cells 2 and 3 and
* div_ext are left out, with 5 fF standing for the clock input of cell 2. Leaving them out also
* shifts the mismatch draws of the devices listed after them, so a sample here is another draw
* than the sample of the same number in a deck with the whole divider.
xprescaler vdd 0 ib_cml p1 n1 r0 mi1 op on mop mon cml_div23
xclock2 vdd 0 op on clk2 cml2cmos
xdivout vdd 0 mop mon div cml2cmos_dc
cclk2 clk2 0 5f
cdiv div 0 5f
xpfdload div 0 0 vdd vdd pfd_in sky130_fd_sc_hd__inv_1
xbuffer vdd 0 p2 n2 clk_pll cml2cmos
xdummy vdd 0 p3 n3 dummy_out cml2cmos

* CLOCK SWITCH, SPINE AND ARRAY
xswitch vdd 0 clk_pll ref sel_pll en clk_mux clk_switch
xspine vdd 0 clk_mux clk_out spine
carray clk_out 0 1p

* START
* The ring nodes start at the running mean of the end bands (vring), with stage 1 pulled apart
* to start the oscillation, so that the coupling capacitors of the divider, buffer and dummy hold
* their running charge from the first cycle. The ring's foot starts at its running mean (viosc) too,
* because from the operating point alone iosc sits some 0.3 V low, and its jump kicks the large
* mirror gate in vco_v2i, after which the period drifts by several percent over 60 ns.
.ic v(p1)={vring+0.05} v(n1)={vring-0.05} v(p2)={vring} v(n2)={vring} v(p3)={vring} v(n3)={vring}
.ic v(iosc)={viosc}
* The switch starts with the oscillator selected, as after a hand-over.
.ic v(xswitch.qp1)={vdd} v(xswitch.qp2)={vdd} v(xswitch.p1_s)=0 v(xswitch.p2_s)=0 v(xswitch.p1_b)=0 v(xswitch.p2_b)=0
.ic v(xswitch.qr1)=0 v(xswitch.qr2)=0 v(xswitch.r1_s)={vdd} v(xswitch.r2_s)={vdd} v(xswitch.r1_b)={vdd} v(xswitch.r2_b)={vdd}

* CONVERTER BIAS NODES
* The inputs behind the coupling capacitors have no DC path but their 370 kOhm resistors, and at hot
* corners with low passives the first Newton steps sent them far enough to overflow the resistor
* model. The nodesets hold them at mid-rail until the operating point is found.
.nodeset v(xclock2.a)={vdd/2} v(xclock2.b)={vdd/2} v(xclock2.vb)={vdd/2}
.nodeset v(xbuffer.a)={vdd/2} v(xbuffer.b)={vdd/2} v(xbuffer.vb)={vdd/2}
.nodeset v(xdummy.a)={vdd/2} v(xdummy.b)={vdd/2} v(xdummy.vb)={vdd/2}

.control
set num_threads=1

* SOLVER
* KLU keeps the default dynamic gmin stepping, which falls back to true gmin stepping at ss and ff.
* Plain gmin stepping (gminsteps=10) is never set, because under KLU it goes on to source stepping,
* which fails on some mismatch samples with a singular matrix at xclock2.a. noopiter skips the plain
* Newton start, which converged in only 8 of 184 operating points over 16 samples at each of tt, ss
* and ff. A reset drops every option, so they are set again after each one.
option method=trap
option klu
option noopiter
set xtrtol=7

* TARGETS
* A fixed edge error of so many ps weighs most as a share of the period at 1.2 GHz, so the mismatch
* samples run at 1.2 GHz alone. The nominal run and sample 1 also run 0.8 and 1.0 GHz, from the middle
* out, so that the correction learnt at 1.0 GHz serves the other two.
let target = vector(3)
let target[0] = 1.0e9
let target[1] = 0.8e9
let target[2] = 1.2e9
let order = vector(3)
let count = 3
let seed = 1
if $?rndseed
  let seed = $rndseed
end
if (sampled > 0) & (seed > 1)
  let order[0] = 2
  let count = 1
end
let measured = vector(3)*0
let reached = vector(3)
let duty = vector(3)
let dutybuffer = vector(3)
let dutyswitch = vector(3)

* SETTINGS
* The start means are those of the end bands, so the spine end settles over about 10 periods. The
* window then spans 8 periods, four cycles of the prescaler, whose kickback repeats every 2 periods.
let fend = vector(2)
let settleperiods = 10
let periods = 8
let kvco = 0.2
let tolerance = 0.01
let ratio = 1

* WORK VARIABLES
* Every vector is made here, before the first run, so that it lives in the constants plot
* and outlasts destroy all.
let index = 0
let position = 0
let side = 0
let ftarget = 0
let aim = 0
let code = 0
let bit = 0
let level = 0
let tend = 0
let tmax = 0
let first = 0
let last = 0
let meanring = 0
let meanfoot = 0
let ringsum = 0
let footsum = 0
let periodstep = 0
let fline = 0
let fpredict = 0
let f85 = 0
let next = 0
let vneed = 0
let fnext = 0
let vnow = 0
let vlast = 0
let flast = 0
let lastcode = 0
let slope = 0
let runs = 0
let done = 0
let lastrise = 0
let tlast = 0
let short = 0
let ta = 0
let tb = 0
let half = 0
let settle = 0
let node = 0
let k = 0
let trise = 0
let tfall = 0
let tfirst = 0
let sumhigh = 0
let dutynow = 0
let fout = 0
let error = 0
let spineduty = 0
let bufferduty = 0
let switchduty = 0
let ringmean = 0
let footmean = 0
let tcheck = 0
let tnow = 0
let interval = 0
let points = 0
let rises = 0
let needed = 0
let halted = 0

* END BANDS
* Short runs of bands 0 and 31 at 0.85 V give the period line of the bank and the running means
* that the later runs start from. Each steps 50 times a period of its band at ff, the fastest corner
* (0.75 and 1.7 GHz).
while side < 2
  let code = 31*side
  let bit = side*supply
  alter vb0 = $&bit
  alter vb1 = $&bit
  alter vb2 = $&bit
  alter vb3 = $&bit
  alter vb4 = $&bit
  alter vvc = 0.85
  let tend = 6/(0.45e9 + side*0.55e9)
  let tmax = 1/(50*(0.75e9 + side*0.95e9))

  * The run is halted once rise 5 is in, since tend allows for the slowest band 0. The halts count
  * time points, because a stop on time sets a breakpoint that moves the points. tend stays the
  * stop time, so the run keeps the time step of a whole run.
  let interval = floor(tend/(20*tmax))
  let tcheck = interval
  let needed = 5
  stop after $&tcheck
  tran $&tmax $&tend 0 $&tmax
  let halted = 1
  while halted > 0
    delete all
    let gap = v(p1) - v(n1)
    let points = length(gap)
    let crossed = (gap[1,points-1] ge 0)*(gap[0,points-2] lt 0)
    let rises = mean(crossed)*(points - 1)
    let tnow = time[points-1]
    let halted = 0
    if (rises < needed - 0.5) & (tnow < tend - tmax/2)
      let halted = 1
      let tcheck = points + interval
      stop after $&tcheck
      resume
    end
  end
  if rises < needed - 0.5
    echo "error: duty: band $&code does not oscillate at 0.85 V"
    quit 1
  end
  let first = -1
  let last = -1
  let meanring = -1
  let meanfoot = -1
  meas tran first when v(p1)=v(n1) rise=2
  meas tran last when v(p1)=v(n1) rise=5
  if (first <= 0) | (last <= first)
    echo "error: duty: band $&code does not oscillate at 0.85 V"
    quit 1
  end
  let ring = (v(p1) + v(n1) + v(p2) + v(n2) + v(p3) + v(n3))/6
  meas tran meanring avg ring from=$&first to=$&last
  meas tran meanfoot avg v(iosc) from=$&first to=$&last
  if (meanring <= 0) | (meanfoot <= 0)
    echo "error: duty: running means of band $&code not measured"
    quit 1
  end
  let fend[side] = 3/(last - first)
  let ringsum = ringsum + meanring
  let footsum = footsum + meanfoot
  destroy all

  * Band 31 starts from the running means of band 0, which lie within a few mV of its own, so that
  * its three periods are read nearly settled. Started from the defaults instead, band 31 read slow,
  * and at tt every first run at 1.2 GHz landed 1.1 to 1.9 % high and ran again.
  if side = 0
    alterparam vring = $&meanring
    alterparam viosc = $&meanfoot
    reset
    option method=trap
    option klu
    option noopiter
    set xtrtol=7
  end
  let side = side + 1
end
let ringmean = ringsum/2
let footmean = footsum/2
alterparam vring = $&ringmean
alterparam viosc = $&footmean
reset
option method=trap
option klu
option noopiter
set xtrtol=7
let periodstep = (1/fend[0] - 1/fend[1])/31
if periodstep <= 0
  echo "error: duty: band 31 is not faster than band 0"
  quit 1
end

while position < count
  let index = order[position]
  let ftarget = target[index]

  * BAND AND VCTRL
  * The band comes from the period line, corrected by what the earlier duty runs showed, and vctrl
  * from KVCO/f = 0.2 per volt. A miss of more than 1 % moves to the band that the run predicts if
  * vctrl would otherwise leave 0.7 to 1.0 V, since calibration leaves vctrl near the preset, and
  * else steps vctrl again, by a secant once two runs on the band are known.
  let aim = ftarget/ratio
  let code = floor((1/fend[0] - 1/aim)/periodstep + 0.5)
  if code < 0
    let code = 0
  end
  if code > 31
    let code = 31
  end
  let fpredict = ratio/(1/fend[0] - code*periodstep)
  let vnow = 0.85 + (ftarget/fpredict - 1)/kvco
  let runs = 0
  let done = 0
  let lastcode = -1
  while done = 0
    let runs = runs + 1
    if vnow < 0.45
      let vnow = 0.45
    end
    if vnow > 1.25
      let vnow = 1.25
    end

    * DUTY RUN
    let bit = code - 2*floor(code/2)
    let level = bit*supply
    alter vb0 = $&level
    let bit = floor(code/2) - 2*floor(code/4)
    let level = bit*supply
    alter vb1 = $&level
    let bit = floor(code/4) - 2*floor(code/8)
    let level = bit*supply
    alter vb2 = $&level
    let bit = floor(code/8) - 2*floor(code/16)
    let level = bit*supply
    alter vb3 = $&level
    let bit = floor(code/16)
    let level = bit*supply
    alter vb4 = $&level
    alter vvc = $&vnow
    let tmax = 1/(50*ftarget)
    let tend = (settleperiods + periods + 2)/(0.93*ftarget)
    let half = supply/2
    let settle = settleperiods/ftarget
    let lastrise = periods + 1

    * The run is halted, as the end bands are, once each of the three nodes has the last rise of its
    * window. Each node counts its rises from settle on, so the buffer and the switch can need one
    * period more than the spine end.
    let interval = floor(tend/(40*tmax))
    let tcheck = floor(settle/tmax)
    stop after $&tcheck
    tran $&tmax $&tend 0 $&tmax
    let halted = 1
    while halted > 0
      delete all
      let points = length(time)
      let late = time[1,points-1] gt settle
      let above = v(clk_out) - half
      let crossed = (above[1,points-1] ge 0)*(above[0,points-2] lt 0)*late
      let rises = mean(crossed)*(points - 1)
      let above = v(clk_pll) - half
      let crossed = (above[1,points-1] ge 0)*(above[0,points-2] lt 0)*late
      if mean(crossed)*(points - 1) < rises
        let rises = mean(crossed)*(points - 1)
      end
      let above = v(clk_mux) - half
      let crossed = (above[1,points-1] ge 0)*(above[0,points-2] lt 0)*late
      if mean(crossed)*(points - 1) < rises
        let rises = mean(crossed)*(points - 1)
      end
      let tnow = time[points-1]
      let halted = 0
      if (rises < lastrise - 0.5) & (tnow < tend - tmax/2)
        let halted = 1
        let tcheck = points + interval
        stop after $&tcheck
        resume
      end
    end
    let tlast = -1
    let short = 0
    if rises > lastrise - 0.5
      meas tran tlast when v(clk_out)=$&half rise=$&lastrise td=$&settle
    end

    * A run far below its target ends before the window does. It then gives its
    * frequency from three early periods and runs again.
    if tlast < 0
      let ta = -1
      let tb = -1
      meas tran ta when v(clk_out)=$&half rise=3
      meas tran tb when v(clk_out)=$&half rise=6
      if (ta < 0) | (tb <= ta)
        echo "error: duty: no clock at the spine end on band $&code at vctrl $&vnow V"
        quit 1
      end
      let fout = 3/(tb - ta)
      let short = 1
    else
      let node = 0
      while node < 3
        let sumhigh = 0
        let tfirst = -1
        let k = 1
        while k <= periods + 1
          let trise = -1
          let tfall = -1
          if node = 0
            meas tran trise when v(clk_out)=$&half rise=$&k td=$&settle
          end
          if node = 1
            meas tran trise when v(clk_pll)=$&half rise=$&k td=$&settle
          end
          if node = 2
            meas tran trise when v(clk_mux)=$&half rise=$&k td=$&settle
          end
          if trise < 0
            echo "error: duty: rise $&k missing at node $&node"
            quit 1
          end
          if k = 1
            let tfirst = trise
          end
          if k <= periods
            if node = 0
              meas tran tfall when v(clk_out)=$&half fall=1 td=$&trise
            end
            if node = 1
              meas tran tfall when v(clk_pll)=$&half fall=1 td=$&trise
            end
            if node = 2
              meas tran tfall when v(clk_mux)=$&half fall=1 td=$&trise
            end
            if tfall <= trise
              echo "error: duty: fall $&k missing at node $&node"
              quit 1
            end
            let sumhigh = sumhigh + tfall - trise
          end
          let k = k + 1
        end
        let dutynow = 100*sumhigh/(trise - tfirst)
        if node = 0
          let fout = periods/(trise - tfirst)
          let duty[index] = dutynow
        end
        if node = 1
          let dutybuffer[index] = dutynow
        end
        if node = 2
          let dutyswitch[index] = dutynow
        end
        let node = node + 1
      end
    end
    destroy all

    let error = fout/ftarget - 1
    echo "duty: run $&runs for $&ftarget Hz on band $&code at vctrl $&vnow V gave $&fout Hz"
    if ((abs(error) <= tolerance) & (short = 0)) | (runs >= 4)
      let done = 1
    else
      let f85 = fout/(1 + kvco*(vnow - 0.85))
      let next = code + floor((1/f85 - 1/ftarget)/periodstep + 0.5)
      if next < 0
        let next = 0
      end
      if next > 31
        let next = 31
      end
      let vneed = vnow + (ftarget - fout)/(kvco*fout)
      if (next <> code) & (abs(vneed - 0.85) > 0.15)
        let fnext = 1/(1/f85 - (next - code)*periodstep)
        let vnow = 0.85 + (ftarget/fnext - 1)/kvco
        let code = next
        let lastcode = -1
      else
        let slope = kvco*fout
        if lastcode = code
          if (vnow - vlast)*(fout - flast) > 0
            let slope = (fout - flast)/(vnow - vlast)
          end
        end
        let lastcode = code
        let vlast = vnow
        let flast = fout
        let vnow = vnow + (ftarget - fout)/slope
      end
    end
  end
  if short = 1
    echo "error: duty: $&ftarget Hz not reached, the last run ended before its window"
    quit 1
  end
  let fline = 1/(1/fend[0] - code*periodstep)
  let ratio = fout/(fline*(1 + kvco*(vnow - 0.85)))
  let reached[index] = fout
  let error = 100*(fout/ftarget - 1)
  if abs(error) > 3
    echo "error: duty: $&ftarget Hz missed by $&error %"
    quit 1
  end
  if abs(error) > 1
    echo "duty: $&ftarget Hz reached only within $&error %"
  end
  let spineduty = duty[index]
  let bufferduty = dutybuffer[index]
  let switchduty = dutyswitch[index]
  echo "duty: $&fout Hz on band $&code at vctrl $&vnow V after $&runs runs, duty at buffer $&bufferduty, switch $&switchduty, spine end $&spineduty %"
  let measured[index] = 1
  let position = position + 1
end

* FIGURES
let worst = 50
let index = 0
while index < 3
  if measured[index] > 0
    if abs(duty[index] - 50) >= abs(worst - 50)
      let worst = duty[index]
    end
  end
  let index = index + 1
end
if measured[2] = 0
  echo "error: duty: 1.2 GHz was not measured"
  quit 1
end
if measured[0] > 0
  let f0p8 = reached[1]/1e9
  let f1p0 = reached[0]/1e9
  let d0p8 = duty[1]
  let d1p0 = duty[0]
  let b0p8 = dutybuffer[1]
  let b1p0 = dutybuffer[0]
  let s0p8 = dutyswitch[1]
  let s1p0 = dutyswitch[0]
  echo "duty_0p8_pct = $&d0p8"
  echo "duty_1p0_pct = $&d1p0"
  echo "f_0p8_ghz = $&f0p8"
  echo "f_1p0_ghz = $&f1p0"
  echo "buffer_0p8_pct = $&b0p8"
  echo "buffer_1p0_pct = $&b1p0"
  echo "switch_0p8_pct = $&s0p8"
  echo "switch_1p0_pct = $&s1p0"
end
let f1p2 = reached[2]/1e9
let d1p2 = duty[2]
let b1p2 = dutybuffer[2]
let s1p2 = dutyswitch[2]
echo "duty_1p2_pct = $&d1p2"
echo "f_1p2_ghz = $&f1p2"
echo "buffer_1p2_pct = $&b1p2"
echo "switch_1p2_pct = $&s1p2"
echo "duty_pct = $&worst"
.endc

.end
