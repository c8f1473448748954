ravel-clk duty: oscillator, output buffer, clock switch and spine at 0.8, 1.0 and 1.2 GHz, under mismatch

.include $ROOT/circuits/div_chain.sp

.param mc_mm_switch=1
.param vring=1.1
.csparam supply={vdd}

* SUPPLIES
* The kit buffers stand for the logic and have their own supply.
vcore vdd 0 {vdd}
vlogic vddl 0 {vdd}

* CONTROLS
* Ratio 8 keeps all three divider cells running. sel_pll = 1 routes the oscillator to the spine.
vhigh highs 0 {vdd}
vlow lows 0 0
xenbuffer highs 0 0 vddl vddl en sky130_fd_sc_hd__buf_2
xselbuffer highs 0 0 vddl vddl sel_pll sky130_fd_sc_hd__buf_2
xr0 lows 0 0 vddl vddl r0 sky130_fd_sc_hd__buf_2
xr1 lows 0 0 vddl vddl r1 sky130_fd_sc_hd__buf_2
xr2 lows 0 0 vddl vddl r2 sky130_fd_sc_hd__buf_2
xr3 highs 0 0 vddl vddl r3 sky130_fd_sc_hd__buf_2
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
xdivider vdd 0 ib_cml p1 n1 r0 r1 r2 r3 div div_chain
xpfdload div 0 0 vdd vdd pfd_in sky130_fd_sc_hd__inv_1
xbuffer vdd 0 p2 n2 clk_pll cml2cmos
xdummy vdd 0 p3 n3 dummy_out cml2cmos

* CLOCK SWITCH, SPINE AND ARRAY
xswitch vdd 0 clk_pll ref sel_pll en clk_mux clk_switch
xspine vdd 0 clk_mux clk_out spine
carray clk_out 0 1p

* START
* The ring nodes start at the running mean of the end bands (vring), with stage 1 pulled apart
* to start the oscillation. The coupling capacitors of the divider, buffer and dummy then hold
* their running charge from the first cycle instead of settling over about 40 ns.
* The switch starts with the oscillator selected, as after a hand-over.
.ic v(p1)={vring+0.05} v(n1)={vring-0.05} v(p2)={vring} v(n2)={vring} v(p3)={vring} v(n3)={vring}
.ic v(xswitch.qp1)={vdd} v(xswitch.qp2)={vdd} v(xswitch.p1_s)=0 v(xswitch.p2_s)=0 v(xswitch.p1_b)=0 v(xswitch.p2_b)=0
.ic v(xswitch.qr1)=0 v(xswitch.qr2)=0 v(xswitch.r1_s)={vdd} v(xswitch.r2_s)={vdd} v(xswitch.r1_b)={vdd} v(xswitch.r2_b)={vdd}

.control
set num_threads=1
option method=trap

* SETTINGS
* Targets run from the middle out, so that the drift learnt at 1.0 GHz serves the other two.
let target = vector(3)
let target[0] = 1.0e9
let target[1] = 0.8e9
let target[2] = 1.2e9
let fband = vector(32)*0
let reached = vector(3)
let duty = vector(3)
let dutybuffer = vector(3)
let dutyswitch = vector(3)
let settleperiods = 8
let periods = 22
let ratio = 1
let meansum = 0

* WORK VARIABLES
* Every vector is made here, before the first run, so that it lives in the constants plot
* and outlasts destroy all.
let index = 0
let ftarget = 0
let aim = 0
let code = 0
let next = 0
let step = 0
let periodstep = 0
let tries = 0
let searching = 0
let pending = 0
let fexpected = 0
let fhigh = 0
let bit = 0
let level = 0
let tend = 0
let tmax = 0
let first = 0
let last = 0
let meanp = 0
let meann = 0
let ringmean = 0
let fbest = 0
let vnow = 0
let vlast = 0
let flast = 0
let vnext = 0
let slope = 0
let finals = 0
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

