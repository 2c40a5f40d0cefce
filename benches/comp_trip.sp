* Comparator trip point from a slow input ramp
.param vsup = {vdd}

vdd vdd 0 {vsup}
vlogic logic 0 {vsup}
vcm cm 0 {vsup / 2}

* Ramp the difference from -12 mV to +12 mV, 0.5 mV per strobe
vdiff diff 0 pwl(0 -12.25m 49u 12.25m)
einp inp cm diff 0 0.5
einn inn cm diff 0 -0.5

vstrobe strobe_n 0 pulse(0 {vsup} 0 1n 1n 499n 1u)
xgate strobe_n 0 0 0 logic logic clk sky130_fd_sc_hd__nor2_1
xdut vdd 0 inp inn clk q ciia_comp
xload q 0 0 logic logic qbuf sky130_fd_sc_hd__buf_2

.control
* Cap the step at 1 ns, because each decision resolves a fraction of a millivolt
tran 1n 49u 0 1n
let vhalf = v(vdd)[0] / 2

* Find the first strobe that decides high
meas tran tlow find v(q) at=1.4u > /dev/null
meas tran ttrip when v(q)=vhalf rise=1 td=1.4u > /dev/null
meas tran dtrip find v(diff) at=ttrip > /dev/null

* Place the trip between this strobe and the previous one
let trip_mv = 1e3 * dtrip - 0.25
let offset_mv = abs(trip_mv)
let low_first = tlow lt vhalf
echo "trip_mv = $&trip_mv"
echo "offset_mv = $&offset_mv"
echo "low_first = $&low_first"
.endc
.end
