vco tuning bench: every band at 0.5, 0.85 and 1.2 V, plus the floor and the clamp

* SUPPLIES
* The loads have their own supply so that the oscillator power is read alone.
Vvco vdd 0 {vdd}
Vload vddl 0 {vdd}
Ven enin 0 {vdd}
Ren enin en 1k
Vpreset presetsrc 0 0
Rpreset presetsrc preset 2k

* CONTROL VOLTAGE
* 13.7 kOhm is the filter R1, and 2 pF stands for C2.
Vvc vcsrc 0 0.85
Rvc vcsrc vctrl 13.7k
Cvc vctrl 0 2p

* BAND BITS
Vb0 b0src 0 0
Vb1 b1src 0 0
Vb2 b2src 0 0
Vb3 b3src 0 0
Vb4 b4src 0 0
Rb0 b0src b0 2k
Rb1 b1src b1 2k
Rb2 b2src b2 2k
Rb3 b3src b3 2k
Rb4 b4src b4 2k

* OSCILLATOR
xbias vdd 0 en ib_vco ib_cp ib_cml bias_beta
xv2i vdd 0 en vctrl ib_vco iosc preset vco_v2i
xring vdd 0 iosc p1 n1 p2 n2 p3 n3 vco_ring
xband vdd 0 b0 b1 b2 b3 b4 p1 n1 p2 n2 p3 n3 vco_band

* LOADS
* The prescaler divides by 2 with its own converters, as in the divider chain. The pump's diode takes ib_cp.
xcpload ib_cp ib_cp 0 0 sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xprescaler vddl 0 ib_cml p1 n1 0 0 op on mop mon cml_div23
xclock2 vddl 0 op on clk2 cml2cmos
xdivout vddl 0 mop mon div cml2cmos_dc
xbuffer vddl 0 p2 n2 clk_pll cml2cmos
xdummy vddl 0 p3 n3 dummy_out cml2cmos
Cclk2 clk2 0 5f
Cdiv div 0 5f
Cpll clk_pll 0 5f
Cdummy dummy_out 0 5f

* START
* Stage 1 starts split so that the ring does not sit at its balanced point for the first nanoseconds.
.ic v(p1)={vdd} v(n1)=0.5

.control
set num_threads=1
* Plain Newton never finds the operating point here, so every run goes straight to gmin stepping.
option method=trap noopiter klu
save p1 n1 vdd vvco#branch
let vsupply = @vvco[dc]
let vlist = vector(3)
let vlist[0] = 0.5
let vlist[1] = 0.85
let vlist[2] = 1.2
let code = 0
let fail = 0
let fmin = 0
let fmax = 0
let stalled = vector(32)*0
let flast = vector(3)
let flast[0] = 0.4
let flast[1] = 0.4
let flast[2] = 0.4

