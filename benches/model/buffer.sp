model block: buffer core current gain, input pins and pole
.include benches/bridge.spice

* Supply and bias
* The sink on ib_buf stands for the bias cell's mirror of ibias. The model bench sets
* ib_buf_bias to what the bias cell's own block run draws, because the common-gate
* current, and with it the pins' conductance, follows it.
.param ib_buf_bias=5u
vsupply vdd 0 {vdd}
ibuf_bias ib_buf 0 dc {ib_buf_bias}

* Bridge at the corner's common-mode current, pins measured through 0 V sources
vidiff idiff 0 0
xsensor bp bn idiff ciia_bridge icm={icm} cwire={cwire}
vpin_p bp inp 0
vpin_n bn inn 0

* Common-mode drive into both pins, and differential drive for the AC run
* (1 V on cmdrive is 1 uA into each pin)
vcmdrive cmdrive 0 0
gcm_p 0 bp cmdrive 0 1u
gcm_n 0 bn cmdrive 0 1u
iac_p 0 bp dc 0 ac 0.5u
iac_n bn 0 dc 0 ac 0.5u

* Buffer into summing nodes held at vdd/2, as the TIA's virtual ground
xdut vdd 0 inp inn sum_p sum_n ib_buf ciia_buffer
vsum_p sum_p 0 {vdd/2}
vsum_n sum_n 0 {vdd/2}

.control
set wr_singlescale
set wr_vecnames

* Sweep the bridge imbalance past 4 uA at the pins
dc vidiff -5 5 0.5
let pin_diff = i(vpin_p) - i(vpin_n)
let pin_cm = (i(vpin_p) + i(vpin_n)) / 2
let sum_diff = i(vsum_p) - i(vsum_n)
let pin_vdm = v(inp) - v(inn)
let pin_vcm = (v(inp) + v(inn)) / 2
let supply = -i(vsupply)
wrdata buffer_dc.txt pin_diff pin_cm sum_diff pin_vdm pin_vcm supply

* Step the common-mode current by 1 uA into each pin
dc vcmdrive 0 1 1
let pin_diff = i(vpin_p) - i(vpin_n)
let pin_cm = (i(vpin_p) + i(vpin_n)) / 2
let sum_diff = i(vsum_p) - i(vsum_n)
let pin_vdm = v(inp) - v(inn)
let pin_vcm = (v(inp) + v(inn)) / 2
let supply = -i(vsupply)
wrdata buffer_cm.txt pin_diff pin_cm sum_diff pin_vdm pin_vcm supply

* Current gain, pin admittance and transadmittance against frequency
ac dec 20 10k 1g
let gain = mag((i(vsum_p) - i(vsum_n)) / (i(vpin_p) - i(vpin_n)))
let pin_y = (i(vpin_p) - i(vpin_n)) / (v(inp) - v(inn))
let pin_g = real(pin_y)
let pin_b = imag(pin_y)
let transfer = mag((i(vsum_p) - i(vsum_n)) / (v(inp) - v(inn)))
wrdata buffer_ac.txt gain pin_g pin_b transfer

* Supply current with the bias removed
alter ibuf_bias dc = 0
op
let off = -i(vsupply)
echo "buffer_off = $&off"
reset

* Pin conductance, gain, transadmittance corner and common-gate current at the
* corner's icm (level 0), then at 10 and 30 uA. The common-gate current is read as
* in the buffer_iq bench, with the summing nodes at ground.
op
let half = v(vdd) / 2
set half = "$&half"
echo "level pin_cm pin_vcm pin_g gain corner i_cg" > buffer_icm.txt
foreach level 0 10e-6 30e-6
  if $level gt 0
    alterparam icm = $level
    reset
  end
  ac dec 20 10k 1g
  let pin_g = real((i(vpin_p) - i(vpin_n)) / (v(inp) - v(inn)))
  let gain = real((i(vsum_p) - i(vsum_n)) / (i(vpin_p) - i(vpin_n)))
  let transfer = mag((i(vsum_p) - i(vsum_n)) / (v(inp) - v(inn)))
  let target = transfer[0] / sqrt(2)
  meas ac corner when transfer = $&target fall = 1
  let pin_g0 = pin_g[0]
  let gain0 = gain[0]
  set pin_g = "$&pin_g0"
  set gain = "$&gain0"
  set corner = "$&corner"
  op
  let pin_cm = (i(vpin_p) + i(vpin_n)) / 2
  let pin_vcm = (v(inp) + v(inn)) / 2
  set pin_cm = "$&pin_cm"
  set pin_vcm = "$&pin_vcm"
  alter vsum_p dc = 0
  alter vsum_n dc = 0
  op
  let i_cg = (i(vsum_p) + i(vsum_n)) / 2
  echo "$level $pin_cm $pin_vcm $pin_g $gain $corner $&i_cg" >> buffer_icm.txt
  alter vsum_p dc = $half
  alter vsum_n dc = $half
end
.endc
.end
