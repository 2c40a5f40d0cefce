model block: buffer core current gain, input pins and pole
.include benches/bridge.spice

* Supply and bias
* A 5 uA sink on ib_buf stands for the bias cell's 1:1 mirror of ibias.
vsupply vdd 0 {vdd}
ibuf_bias ib_buf 0 dc 5u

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

* Current gain against frequency
ac dec 20 10k 1g
let gain = mag((i(vsum_p) - i(vsum_n)) / (i(vpin_p) - i(vpin_n)))
wrdata buffer_ac.txt gain

* Supply current with the bias removed
alter ibuf_bias dc = 0
op
let off = -i(vsupply)
echo "buffer_off = $&off"
.endc
.end
