vco tuning bench: every band at 0.5, 0.85 and 1.2 V, plus the floor and the clamp

.param vc=0.85 vcfull=0 bit0=0 bit1=0 bit2=0 bit3=0 bit4=0
.options method=trap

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
Vvc vcsrc 0 {vc + vcfull*vdd}
Rvc vcsrc vctrl 13.7k
Cvc vctrl 0 2p

* BAND BITS
Vb0 b0src 0 {bit0*vdd}
Vb1 b1src 0 {bit1*vdd}
Vb2 b2src 0 {bit2*vdd}
Vb3 b3src 0 {bit3*vdd}
Vb4 b4src 0 {bit4*vdd}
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
xdivout vddl 0 mop mon div cml2cmos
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
let flast[0] = 0.35
let flast[1] = 0.35
let flast[2] = 0.35

* TUNING TABLE
* Each run lasts 8.5 periods of the band below at the same control voltage, rounded up to 0.1 ns. An end time off
* the 10 ps grid once left ngspice a last step too small to take.
while code < 32
  let bit = code - 2*floor(code/2)
  alterparam bit0 = $&bit
  let bit = floor(code/2) - 2*floor(code/4)
  alterparam bit1 = $&bit
  let bit = floor(code/4) - 2*floor(code/8)
  alterparam bit2 = $&bit
  let bit = floor(code/8) - 2*floor(code/16)
  alterparam bit3 = $&bit
  let bit = floor(code/16)
  alterparam bit4 = $&bit
  let index = 0
  while index < 3
    let vnow = vlist[index]
    alterparam vc = $&vnow
    let fprev = flast[index]
    let tend = 1e-10*floor(85/fprev + 1)
    if tend > 25e-9
      let tend = 25e-9
    end
    reset
    tran 10p $&tend 0 10p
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
alterparam bit0 = 0
alterparam bit1 = 0
alterparam bit2 = 0
alterparam bit3 = 0
alterparam bit4 = 0
alterparam vc = 0
alterparam vcfull = 0
reset
tran 10p 25n 0 10p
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

alterparam bit0 = 1
alterparam bit1 = 1
alterparam bit2 = 1
alterparam bit3 = 1
alterparam bit4 = 1
alterparam vcfull = 1
reset
tran 10p 10n 0 10p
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
