ravel-clk pump: charge pump currents, PFD reset pulse, turn-on and preset level

* SUPPLIES
Vdd vdd 0 {vdd}
Vddp vddp 0 {vdd}
Vddc vddc 0 {vdd}
Ven en_src 0 {vdd}
Ren en_src en 1k

* PUMP COPY
* Every copy has its own bias block, so its pump runs from the real ib_cp of the corner.
.subckt pump_copy vdd vddp vddc en ref div pre up upb dn dnb out
Xbias vdd 0 en ib_vco ib_cp ib_cml bias_beta
Xvcoload ib_vco ib_vco 0 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xcmlload ib_cml ib_cml 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xpfd vddp 0 ref div pre up upb dn dnb pfd
Xcp vddc 0 ib_cp up upb dn dnb out cp
.ends pump_copy

* CLOCKS
Vref ref_src 0 pulse(0 {vdd} 10n 100p 100p 4.9n 10n)
Rref ref_src ref 1k
Vdiva diva_src 0 pulse(0 {vdd} 13n 100p 100p 4.9n 10n)
Rdiva diva_src diva 1k
Vdivb divb_src 0 pulse(0 {vdd} 11n 100p 100p 4.9n 10n)
Rdivb divb_src divb 1k
Vdivc divc_src 0 pulse(0 {vdd} 9n 100p 100p 4.9n 10n)
Rdivc divc_src divc 1k
Vdivd divd_src 0 pulse(0 {vdd} 7n 100p 100p 4.9n 10n)
Rdivd divd_src divd 1k
* A short preset clears both flops before the first edge, so that no copy starts in the slipped state.
Vpre pre_src 0 pwl(0 {vdd} 5n {vdd} 5.1n 0)
Rpre pre_src pre 1k

* PUMP GAIN AT THREE CONTROL VOLTAGES
* Each copy runs at 100 MHz with div shifted against ref by a fixed time, into a held output.
* The slope of the mean current between 1 and 3 ns, around the lock point, gives each pump current with its switching charge.
Xa1 vdd vdd vdd en ref diva pre upa1 upba1 dna1 dnba1 outa1 pump_copy
Vouta1 outa1 0 0.5
Xb1 vdd vdd vdd en ref divb pre upb1 upbb1 dnb1 dnbb1 outb1 pump_copy
Voutb1 outb1 0 0.5
Xc1 vdd vdd vdd en ref divc pre upc1 upbc1 dnc1 dnbc1 outc1 pump_copy
Voutc1 outc1 0 0.5
Xd1 vdd vdd vdd en ref divd pre upd1 upbd1 dnd1 dnbd1 outd1 pump_copy
Voutd1 outd1 0 0.5

Xa2 vdd vdd vdd en ref diva pre upa2 upba2 dna2 dnba2 outa2 pump_copy
Vouta2 outa2 0 0.85
Xb2 vdd vddp vddc en ref divb pre upb2 upbb2 dnb2 dnbb2 outb2 pump_copy
Voutb2 outb2 0 0.85
Xc2 vdd vdd vdd en ref divc pre upc2 upbc2 dnc2 dnbc2 outc2 pump_copy
Voutc2 outc2 0 0.85
Xd2 vdd vdd vdd en ref divd pre upd2 upbd2 dnd2 dnbd2 outd2 pump_copy
Voutd2 outd2 0 0.85

Xa3 vdd vdd vdd en ref diva pre upa3 upba3 dna3 dnba3 outa3 pump_copy
Vouta3 outa3 0 1.2
Xb3 vdd vdd vdd en ref divb pre upb3 upbb3 dnb3 dnbb3 outb3 pump_copy
Voutb3 outb3 0 1.2
Xc3 vdd vdd vdd en ref divc pre upc3 upbc3 dnc3 dnbc3 outc3 pump_copy
Voutc3 outc3 0 1.2
Xd3 vdd vdd vdd en ref divd pre upd3 upbd3 dnd3 dnbd3 outd3 pump_copy
Voutd3 outd3 0 1.2

* RESET PULSE WITH THE FILTER AS LOAD
* div lags ref by 1 ns, close to lock, so dn is the reset pulse.
Vpreb preb_src 0 pwl(0 {vdd} 15n {vdd} 15.1n 0)
Rpreb preb_src preb 1k
Xl vdd vdd vdd en ref divb preb upl upbl dnl dnbl cpoutl pump_copy
Xfilterl vdd 0 cpoutl vctrll preb loop_filter

* PRESET HOLD
Vprep prep 0 {vdd}
Xp vdd vdd vdd en ref divb prep upp upbp dnp dnbp cpoutp pump_copy
Xfilterp vdd 0 cpoutp vctrlp prep loop_filter

* FILTER IMPEDANCE
* A 10 GOhm bias resistor sets the operating point and leaves the response above 1 Hz alone.
Iac 0 cpoutz dc 0 ac 1
Rbias cpoutz vbias 10G
Vbias vbias 0 0.85
Vprez prez 0 0
Xfilterz vdd 0 cpoutz vctrlz prez loop_filter

.control
set num_threads=1
option method=trap
option klu
save v(vdd) v(ref) v(upa2) v(dnd2) v(dnl) v(vctrlp) v(cpoutp) v(vctrlz) i(vddp) i(vddc)
save i(vouta1) i(voutb1) i(voutc1) i(voutd1) i(vouta2) i(voutb2) i(voutc2) i(voutd2)
save i(vouta3) i(voutb3) i(voutc3) i(voutd3)

