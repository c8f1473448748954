ravel-clk pump_noise: charge pump output noise current with its own bias

* SUPPLIES AND BIAS
Vdd vdd 0 {vdd}
Ven en_src 0 {vdd}
Ren en_src en 1k
Xbias vdd 0 en ib_vco ib_bias ib_cml bias_beta
Vib ib_bias ib_cp 0
Xvcoload ib_vco ib_vco 0 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xcmlload ib_cml ib_cml 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* SWITCH DRIVE
* The switch inputs sit at the rails, where the phase detector holds them between edges.
Vup up_src 0 0
Rup up_src up 1k
Vupb upb_src 0 {vdd}
Rupb upb_src upb 1k
Vdn dn_src 0 0
Rdn dn_src dn 1k
Vdnb dnb_src 0 {vdd}
Rdnb dnb_src dnb 1k

* PUMP INTO A HELD OUTPUT
* The current-controlled source reads the output current as a voltage, 1 V per A, and adds no noise.
Xcp vdd 0 ib_cp up upb dn dnb out cp
Vhold out 0 dc 0.85 ac 1
Hsense sense 0 Vhold 1

.control
set num_threads=1
* KLU breaks .noise, so the default sparse solver is named here in case KLU is set elsewhere.
option sparse

* STATES
* States 0 to 3 are the bleed alone, up on, dn on, and both on. Each is an operating point with its switches held,
* then .noise from 10 kHz to 10 MHz, where point 0 is 10 kHz and point 20 is 1 MHz.
* The cycle average weights the densities with the lock duty in a 10 ns cycle: up alone for the 2 ns bleed lag,
* up and dn together for a 1 ns reset pulse, and the bleed alone for the remaining 7 ns.
op
let supply = v(vdd)
let ibias = i(vib)
set supply_text = "$&supply"
set ibias_text = "$&ibias"
setplot const
let supply = $supply_text
let ibias = $ibias_text
compose uptab values 0 1 0 1
compose dntab values 0 0 1 1
compose density values 0 0 0 0
compose current values 0 0 0 0
compose low values 0 0 0 0
let worst = 0
let missing = 0
foreach vout 0.5 0.85 1.2
  alter vhold dc=$vout
  foreach state 0 1 2 3
    let level = uptab[$state]*supply
    alter vup dc=$&level
    let level = (1 - uptab[$state])*supply
    alter vupb dc=$&level
    let level = dntab[$state]*supply
    alter vdn dc=$&level
    let level = (1 - dntab[$state])*supply
    alter vdnb dc=$&level
    op
    let iout = i(vhold)
    set current_text = "$&iout"
    noise v(sense) vhold dec 10 10k 10meg
    setplot previous
    let point = frequency[20]
    let value = onoise_spectrum[20]
    let lowpoint = frequency[0]
    let lowvalue = onoise_spectrum[0]
    set point_text = "$&point"
    set value_text = "$&value"
    set lowpoint_text = "$&lowpoint"
    set lowvalue_text = "$&lowvalue"
    setplot const
    if abs($point_text/1e6 - 1) > 1e-6
      echo "error: noise point 20 is not 1 MHz"
      let missing = missing + 1
    end
    if abs($lowpoint_text/1e4 - 1) > 1e-6
      echo "error: noise point 0 is not 10 kHz"
      let missing = missing + 1
    end
    let density[$state] = $value_text
    let current[$state] = $current_text
    let low[$state] = $lowvalue_text
  end
  let average = sqrt(0.7*density[0]^2 + 0.2*density[1]^2 + 0.1*density[3]^2)*1e12
  if average > worst
    let worst = average
  end
  if $vout = 0.85
    let bleed_pa = density[0]*1e12
    let up_pa = density[1]*1e12
    let dn_pa = density[2]*1e12
    let both_pa = density[3]*1e12
    let bleed_low_pa = low[0]*1e12
    let up_low_pa = low[1]*1e12
    let dn_low_pa = low[2]*1e12
    let bleed_ua = current[0]*1e6
    let up_ua = current[1]*1e6
    let dn_ua = current[2]*1e6
    let mid_average = average
  end
end
if missing > 0
  quit 1
end

* FIGURES
* Output currents are positive where the pump sources into out, and each includes the bleed.
* avg_pa_rthz is the worst cycle average of out at 0.5, 0.85 and 1.2 V.
let bias_ua = ibias*1e6
echo "bias_ua = $&bias_ua"
echo "up_on_ua = $&up_ua"
echo "dn_on_ua = $&dn_ua"
echo "bleed_on_ua = $&bleed_ua"
echo "up_pa_rthz = $&up_pa"
echo "dn_pa_rthz = $&dn_pa"
echo "both_pa_rthz = $&both_pa"
echo "bleed_pa_rthz = $&bleed_pa"
echo "up_10khz_pa_rthz = $&up_low_pa"
echo "dn_10khz_pa_rthz = $&dn_low_pa"
echo "bleed_10khz_pa_rthz = $&bleed_low_pa"
echo "avg_085_pa_rthz = $&mid_average"
echo "avg_pa_rthz = $&worst"
.endc

.end
