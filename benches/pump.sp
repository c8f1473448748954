ravel-clk pump: charge pump currents, PFD reset pulse and loop filter impedance

* SUPPLIES
Vdd vdd 0 {vdd}
Vddp vddp 0 {vdd}
Vddc vddc 0 {vdd}

* PUMP GAIN AT THREE CONTROL VOLTAGES
* Each copy runs at 100 MHz with div shifted against ref by a fixed time, into a held output.
* The slope of the mean current between 1 and 3 ns, around the lock point, gives each pump current with its switching charge.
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

Iba1 vdd iba1 10u
Xpfda1 vdd 0 ref diva pre upa1 upba1 dna1 dnba1 pfd
Xcpa1 vdd 0 iba1 upa1 upba1 dna1 dnba1 outa1 cp
Vouta1 outa1 0 0.5
Ibb1 vdd ibb1 10u
Xpfdb1 vdd 0 ref divb pre upb1 upbb1 dnb1 dnbb1 pfd
Xcpb1 vdd 0 ibb1 upb1 upbb1 dnb1 dnbb1 outb1 cp
Voutb1 outb1 0 0.5
Ibc1 vdd ibc1 10u
Xpfdc1 vdd 0 ref divc pre upc1 upbc1 dnc1 dnbc1 pfd
Xcpc1 vdd 0 ibc1 upc1 upbc1 dnc1 dnbc1 outc1 cp
Voutc1 outc1 0 0.5
Ibd1 vdd ibd1 10u
Xpfdd1 vdd 0 ref divd pre upd1 upbd1 dnd1 dnbd1 pfd
Xcpd1 vdd 0 ibd1 upd1 upbd1 dnd1 dnbd1 outd1 cp
Voutd1 outd1 0 0.5

Iba2 vdd iba2 10u
Xpfda2 vdd 0 ref diva pre upa2 upba2 dna2 dnba2 pfd
Xcpa2 vdd 0 iba2 upa2 upba2 dna2 dnba2 outa2 cp
Vouta2 outa2 0 0.85
Ibb2 vdd ibb2 10u
Xpfdb2 vddp 0 ref divb pre upb2 upbb2 dnb2 dnbb2 pfd
Xcpb2 vddc 0 ibb2 upb2 upbb2 dnb2 dnbb2 outb2 cp
Voutb2 outb2 0 0.85
Ibc2 vdd ibc2 10u
Xpfdc2 vdd 0 ref divc pre upc2 upbc2 dnc2 dnbc2 pfd
Xcpc2 vdd 0 ibc2 upc2 upbc2 dnc2 dnbc2 outc2 cp
Voutc2 outc2 0 0.85
Ibd2 vdd ibd2 10u
Xpfdd2 vdd 0 ref divd pre upd2 upbd2 dnd2 dnbd2 pfd
Xcpd2 vdd 0 ibd2 upd2 upbd2 dnd2 dnbd2 outd2 cp
Voutd2 outd2 0 0.85

Iba3 vdd iba3 10u
Xpfda3 vdd 0 ref diva pre upa3 upba3 dna3 dnba3 pfd
Xcpa3 vdd 0 iba3 upa3 upba3 dna3 dnba3 outa3 cp
Vouta3 outa3 0 1.2
Ibb3 vdd ibb3 10u
Xpfdb3 vdd 0 ref divb pre upb3 upbb3 dnb3 dnbb3 pfd
Xcpb3 vdd 0 ibb3 upb3 upbb3 dnb3 dnbb3 outb3 cp
Voutb3 outb3 0 1.2
Ibc3 vdd ibc3 10u
Xpfdc3 vdd 0 ref divc pre upc3 upbc3 dnc3 dnbc3 pfd
Xcpc3 vdd 0 ibc3 upc3 upbc3 dnc3 dnbc3 outc3 cp
Voutc3 outc3 0 1.2
Ibd3 vdd ibd3 10u
Xpfdd3 vdd 0 ref divd pre upd3 upbd3 dnd3 dnbd3 pfd
Xcpd3 vdd 0 ibd3 upd3 upbd3 dnd3 dnbd3 outd3 cp
Voutd3 outd3 0 1.2

* BLEED ALONE
Vpree pree 0 {vdd}
Ibe vdd ibe 10u
Xpfde vdd 0 ref divb pree upe upbe dne dnbe pfd
Xcpe vdd 0 ibe upe upbe dne dnbe oute cp
Vroute oute 0 0.85