* FILTER
ac dec 100 1meg 4meg
let zmag = mag(v(vctrlz))
let zfc = 1e99
meas ac zfc find zmag at=2e6
if zfc > 1e98
  echo "error: measure zfc failed"
  quit 1
end
let fig = zfc/1e3
set zfc_text = "$&fig"

* TRANSIENT
* The step stays at 10 ps. With longer steps trap rings on the currents into the held outputs, which moves the slopes and the turn-on.
* The rows read 60 to 100 ns, the turn-on near 80 ns and the third reset pulse near 41 ns, and the mirror gates need the first 60 ns to settle, so the run keeps its 100 ns.
* Device bypass stays off, because it moved the up turn-on at tt from 0.30 to 2.59 ns.
tran 10p 100n
let half = v(vdd)[0]/2
let supply = v(vdd)[0]
let missing = 0
set tranlist = ( a1 b1 c1 d1 a2 b2 c2 d2 a3 b3 c3 d3 tref upon dnon dnrise dnfall ipfd icp vpre vprecp )
foreach name $tranlist
  let $name = 1e99
end
foreach k 1 2 3
  foreach key a b c d
    meas tran $key$k avg i(vout$key$k) from=60n to=100n
  end
end
meas tran tref when v(ref)=$&half rise=1 from=79n
meas tran upon when v(upa2)=$&half rise=1 from=79n
meas tran dnon when v(dnd2)=$&half rise=1 from=76n
meas tran dnrise when v(dnl)=$&half rise=3
meas tran dnfall when v(dnl)=$&half fall=3
meas tran ipfd avg i(vddp) from=60n to=100n
meas tran icp avg i(vddc) from=60n to=100n
meas tran vpre avg v(vctrlp) from=80n to=100n
meas tran vprecp avg v(cpoutp) from=80n to=100n
foreach name $tranlist
  if $name > 1e98
    echo "error: measure $name failed"
    let missing = missing + 1
  end
end
if missing > 0
  quit 1
end

* TURN-ON
* Turn-on runs from the midpoint of the up (or dn) drive to the last crossing of 90 % of the step in out current.
* The step is taken from the level before the edge to the mean 1.8 to 2.6 ns after it, while that source is on alone
* (div 3 ns behind ref for up, 3 ns ahead for dn). The last crossing passes the dummy switch's spike.
* The reset margin is the reset pulse minus the longer of the two turn-on times.
let upbase0 = upon - 2.5n
let upbase1 = upon - 0.5n
let upfinal0 = upon + 1.8n
let upfinal1 = upon + 2.6n
let dnbase0 = dnon - 2.5n
let dnbase1 = dnon - 0.5n
let dnfinal0 = dnon + 1.8n
let dnfinal1 = dnon + 2.6n
set steplist = ( upbase upfinal dnbase dnfinal up90 dn90 )
foreach name $steplist
  let $name = 1e99
end
meas tran upbase avg i(vouta2) from=$&upbase0 to=$&upbase1
meas tran upfinal avg i(vouta2) from=$&upfinal0 to=$&upfinal1
meas tran dnbase avg i(voutd2) from=$&dnbase0 to=$&dnbase1
meas tran dnfinal avg i(voutd2) from=$&dnfinal0 to=$&dnfinal1
let up90level = upbase + 0.9*(upfinal - upbase)
let dn90level = dnbase + 0.9*(dnfinal - dnbase)
meas tran up90 when i(vouta2)=$&up90level cross=last from=$&upon to=$&upfinal1
meas tran dn90 when i(voutd2)=$&dn90level cross=last from=$&dnon to=$&dnfinal1
foreach name $steplist
  if abs($name) > 1e98
    echo "error: measure $name failed"
    let missing = missing + 1
  end
end
if missing > 0
  quit 1
end

* FIGURES
* Current into the held output is positive. The bleed sinks, and every slope is over 2 ns of a 10 ns cycle.
* Suffixes 1, 2 and 3 stand for out at 0.5, 0.85 and 1.2 V.
let mismatch = 0
foreach k 1 2 3
  let up = 5*(a$k - b$k)*1e6
  let dn = 5*(c$k - d$k)*1e6
  let mis = 100*(up - dn)/(0.5*(up + dn))
  let offset = 1 - 2*b$k/(a$k - b$k)
  echo "up_ua_$k = $&up"
  echo "dn_ua_$k = $&dn"
  echo "mismatch_pct_$k = $&mis"
  echo "lock_lag_ns_$k = $&offset"
  if abs(mis) > mismatch
    let mismatch = abs(mis)
  end
end
echo "mismatch_pct = $&mismatch"

let delay = (upon - tref)*1e9
let upstep = (upfinal - upbase)*1e6
let dnstep = (dnbase - dnfinal)*1e6
let upturnon = (up90 - upon)*1e9
let dnturnon = (dn90 - dnon)*1e9
let turnon = upturnon
if dnturnon > turnon
  let turnon = dnturnon
end
let reset = (dnfall - dnrise)*1e9
let margin = reset - turnon
echo "up_delay_ns = $&delay"
echo "up_step_ua = $&upstep"
echo "dn_step_ua = $&dnstep"
echo "up_turnon_ns = $&upturnon"
echo "dn_turnon_ns = $&dnturnon"
echo "turnon_ns = $&turnon"
echo "reset_ns = $&reset"
echo "reset_margin_ns = $&margin"

let pfdpow = -ipfd*supply*1e6
let cppow = -icp*supply*1e6
echo "pfd_uw = $&pfdpow"
echo "cp_uw = $&cppow"
echo "preset_v = $&vpre"
echo "preset_cpout_v = $&vprecp"
echo "filter_z_2mhz_kohm = $zfc_text"
.endc

.end
