ravel-clk divider: CML 2/3 cell input range at both moduli, 300 mV differential sine

* BLOCKS AROUND THE CELL
* The bias block and the converters come from their own files, so that a configuration listing only the
* cell keeps them as schematics, and one that lists them replaces these copies with its own.
.include $ROOT/circuits/bias_beta.sp
.include $ROOT/circuits/cml2cmos.sp
.include $ROOT/circuits/cml2cmos_dc.sp

* SUPPLIES
.csparam supply = {vdd}
Vdd vdd 0 {vdd}
Vdut vddc 0 {vdd}

* BIAS
* The cell's tail current comes from the bias block, with the other two outputs into diode loads.
Xbias vdd 0 vdd ib_vco ib_cp ib bias_beta
Xvcoload ib_vco ib_vco 0 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xcpload ib_cp ib_cp 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* CLOCK
* 300 mV peak of clkp - clkn through 50 Ohm each side. The sweep sets the frequency with alter.
Vinp sp 0 sin(0.9 0.15 1g 0 0)
Vinn sn 0 sin(0.9 -0.15 1g 0 0)
Rsp sp clkp 50
Rsn sn clkn 50

* MODULUS INPUTS
Vp psrc 0 0
Rp psrc p 1k
Vmi misrc 0 {vdd}
Rmi misrc mi 1k

* CELL AND ITS CONVERTERS
Xdut vddc 0 ib clkp clkn p mi op on mop mon cml_div23
Xout vdd 0 op on out cml2cmos
Xmod vdd 0 mop mon modout cml2cmos_dc
Cout out 0 5f
Cmod modout 0 5f

.control
set num_threads=1
option method=trap
option klu

* SWEEP
* The grid steps 5 % from 1 GHz. Every third point from 1 GHz out to 0.75 and 1.3 GHz is run (0.86 and
* 0.75 GHz, 1.16 and 1.34 GHz), and beyond them each edge is found by bisection on the grid, out to 29
* steps either way. A failing point inside is bisected against the last that passed, so the figures are
* those of a point-by-point sweep unless the range has a gap. A point passes when after 16 settling
* cycles every period of o and of mo over the next 24 input cycles lasts the modulus times the input
* period, within 0.3 of it, at modulus 2 and then at modulus 3. Each run steps at most 1/25 of an input
* period. The settling must not be shortened, because at ff_hot the first failing point above the range
* drifts off slowly after 8 settling cycles, and swallows a cycle in the first judged periods after 16.
let settle = 16
let window = 24
let fstep = 1.05
let fstart = 1e9
let nlimit = 29
let inner = 3
let nlow = floor(ln(0.75e9/fstart)/ln(fstep))
let nhigh = -floor(-ln(1.3e9/fstart)/ln(fstep))
let down = 1
let downfail = -nlimit - 1
let up = 0
let upfail = nlimit + 1
let n = 0
let phase = 0
let points = 0
let pwr = 1e99
let swing = 1e99
let failed = 0
while phase < 4
  let fin = fstart*exp(n*ln(fstep))
  let points = points + 1
  let pass = 1
  let modulus = 2
  while modulus < 4
    let tin = 1/fin
    let tstop = (settle + window + modulus + 3)*tin
    let tbeg = settle*tin
    let tmax = tin/25
    let plevel = (modulus - 2)*supply
    alter @vinp[sin] = [ 0.9 0.15 $&fin 0 0 ]
    alter @vinn[sin] = [ 0.9 -0.15 $&fin 0 0 ]
    alter vp = $&plevel
    tran $&tmax $&tstop 0 $&tmax
    let od = v(op) - v(on)
    let md = v(mop) - v(mon)
    let nedge = window/modulus + 1
    let probe = 0
    while probe < 2
      let k = 1
      let tprev = 0
      while k <= nedge
        let tk = 1e99
        if probe = 0
          meas tran tk when od=0 rise=$&k from=$&tbeg
        else
          meas tran tk when md=0 rise=$&k from=$&tbeg
        end
        if tk > 1e98
          let pass = 0
          break
        end
        if k > 1
          if abs(tk - tprev - modulus*tin) > 0.3*tin
            let pass = 0
            break
          end
        end
        let tprev = tk
        let k = k + 1
      end
      let probe = probe + 1
    end
    if n = 0
      if modulus = 2
        let idut = 1e99
        meas tran idut avg i(vdut) from=$&tbeg to=$&tstop
        if idut < 1e98
          let pwr = -idut*supply*1e3
        end
        let vtop = 1e99
        let vbottom = 1e99
        meas tran vtop max v(op) from=$&tbeg to=$&tstop
        meas tran vbottom min v(op) from=$&tbeg to=$&tstop
        if vtop < 1e98
          if vbottom < 1e98
            let swing = (vtop - vbottom)*1e3
          end
        end
      end
    end
    destroy all
    if pass = 0
      break
    end
    let modulus = modulus + 1
  end

  * NEXT POINT
  if (phase = 0) | (phase = 2)
    if pass = 1
      let down = n
    else
      let downfail = n
    end
  else
    if pass = 1
      let up = n
    else
      let upfail = n
    end
  end
  if phase = 0
    if (pass = 1) & (n > nlow)
      let n = n - inner
      if n < nlow
        let n = nlow
      end
    else
      let phase = 1
      let n = inner
      if nhigh < inner
        let n = nhigh
      end
      if down > 0
        let phase = 4
      end
    end
  else
    if phase = 1
      if (pass = 1) & (n < nhigh)
        let n = n + inner
        if n > nhigh
          let n = nhigh
        end
      else
        let phase = 2
      end
    end
  end
  if phase = 2
    if down - downfail > 1
      let n = floor((down + downfail)/2)
    else
      let phase = 3
    end
  end
  if phase = 3
    if upfail - up > 1
      let n = floor((up + upfail)/2)
    else
      let phase = 4
    end
  end
end

* SELF-OSCILLATION
* A 1 GHz burst decaying at 1/ns starts the ring, then the input is flat from 40 ns on.
alter @vinp[sin] = [ 0.9 0.15 1e9 0 1e9 ]
alter @vinn[sin] = [ 0.9 -0.15 1e9 0 1e9 ]
alter vp = 0
tran 15p 65n 0 15p
let od = v(op) - v(on)
let t1 = 1e99
let t9 = 1e99
meas tran t1 when od=0 rise=1 from=40n
meas tran t9 when od=0 rise=9 from=40n
let fosc = 1e99
if t9 < 1e98
  if t1 < 1e98
    let fosc = 8/(t9 - t1)
  end
end

* RESULTS
if down > 0
  echo "error: no input frequency divides correctly"
  let failed = 1
end
if (down = -nlimit) | (up = nlimit)
  echo "note: the sweep passed at its last step, so the figure is a bound"
end
let flow = fstart*exp(down*ln(fstep))
let fhigh = fstart*exp(up*ln(fstep))
if pwr > 1e98
  echo "error: supply current measure failed"
  let failed = 1
end
if swing > 1e98
  echo "error: output swing measure failed"
  let failed = 1
end
if fosc > 1e98
  echo "note: no self-oscillation seen"
  let fosc = 0
end
if failed = 0
  let fig = flow/1e9
  echo "fin_min_ghz = $&fig"
  let fig = fhigh/1e9
  echo "fin_max_ghz = $&fig"
  let fig = fosc/1e9
  echo "self_osc_ghz = $&fig"
  echo "power_mw = $&pwr"
  echo "swing_mv = $&swing"
end
.endc

.end