* TUNING TABLE
* The sources are altered instead of the parameters, because every reset costs about 2 s.
* Each run steps at 1/32 of a period of the band below at the same control voltage, so every band gets
* about 32 steps a cycle, and ends on that step grid after 7 of those periods. Rise 7 comes at 6.6 of its
* own periods, and a band that has not reached it by then counts as stalled. Band 0 steps as if it ran
* at 0.9 GHz and ends as if at 0.4 GHz, below the least floor of the corners (0.42 GHz at ss).
while code < 32
  let bit = code - 2*floor(code/2)
  let vbit = bit*vsupply
  alter vb0 = $&vbit
  let bit = floor(code/2) - 2*floor(code/4)
  let vbit = bit*vsupply
  alter vb1 = $&vbit
  let bit = floor(code/4) - 2*floor(code/8)
  let vbit = bit*vsupply
  alter vb2 = $&vbit
  let bit = floor(code/8) - 2*floor(code/16)
  let vbit = bit*vsupply
  alter vb3 = $&vbit
  let bit = floor(code/16)
  let vbit = bit*vsupply
  alter vb4 = $&vbit
  let index = 0
  while index < 3
    let vnow = vlist[index]
    alter vvc = $&vnow
    let fprev = flast[index]
    let fstep = fprev
    if code = 0
      let fstep = 0.9
    end
    let tstep = 1e-12*floor(1000/(32*fstep))
    let tend = tstep*floor(7e-9/(fprev*tstep) + 1)
    tran $&tstep $&tend 0 $&tstep
    let tstart = 0
    let tstop = 0
    meas tran tstart when v(p1)=v(n1) rise=3
    meas tran tstop when v(p1)=v(n1) rise=7
    if tstart > 0
      if tstop > tstart
        let fghz = 4/(tstop - tstart)/1e9
      else
        let fghz = 0
      end
    else
      let fghz = 0
    end
    if fghz <= 0
      echo "vco: band $&code does not start at vctrl $&vnow"
      let stalled[code] = 1
    else
      let flast[index] = fghz
    end
    set band = "$&code"
    if index = 0
      echo "f_b{$band}_v0p5_ghz = $&fghz"
    end
    if index = 1
      echo "f_b{$band}_v0p85_ghz = $&fghz"
      if (code = 16) & (fghz > 0)
        meas tran ivco avg i(Vvco) from=$&tstart to=$&tstop
        meas tran vsup avg v(vdd) from=$&tstart to=$&tstop
        let pvco = -1e3*ivco*vsup
        echo "power_mw = $&pvco"
      end
    end
    if index = 2
      echo "f_b{$band}_v1p2_ghz = $&fghz"
    end
    if code = 0
      if index = 0
        let fmin = fghz
      end
    end
    if code = 31
      if index = 2
        let fmax = fghz
      end
    end
    destroy all
    let index = index + 1
  end
  let code = code + 1
end

* RANGE AND STALLED BANDS
* A band that does not start prints 0 in the table. The range figures are then left out, so
* that a stalled end band fails its row instead of meeting a max with 0.
if fmin > 0
  echo "fmin_ghz = $&fmin"
end
if fmax > 0
  echo "fmax_ghz = $&fmax"
end
let nstalled = mean(stalled)*length(stalled)
echo "stalled_bands = $&nstalled"
set stalledlist = ""
let code = 0
while code < 32
  if stalled[code] > 0
    set stalledlist = "$stalledlist $&code"
  end
  let code = code + 1
end
echo "vco: bands that do not start:$stalledlist"

* FLOOR AND CLAMP
* The windows are 20 and 8 ns, above rise 7 at the least floor and clamp of the corners (0.42 and
* 1.36 GHz at ss), and the steps follow fmin and fmax, which lie just above the floor and just below
* the clamp.
alter vb0 = 0
alter vb1 = 0
alter vb2 = 0
alter vb3 = 0
alter vb4 = 0
alter vvc = 0
let tstep = 10e-12
if fmin > 0
  let tstep = 1e-12*floor(1000/(40*fmin))
end
let tend = tstep*floor(20e-9/tstep)
tran $&tstep $&tend 0 $&tstep
let tstart = 0
let tstop = 0
meas tran tstart when v(p1)=v(n1) rise=3
meas tran tstop when v(p1)=v(n1) rise=7
if tstop > tstart
  let ffloor = 4/(tstop - tstart)/1e9
  echo "floor_ghz = $&ffloor"
else
  echo "vco: no oscillation at the floor"
  let fail = fail + 1
end
destroy all

alter vb0 = $&vsupply
alter vb1 = $&vsupply
alter vb2 = $&vsupply
alter vb3 = $&vsupply
alter vb4 = $&vsupply
alter vvc = $&vsupply
let tstep = 10e-12
if fmax > 0
  let tstep = 1e-12*floor(1000/(40*fmax))
end
let tend = tstep*floor(8e-9/tstep)
tran $&tstep $&tend 0 $&tstep
let tstart = 0
let tstop = 0
meas tran tstart when v(p1)=v(n1) rise=3
meas tran tstop when v(p1)=v(n1) rise=7
if tstop > tstart
  let fclamp = 4/(tstop - tstart)/1e9
  echo "clamp_ghz = $&fclamp"
else
  echo "vco: no oscillation at the clamp"
  let fail = fail + 1
end

if fail > 0
  echo "vco: the floor or the clamp did not oscillate"
  quit 1
end
.endc
.end
