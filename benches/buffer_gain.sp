buffer_gain: differential current gain of the buffer core at 100 kHz
.include benches/bridge.spice

* Supply and bias
* A 5 uA sink on ib_buf stands for the bias cell's 1:1 mirror of ibias.
vsupply vdd 0 {vdd}
ibuf_bias ib_buf 0 dc 5u

* Bridge at the corner's common-mode current, pins measured through 0 V sources
vidiff idiff 0 0
xsensor bp bn idiff ciia_bridge icm={icm} vpin=0.6
vpin_p bp inp 0
vpin_n bn inn 0

* Differential drive of 1 uA at the pins
iac_p 0 bp dc 0 ac 0.5u
iac_n bn 0 dc 0 ac 0.5u

* Buffer with its sum nodes held at vdd/2, a virtual ground
xdut vdd 0 inp inn sum_p sum_n ib_buf ciia_buffer
vsum_p sum_p 0 {vdd/2}
vsum_n sum_n 0 {vdd/2}

.control
ac lin 1 100k 100k
let pin_diff = i(vpin_p) - i(vpin_n)
let sum_diff = i(vsum_p) - i(vsum_n)
let gain = mag(sum_diff / pin_diff)
let pin_ua = mag(pin_diff) * 1e6
echo "pin_diff_ua = $&pin_ua"
echo "gain = $&gain"
.endc
.end
