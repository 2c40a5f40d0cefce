clock_gap: calibration with missed clock cycles during the search
.include spice/ciia_amp.spice
.include benches/bridge.spice
.model ciia_cal_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/ciia_cal.vvp"]

* Three calibrations in one transient
* The first follows power-up. en then falls for 3 us twice, and the search after
* the second rise loses gap_cycles clock cycles. The two restarts start alike, so
* the first of them is the uninterrupted reference. One transient holds all three,
* because the logic image cannot be loaded twice in one simulator session.
.param period=1u restart=20u gapped=39u low_time=3u gap_cycles=3
* The gap starts 10 periods after en, with the clock low, inside the search.
.param gap_start={gapped + 10 * period} gap_end={gap_start + gap_cycles * period}
.csparam period={period}
.csparam restart={restart}
.csparam gapped={gapped}
.csparam gap_start={gap_start}
.csparam gap_cycles={gap_cycles}

* Supply, bias, enable and clock
vsupply vdd 0 {vdd}
ibias_source vdd ibias dc 5u
ven en 0 pwl(0 0 1u 0 1.001u {vdd}
+ {restart - low_time} {vdd} {restart - low_time + 1n} 0 {restart} 0 {restart + 1n} {vdd}
+ {gapped - low_time} {vdd} {gapped - low_time + 1n} 0 {gapped} 0 {gapped + 1n} {vdd})
vfree free 0 pulse(0 {vdd} 0.25u 1n 1n 499n {period})
vgate gate 0 pwl(0 1 {gap_start} 1 {gap_start + 1n} 0 {gap_end} 0 {gap_end + 1n} 1)
bclock clock 0 v = v(free) * v(gate)
rclock clock clk 1k

* Amplifier, balanced sensor and loads
xdut vdd 0 inp inn outp outn ibias en clk done ciia_amp
xsensor inp inn idiff ciia_bridge icm={icm} cwire={cwire}
vidiff idiff 0 0
cload_p outp 0 2p
cload_n outn 0 2p
cload_done done 0 5f

* Solve with KLU, which is faster than the default solver on the extracted cells
.options klu

.control
save v(vdd) v(en) v(done) v(clk) v(xdut.hold) v(xdut.t5) v(xdut.t4) v(xdut.t3) v(xdut.t2) v(xdut.t1) v(xdut.t0)
* Cap the step at 20 ns, as in the whole bench
tran 2n 60u 0 20n
let half = 0.5 * v(vdd)[0]

* Time each calibration from its en edge
let en_first = 1u + 0.5n
let en_reference = restart + 0.5n
let en_gapped = gapped + 0.5n
meas tran t_first when v(done) = $&half rise = 1 from = $&en_first to = $&restart
meas tran t_reference when v(done) = $&half rise = 1 from = $&en_reference to = $&gapped
meas tran t_gapped when v(done) = $&half rise = 1 from = $&en_gapped
let cal_us = (t_first - en_first) * 1e6
let cal_us_reference = (t_reference - en_reference) * 1e6
let cal_us_with_gap = (t_gapped - en_gapped) * 1e6
echo "cal_us = $&cal_us"
echo "cal_us_reference = $&cal_us_reference"
echo "cal_us_with_gap = $&cal_us_with_gap"

* Read the held codes just before the next en fall and at the end
let t_code = restart - 3.5u
meas tran first_b5 find v(xdut.t5) at = $&t_code
meas tran first_b4 find v(xdut.t4) at = $&t_code
meas tran first_b3 find v(xdut.t3) at = $&t_code
meas tran first_b2 find v(xdut.t2) at = $&t_code
meas tran first_b1 find v(xdut.t1) at = $&t_code
meas tran first_b0 find v(xdut.t0) at = $&t_code
let t_code = gapped - 3.5u
meas tran reference_b5 find v(xdut.t5) at = $&t_code
meas tran reference_b4 find v(xdut.t4) at = $&t_code
meas tran reference_b3 find v(xdut.t3) at = $&t_code
meas tran reference_b2 find v(xdut.t2) at = $&t_code
meas tran reference_b1 find v(xdut.t1) at = $&t_code
meas tran reference_b0 find v(xdut.t0) at = $&t_code
let t_code = 59.5u
meas tran gapped_b5 find v(xdut.t5) at = $&t_code
meas tran gapped_b4 find v(xdut.t4) at = $&t_code
meas tran gapped_b3 find v(xdut.t3) at = $&t_code
meas tran gapped_b2 find v(xdut.t2) at = $&t_code
meas tran gapped_b1 find v(xdut.t1) at = $&t_code
meas tran gapped_b0 find v(xdut.t0) at = $&t_code
let code_first = 32 * (first_b5 gt half) + 16 * (first_b4 gt half) + 8 * (first_b3 gt half) + 4 * (first_b2 gt half) + 2 * (first_b1 gt half) + (first_b0 gt half)
let code_without_gap = 32 * (reference_b5 gt half) + 16 * (reference_b4 gt half) + 8 * (reference_b3 gt half) + 4 * (reference_b2 gt half) + 2 * (reference_b1 gt half) + (reference_b0 gt half)
let code_with_gap = 32 * (gapped_b5 gt half) + 16 * (gapped_b4 gt half) + 8 * (gapped_b3 gt half) + 4 * (gapped_b2 gt half) + 2 * (gapped_b1 gt half) + (gapped_b0 gt half)
echo "code_first = $&code_first"
echo "code_without_gap = $&code_without_gap"
echo "code_with_gap = $&code_with_gap"

* Check that the gap fell inside the search and that done waited for it
* A gap outside the search, or done before the clock resumed, leaves the delay
* unexplained, so no delay is printed then.
meas tran hold_at_gap find v(xdut.hold) at = $&gap_start
let gap_end = gap_start + gap_cycles * period
meas tran clock_in_gap max v(clk) from = $&gap_start to = $&gap_end
let in_search = (hold_at_gap lt half) * (clock_in_gap lt half) * (t_gapped gt gap_end)
if in_search
  let cal_delay_cycles = (cal_us_with_gap - cal_us_reference) * 1e-6 / period
  echo "cal_delay_cycles = $&cal_delay_cycles"
else
  echo "clock_gap: the gap missed the search, no delay"
end
.endc
.end
