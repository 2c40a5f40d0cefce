psrr: supply rejection at DC and 100 kHz, trimmed
.include spice/ciia_amp.spice
.include benches/bridge.spice

* Supply, bias and control
vsupply vdd 0 dc {vdd} ac 0
ibias_source vdd ibias dc 5u
ven en 0 {vdd}
vclk clk 0 0
vhold hold 0 {vdd}

* Held trim code, set by the search below
vt5 t5 0 {vdd}
vt4 t4 0 0
vt3 t3 0 0
vt2 t2 0 0
vt1 t1 0 0
vt0 t0 0 0

* Amplifier, sensor and loads
* The bridge keeps its own clean excitation, so only the amplifier sees the ripple.
xdut vdd 0 inp inn outp outn ibias en clk cmp pg en_i clk_i hold t0 t1 t2 t3 t4 t5 ciia_core
xsensor pin_p pin_n idiff ciia_bridge icm={icm} cwire={cwire}
vsense_p pin_p inp 0
vsense_n pin_n inn 0
vidiff idiff 0 0
cload_p outp 0 2p
cload_n outn 0 2p

* Differential drive of 1 A in all, for the transimpedance at 100 kHz
iac_p 0 pin_p dc 0 ac 0.5
iac_n pin_n 0 dc 0 ac 0.5

.control
* Find the trim code as the logic does, one bit a step
op
let vhigh = v(vdd)
set vhigh = "$&vhigh"
set trial = 5
foreach next 4 3 2 1 0 -1
  if v(outp) - v(outn) gt 0
    alter vt$trial dc = 0
  end
  if $next ge 0
    alter vt$next dc = $vhigh
    set trial = $next
  end
  op
end
let code = 0
foreach bit 5 4 3 2 1 0
  let code = code * 2
  if v(t$bit) gt 0.5 * $vhigh
    let code = code + 1
  end
end
echo "code = $&code"

* Take the DC transimpedance from a 2 uA step at the pins
dc vidiff -1 1 1
let vod = v(outp) - v(outn)
let id = i(vsense_p) - i(vsense_n)
let rt_dc = (vod[2] - vod[0]) / (id[2] - id[0])
let rt_dc_kohm = rt_dc / 1e3
echo "rt_dc_kohm = $&rt_dc_kohm"
set rt_dc = "$&rt_dc"

* Step the supply 10 mV either side with the code held
let supply_low = v(vdd)[1] - 10m
let supply_high = v(vdd)[1] + 10m
dc vsupply $&supply_low $&supply_high 10m
let vod = v(outp) - v(outn)
let vocm = 0.5 * (v(outp) + v(outn))
let supply_span = v(vdd)[2] - v(vdd)[0]
let vod_per_v = abs(vod[2] - vod[0]) / supply_span
let vocm_per_v = (vocm[2] - vocm[0]) / supply_span
let psr_dc_na_per_v = vod_per_v / $rt_dc * 1e9
let psrr_dc_db = db($rt_dc / vod_per_v)
echo "psrr_dc_db = $&psrr_dc_db"
echo "psr_dc_na_per_v = $&psr_dc_na_per_v"
echo "vocm_per_v = $&vocm_per_v"

* Transimpedance at 100 kHz from the pin currents
ac lin 1 100k 100k
let z_100k = mag((v(outp) - v(outn)) / (i(vsense_p) - i(vsense_n)))
let rt_100k_kohm = z_100k / 1e3
echo "rt_100k_kohm = $&rt_100k_kohm"
set z_100k = "$&z_100k"

* Ripple the supply alone at 100 kHz
alter @iac_p[acmag] = 0
alter @iac_n[acmag] = 0
alter @vsupply[acmag] = 1
ac lin 1 100k 100k
let vod_per_v_100k = mag(v(outp) - v(outn))
let vocm_per_v_100k = mag(0.5 * (v(outp) + v(outn)))
let psr_100k_na_per_v = vod_per_v_100k / $z_100k * 1e9
let psrr_100k_db = db($z_100k / vod_per_v_100k)
echo "psrr_100k_db = $&psrr_100k_db"
echo "psr_100k_na_per_v = $&psr_100k_na_per_v"
echo "vocm_per_v_100k = $&vocm_per_v_100k"
.endc
.end
