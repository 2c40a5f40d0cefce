* Comparator offset by a binary search of eight strobes
.param vsup = {vdd}

vdd vdd 0 {vsup}
vlogic logic 0 {vsup}
vcm cm 0 {vsup / 2}

* Search state on an ideal integrator
* After each strobe the difference steps against the decision, by 8 mV first and
* half as much each time, so eight strobes cover +-16 mV to 1/16 mV.
cacc acc 0 1
racc acc 0 1e12
bacc acc 0 i = v(rate) * (2 * u(v(q) - {vsup / 2}) - 1)
vrate rate 0 pwl(0 0 1.1u 0 1.101u 40k 1.3u 40k 1.301u 0
+ 2.1u 0 2.101u 20k 2.3u 20k 2.301u 0 3.1u 0 3.101u 10k 3.3u 10k 3.301u 0
+ 4.1u 0 4.101u 5k 4.3u 5k 4.301u 0 5.1u 0 5.101u 2.5k 5.3u 2.5k 5.301u 0
+ 6.1u 0 6.101u 1.25k 6.3u 1.25k 6.301u 0 7.1u 0 7.101u 625 7.3u 625 7.301u 0
+ 8.1u 0 8.101u 312.5 8.3u 312.5 8.301u 0)

* Then 1 mV below, above and below the trip point that was found, to time decisions
vover over acc pwl(0 0 8.35u 0 8.351u -1m 9.1u -1m 9.101u 1m 10.1u 1m 10.101u -1m)

* TIA outputs: about 2 kOhm of closed-loop output resistance and the 2 pF load that
* the amplifier bench puts on each output
einp inp_src cm over 0 0.5
einn inn_src cm over 0 -0.5
rinp inp_src inp 2k
rinn inn_src inn 2k
cinp inp 0 2p
cinn inn 0 2p

* Strobe at 1 MHz through the clock gate, evaluating in the second half of each period
vstrobe strobe_n 0 pulse({vsup} 0 0.5u 1n 1n 499n 1u)
xgate strobe_n 0 0 0 logic logic clk sky130_fd_sc_hd__nor2_1
xdut vdd 0 inp inn clk q ciia_comp
xload q 0 0 logic logic qbuf sky130_fd_sc_hd__buf_2

.control
save v(acc) v(clk) v(q) v(vdd)
* Cap the step at 1 ns: at 5 ns the last step of one sample in twelve goes the other way
tran 1n 10.8u 0 1n
let vhalf = v(vdd)[0] / 2

* Trip point after the eighth step
meas tran trip find v(acc) at=8.4u > /dev/null
let trip_mv = 1e3 * trip
let offset_mv = abs(trip_mv)

* Decisions at 1 mV of overdrive, rising on the tenth strobe and falling on the eleventh
meas tran tclk10 when v(clk)=vhalf rise=1 td=9.4u > /dev/null
meas tran tclk11 when v(clk)=vhalf rise=1 td=10.4u > /dev/null
meas tran trise when v(q)=vhalf rise=1 td=9.4u > /dev/null
meas tran tfall when v(q)=vhalf fall=1 td=10.4u > /dev/null
let decide_ns = 1e9 * max(trise - tclk10, tfall - tclk11)
meas tran q9 find v(q) at=9.4u > /dev/null
meas tran q10 find v(q) at=10.4u > /dev/null
let ok = (q9 lt vhalf) * (q10 gt vhalf)
echo "trip_mv = $&trip_mv"
echo "offset_mv = $&offset_mv"
echo "decide_ns = $&decide_ns"
echo "ok = $&ok"
.endc
.end
