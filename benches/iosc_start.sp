iosc start: oscillator current of bias_beta and vco_v2i from enable, with preset asserted until 3 us

.options method=trap

* SUPPLIES AND CONTROLS
* iosc is held at 0.5 V, inside the range the running ring sets. Preset is asserted from enable
* and released at 3 us, as the sequencer does after the band search.
vvco vdd 0 {vdd}
ven ens 0 pwl(0 0 10n 0 10.1n {vdd})
ren ens en 1k
vpreset presets 0 pwl(0 {vdd} 3u {vdd} 3.0001u 0)
rpreset presets preset 2k
vvc vcs 0 {0.85*vdd/1.8}
rvc vcs vctrl 13.7k
cvc vctrl 0 2p

* BIAS AND V-TO-I
xbias vdd 0 en ib_vco ib_cp ib_cml bias_beta
xcpload ib_cp ib_cp 0 0 sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xcmlload ib_cml ib_cml 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xv2i vdd 0 en vctrl ib_vco iosc preset vco_v2i
vhold hold 0 0.5
vprobe hold iosc 0

.control
set num_threads=1
tran 2n 3.6u 0 2n

* SETTLING
* The current is judged against its mean over the last 0.2 us before preset falls, and the
* settling time is the last moment it lies 0.5 % below that.
meas tran ipreset avg i(vprobe) from=2.8u to=3u
meas tran irun avg i(vprobe) from=3.4u to=3.6u
let ilow = 0.995*ipreset
let tsettle = -1
meas tran tsettle when i(vprobe)=$&ilow cross=last from=10n to=3u
if tsettle < 0
  echo "error: iosc_start: the current never reaches 99.5 % of its preset value"
  quit 1
end
let settle = (tsettle - 10n)*1e6
let release = 100*(irun/ipreset - 1)
let ima = ipreset*1e3
echo "iosc_ma = $&ima"
echo "settle_us = $&settle"
echo "release_step_pct = $&release"
.endc
.end