* RESET PULSE WITH THE FILTER AS LOAD
* div lags ref by 1 ns, close to lock, so dn is the reset pulse.
Vpreb preb_src 0 pwl(0 {vdd} 15n {vdd} 15.1n 0)
Rpreb preb_src preb 1k
Ibb vdd ibb 10u
Xpfdb vdd 0 ref divb preb upl upbl dnl dnbl pfd
Xcpb vdd 0 ibb upl upbl dnl dnbl cpoutb cp
Xlfb vdd 0 cpoutb vctrlb preb loop_filter

* PRESET HOLD
Vprec prec 0 {vdd}
Ibc vdd ibc 10u
Xpfdc vdd 0 ref divb prec upc upbc dnc dnbc pfd
Xcpc vdd 0 ibc upc upbc dnc dnbc cpoutc cp
Xlfc vdd 0 cpoutc vctrlc prec loop_filter

* FILTER IMPEDANCE
* A 10 GOhm bias resistor sets the operating point and leaves the response above 1 Hz alone.
Iac 0 cpoutd dc 0 ac 1
Rbias cpoutd vbias 10G
Vbias vbias 0 0.85
Vpred pred 0 0
Xlfd vdd 0 cpoutd vctrld pred loop_filter

.control
set num_threads=1
option method=trap

* FILTER AND LOOP AT NOMINAL GAIN
* Icp KVCO/N is 50 uA times 20 MHz/V, so the open loop is 1000 Z(s)/s.
ac dec 100 1k 1g
let zmag = mag(v(vctrld))
let loopmag = 1000*zmag/(2*pi*frequency)
let loopph = 180*cph(v(vctrld))/pi - 90
let fc = 1e99
let pc = 1e99
let zfc = 1e99
meas ac fc when loopmag=1
meas ac pc find loopph at=fc
meas ac zfc find zmag at=2e6
let missing = 0
foreach name fc pc zfc
  if $name > 1e98
    echo "error: measure $name failed"
    let missing = missing + 1
  end
end
if missing > 0
  quit 1
end
let fig = zfc/1e3
set zfc_text = "$&fig"
let fig = fc/1e6
set fc_text = "$&fig"
let fig = 180 + pc
set pm_text = "$&fig"

* TRANSIENT
tran 10p 120n
let half = v(vdd)[0]/2
let supply = v(vdd)[0]
let missing = 0
set tranlist = ( a1 b1 c1 d1 a2 b2 c2 d2 a3 b3 c3 d3 bleed tref upsw up90 dnrise dnfall ipfd icp vpre vprecp )
foreach name $tranlist
  let $name = 1e99
end
foreach k 1 2 3
  foreach key a b c d
    meas tran $key$k avg i(vout$key$k) from=70n to=120n
  end
end
meas tran bleed avg i(vroute) from=70n to=120n
meas tran tref when v(ref)=$&half rise=1 from=79n
meas tran upsw when v(upba2)=$&half fall=1 from=79n
meas tran up90 when i(vouta2)=35u rise=last from=80n to=83n
meas tran dnrise when v(dnl)=$&half rise=3
meas tran dnfall when v(dnl)=$&half fall=3
meas tran ipfd avg i(vddp) from=70n to=120n
meas tran icp avg i(vddc) from=70n to=120n
meas tran vpre avg v(vctrlc) from=100n to=120n
meas tran vprecp avg v(cpoutc) from=100n to=120n
foreach name $tranlist
  if $name > 1e98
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
let bleedua = -bleed*1e6
echo "bleed_ua = $&bleedua"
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

* Turn-on runs from the upb midpoint to the last crossing of 90 % of the up step, past the dummy's spike.
let delay = (upsw - tref)*1e9
let turnon = (up90 - upsw)*1e9
let reset = (dnfall - dnrise)*1e9
echo "up_delay_ns = $&delay"
echo "turnon_ns = $&turnon"
echo "reset_ns = $&reset"

let pfdpow = -ipfd*supply*1e6
let cppow = -icp*supply*1e6
echo "pfd_uw = $&pfdpow"
echo "cp_uw = $&cppow"
echo "preset_v = $&vpre"
echo "preset_cpout_v = $&vprecp"
echo "filter_z_2mhz_kohm = $zfc_text"
echo "fc_mhz = $fc_text"
echo "pm_deg = $pm_text"
.endc

.end