while index < 3
  let ftarget = target[index]
  let aim = ftarget/ratio

  * BAND SEARCH
  * Short runs at vctrl = 0.85 V. The period is close to linear in the band code, so after
  * the two end bands each step jumps to the code that this line predicts.
  let tries = 0
  let searching = 1
  while searching > 0
    let pending = 0
    if fband[0] = 0
      let code = 0
      let fexpected = 0.45e9
      let fhigh = 1.0e9
      let pending = 1
    else
      if fband[31] = 0
        let code = 31
        let fexpected = 1.0e9
        let fhigh = 2.4e9
        let pending = 1
      end
    end
    if pending = 0
      if tries = 0
        let periodstep = (1/fband[0] - 1/fband[31])/31
        let code = floor((1/fband[0] - 1/aim)/periodstep + 0.5)
        if code < 0
          let code = 0
        end
        if code > 31
          let code = 31
        end
      end
      if fband[code] = 0
        let fexpected = 0.8*aim
        let fhigh = 1.3*aim
        let pending = 1
      end
    end

    if pending = 1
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
      alter vvc = 0.85
      let tend = 7/fexpected
      let tmax = 1/(55*fhigh)
      tran $&tmax $&tend 0 $&tmax
      let first = -1
      let last = -1
      let meanp = -1
      let meann = -1
      meas tran first when v(p1)=v(n1) rise=3
      meas tran last when v(p1)=v(n1) rise=6
      meas tran meanp avg v(p2) from=$&first to=$&last
      meas tran meann avg v(n2) from=$&first to=$&last
      if (first > 0) & (last > first) & (meanp > 0) & (meann > 0)
        let fband[code] = 3/(last - first)
        let meansum = meansum + meanp + meann
      else
        echo "error: duty: band $&code does not oscillate at 0.85 V"
        quit 1
      end
      destroy all

      * The ring starts from the running mean of the end bands from here on.
      if code = 31
        let ringmean = meansum/4
        alterparam vring = $&ringmean
        reset
      end
    end

    if (pending = 0) | (code = 31)
      if (fband[0] > 0) & (fband[31] > 0)
        let tries = tries + 1
        let periodstep = (1/fband[0] - 1/fband[31])/31
        let step = floor((1/fband[code] - 1/aim)/periodstep + 0.5)
        let next = code + step
        if next < 0
          let next = 0
        end
        if next > 31
          let next = 31
        end
        if (next = code) | (tries > 3)
          let searching = 0
        else
          if fband[next] > 0
            if abs(fband[next]/aim - 1) < abs(fband[code]/aim - 1)
              let code = next
            end
            let searching = 0
          else
            let code = next
          end
        end
      end
    end
  end
  let fbest = fband[code]
  echo "duty: target $&ftarget Hz, band $&code runs $&fbest Hz at 0.85 V in short runs"

  * DUTY RUNS
  * vctrl takes one step at KVCO/f = 0.2 per volt from the short run, scaled by the drift
  * that the earlier duty runs showed. The bias of the ring drifts for tens of ns after a start,
  * so the frequency is judged at the spine end over the duty window. A miss of more than 1 %
  * reruns with vctrl stepped again, by a secant once two runs are known.
  let vnow = 0.85 + (aim/fbest - 1)/0.2
  let finals = 0
  while finals < 3
    let finals = finals + 1
    if vnow < 0.45
      let vnow = 0.45
    end
    if vnow > 1.25
      let vnow = 1.25
    end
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
    let tmax = 1/(55*ftarget)
    let tend = (settleperiods + periods + 3)/(0.9*ftarget)
    tran $&tmax $&tend 0 $&tmax

    let half = supply/2
    let settle = settleperiods/ftarget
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
    destroy all

    let error = fout/ftarget - 1
    if abs(error) <= 0.01
      let finals = 3
    else
      let slope = 0.2*fout
      if finals = 2
        if (vnow - vlast) * (fout - flast) > 0
          let slope = (fout - flast)/(vnow - vlast)
        end
      end
      let vnext = vnow + (ftarget - fout)/slope
      let vlast = vnow
      let flast = fout
      let vnow = vnext
      if finals = 3
        let vnow = vlast
      end
    end
  end
  let ratio = fout/(fbest*(1 + 0.2*(vnow - 0.85)))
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
  echo "duty: $&fout Hz on band $&code at vctrl $&vnow V, duty at buffer $&bufferduty, switch $&switchduty, spine end $&spineduty %"
  let index = index + 1
end

* FIGURES
let worst = duty[0]
let index = 1
while index < 3
  if abs(duty[index] - 50) > abs(worst - 50)
    let worst = duty[index]
  end
  let index = index + 1
end
let f0p8 = reached[1]/1e9
let f1p0 = reached[0]/1e9
let f1p2 = reached[2]/1e9
let d0p8 = duty[1]
let d1p0 = duty[0]
let d1p2 = duty[2]
let b0p8 = dutybuffer[1]
let b1p0 = dutybuffer[0]
let b1p2 = dutybuffer[2]
let s0p8 = dutyswitch[1]
let s1p0 = dutyswitch[0]
let s1p2 = dutyswitch[2]
echo "duty_0p8_pct = $&d0p8"
echo "duty_1p0_pct = $&d1p0"
echo "duty_1p2_pct = $&d1p2"
echo "f_0p8_ghz = $&f0p8"
echo "f_1p0_ghz = $&f1p0"
echo "f_1p2_ghz = $&f1p2"
echo "buffer_0p8_pct = $&b0p8"
echo "buffer_1p0_pct = $&b1p0"
echo "buffer_1p2_pct = $&b1p2"
echo "switch_0p8_pct = $&s0p8"
echo "switch_1p0_pct = $&s1p0"
echo "switch_1p2_pct = $&s1p2"
echo "duty_pct = $&worst"
.endc

.end
