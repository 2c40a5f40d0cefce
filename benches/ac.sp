ac: transimpedance bandwidth at mid code
.include spice/ciia_amp.spice
.include benches/bridge.spice

* Supply, bias and control
vsupply vdd 0 {vdd}
ibias_source vdd ibias dc 5u
ven en 0 {vdd}
vclk clk 0 0
vhold hold 0 {vdd}

* Mid trim code
vt5 t5 0 {vdd}
vt4 t4 0 0
vt3 t3 0 0
vt2 t2 0 0
vt1 t1 0 0
vt0 t0 0 0

* Amplifier, sensor and loads
xdut vdd 0 inp inn outp outn ibias en clk cmp pg en_i clk_i hold t0 t1 t2 t3 t4 t5 ciia_core
* The wiring sits on the amplifier's side of the sense sources, so the curve's current
* includes what the wiring takes and its roll-off matches the bandwidth figure.
xsensor pin_p pin_n idiff ciia_bridge icm={icm} cwire=0
vsense_p pin_p inp 0
vsense_n pin_n inn 0
cwire_p inp 0 {cwire}
cwire_n inn 0 {cwire}
vidiff idiff 0 0
* A row's at = {cload = ...} overrides this default, because signoff writes its
* parameters after the deck.
.param cload=2p
cload_p outp 0 {cload}
cload_n outn 0 {cload}

* Differential drive of 1 A in all, so Vod reads in ohms
iac_p 0 pin_p dc 0 ac 0.5
iac_n pin_n 0 dc 0 ac 0.5

* Datasheet curves, written only when the run sets curves=1
.param curves=0
.csparam curves={curves}

.control
ac dec 40 1k 100meg
let zdb = db(v(outp) - v(outn))
let target = zdb[0] - 3
meas ac bw_hz when zdb = $&target fall = 1
let bw_mhz = bw_hz / 1e6
let rt_ac_kohm = mag(v(outp)[0] - v(outn)[0]) / 1e3
echo "rt_ac_kohm = $&rt_ac_kohm"
echo "bw_mhz = $&bw_mhz"
if curves > 0
  let z = (v(outp) - v(outn)) / (i(vsense_p) - i(vsense_n))
  let z_ohm = mag(z)
  let phase_deg = cph(z) * 180 / pi
  wrdata ac_curve.txt z_ohm phase_deg
end
.endc
.end
