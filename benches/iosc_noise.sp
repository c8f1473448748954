iosc noise: oscillator current of bias_beta and vco_v2i at 1 MHz, iosc held at the running ring's mean voltage

.param vring=0.6
.options method=trap

* SUPPLIES
vvco vdd 0 {vdd}
vload vddl 0 {vdd}
ven ens 0 {vdd}
ren ens en 1k
vpreset presets 0 0
rpreset presets preset 2k

* CONTROL VOLTAGE
* Both copies sit at the preset level. The noise copy takes it from a bare source, so that the
* figure holds the current path alone and not the filter's resistor.
vvc vcs 0 {0.85*vdd/1.8}
rvc vcs vctrl 13.7k
cvc vctrl 0 2p
vvcn vctrln 0 dc {0.85*vdd/1.8} ac 1

* RUNNING OSCILLATOR, BAND 16
vb0 b0 0 0
vb1 b1 0 0
vb2 b2 0 0
vb3 b3 0 0
vb4 b4 0 {vdd}
xbias vdd 0 en ib_vco ib_cp ib_cml bias_beta
xcpload ib_cp ib_cp 0 0 sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xv2i vdd 0 en vctrl ib_vco iosc preset vco_v2i
xring vdd 0 iosc p1 n1 p2 n2 p3 n3 vco_ring
xband vdd 0 b0 b1 b2 b3 b4 p1 n1 p2 n2 p3 n3 vco_band
xprescaler vddl 0 ib_cml p1 n1 0 0 op on mop mon cml_div23
xclock2 vddl 0 op on clk2 cml2cmos
xdivout vddl 0 mop mon div cml2cmos_dc
xbuffer vddl 0 p2 n2 clk_pll cml2cmos
xdummy vddl 0 p3 n3 dummy_out cml2cmos
cclk2 clk2 0 5f
cdiv div 0 5f
cpll clk_pll 0 5f
cdummy dummy_out 0 5f
.ic v(p1)={vdd} v(n1)=0.5

* NOISE COPY
* A second bias and V-to-I drive a source held at the ring's mean voltage. The copies share
* only the ideal supplies, so the running ring adds nothing to the noise output.
xbiasn vdd 0 en ibn_vco ibn_cp ibn_cml bias_beta
xcploadn ibn_cp ibn_cp 0 0 sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xcmlloadn ibn_cml ibn_cml 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xv2in vdd 0 en vctrln ibn_vco ioscn preset vco_v2i
vhold ioscn 0 {vring}
hprobe probe 0 vhold 1

.control
set num_threads=1

* RING MEAN VOLTAGE
tran 10p 16n 0 10p
let tstart = -1
let tstop = -1
meas tran tstart when v(p1)=v(n1) rise=4
meas tran tstop when v(p1)=v(n1) rise=9
if (tstart <= 0) | (tstop <= tstart)
  echo "error: iosc_noise: band 16 does not run"
  quit 1
end
meas tran vmean avg v(iosc) from=$&tstart to=$&tstop
let fghz = 5/(tstop - tstart)/1e9
echo "ring_ghz = $&fghz"
echo "vring_v = $&vmean"
alterparam vring = $&vmean
reset
op
let iq = -i(vhold)*1e3
echo "iosc_ma = $&iq"

* NOISE AT 1 MHZ
* dec 10 from 100 kHz puts 1 MHz exactly on point 10.
noise v(probe) vvcn dec 10 100k 10meg
setplot noise1
let point = frequency[10]
if abs(point/1e6 - 1) > 1e-3
  echo "error: iosc_noise: point 10 lies at $&point Hz"
  quit 1
end
let inoise = onoise_spectrum[10]*1e9
let ilow = onoise_spectrum[0]*1e9
echo "iosc_na_rthz = $&inoise"
echo "iosc_100k_na_rthz = $&ilow"
.endc
.end
