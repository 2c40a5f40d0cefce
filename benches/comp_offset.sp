* Comparator decisions at +-1 mV
.param vsup = {vdd}

vdd vdd 0 {vsup}
vlogic logic 0 {vsup}
vcm cm 0 {vsup / 2}

* Alternate the input sign every strobe, changing it while the clock is low
vdiff diff 0 pwl(0 1m 1.2u 1m 1.201u -1m 2.2u -1m 2.201u 1m 3.2u 1m 3.201u -1m)
einp inp cm diff 0 0.5
einn inn cm diff 0 -0.5

* Strobe four times through the clock gate, high from 0.5 us to 1 us of each
* period, then hold the clock low for the idle current
vstrobe strobe_n 0 pwl(0 0 1n {vsup} 500n {vsup} 501n 0 1000n 0 1001n {vsup} 1500n {vsup} 1501n 0 2000n 0 2001n {vsup}
+ 2500n {vsup} 2501n 0 3000n 0 3001n {vsup} 3500n {vsup} 3501n 0 4000n 0 4001n {vsup})
xgate strobe_n 0 0 0 logic logic clk sky130_fd_sc_hd__nor2_1
xdut vdd 0 inp inn clk q ciia_comp
xload q 0 0 logic logic qbuf sky130_fd_sc_hd__buf_2

.control
* Cap the step at 0.25 ns: a 1 ns cap moves the decision time by 4 % at ss_cold
tran 0.1n 12u 0 0.25n
let vhalf = v(vdd)[0] / 2

* Time each decision from the clock edge
meas tran tclk1 when v(clk)=vhalf rise=1 > /dev/null
meas tran tclk2 when v(clk)=vhalf rise=2 > /dev/null
meas tran tclk3 when v(clk)=vhalf rise=3 > /dev/null
meas tran tclk4 when v(clk)=vhalf rise=4 > /dev/null
meas tran tfall2 when v(q)=vhalf fall=1 td=1.4u > /dev/null
meas tran trise3 when v(q)=vhalf rise=1 td=2.4u > /dev/null
meas tran tfall4 when v(q)=vhalf fall=1 td=3.4u > /dev/null
let decide2 = tfall2 - tclk2
let decide3 = trise3 - tclk3
let decide4 = tfall4 - tclk4
let decide_ns = 1e9 * max(decide2, max(decide3, decide4))

* Check the held value late in each clock-low phase
meas tran q1 find v(q) at=1.45u > /dev/null
meas tran q2 find v(q) at=2.45u > /dev/null
meas tran q3 find v(q) at=3.45u > /dev/null
meas tran q4 find v(q) at=4.15u > /dev/null
let ok = (q1 gt vhalf) * (q2 lt vhalf) * (q3 gt vhalf) * (q4 lt vhalf)

* Take the comparator's own idle current once the tail node has settled
meas tran idle avg i(vdd) from=11u to=12u > /dev/null
let idle_na = abs(idle) * 1e9
echo "decide_ns = $&decide_ns"
echo "ok = $&ok"
echo "idle_na = $&idle_na"
.endc
.end
