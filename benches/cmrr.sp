cmrr: common-mode rejection at 100 kHz, mid code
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
xsensor inp inn idiff ciia_bridge icm={icm} cwire={cwire}
vidiff idiff 0 0
cload_p outp 0 2p
cload_n outn 0 2p

* Differential and common-mode drive, 1 uA each, switched by the runs below
iac_p 0 inp dc 0 ac 0.5u
iac_n inn 0 dc 0 ac 0.5u
icm_p 0 inp dc 0 ac 0
icm_n 0 inn dc 0 ac 0

* Datasheet curves, written only when the run sets curves=1
.param curves=0
.csparam curves={curves}

.control
ac lin 1 100k 100k
let gain_dm = mag(v(outp) - v(outn)) / 1u
alter @iac_p[acmag] = 0
alter @iac_n[acmag] = 0
alter @icm_p[acmag] = 1u
alter @icm_n[acmag] = 1u
ac lin 1 100k 100k
let gain_cm = mag(v(outp) - v(outn)) / 1u
let cmrr_db = db(ac1.gain_dm / gain_cm)
let dm_kohm = ac1.gain_dm / 1e3
echo "dm_kohm = $&dm_kohm"
echo "cmrr_db = $&cmrr_db"
if curves > 0
  ac dec 10 1k 10meg
  let cm_ohm = mag(v(outp) - v(outn)) / 1u
  alter @icm_p[acmag] = 0
  alter @icm_n[acmag] = 0
  alter @iac_p[acmag] = 0.5u
  alter @iac_n[acmag] = 0.5u
  ac dec 10 1k 10meg
  let dm_ohm = mag(v(outp) - v(outn)) / 1u
  let cmrr_curve_db = db(dm_ohm / ac3.cm_ohm)
  wrdata cmrr_curve.txt cmrr_curve_db dm_ohm
end
.endc
.end
