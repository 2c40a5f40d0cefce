startup: enable step, then a power cycle with a supply ramp and enable high
.include spice/ciia_amp.spice
.include benches/bridge.spice
.model ciia_cal_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/ciia_cal.vvp"]

* Enable step at 1 us. The supply then falls to zero at 9.5 us and ramps back
* from 12 us to 17 us with enable tied high. Both cases run in one transient,
* because the logic image cannot be loaded twice in one simulator session.
vsupply vdd 0 pwl(0 {vdd} 9.5u {vdd} 10u 0 12u 0 17u {vdd})
ibias_source vdd ibias dc 5u
ben en 0 v = v(vdd) * min(1, max(0, (time - 1u) / 1n))
vclock clock 0 pulse(0 {vdd} 0.25u 1n 1n 499n 1u)
rclock clock clk 1k

* Amplifier, sensor and loads
xdut vdd 0 inp inn outp outn ibias en clk done ciia_amp
xsensor inp inn idiff ciia_bridge icm={icm} cwire={cwire}
vidiff idiff 0 0
cload_p outp 0 2p
cload_n outn 0 2p
cload_done done 0 5f

* Solve with KLU, which is faster than the default solver on the extracted cells
.options klu

.control
* Cap the step at 20 ns, as in the whole bench, and stop once a ramp calibration of
* 20 us would have ended
tran 2n 37.5u 0 20n
let vod = v(outp) - v(outn)
let vcm = 0.5 * (v(outp) + v(outn))
let vin = v(inp)
let half = 0.5 * v(vdd)[0]

* Enable step, settled before the search moves the trim code
meas tran vod_end find vod at = 8.5u
meas tran vcm_end find vcm at = 8.5u
meas tran vin_end find vin at = 8.5u
let vod_error = abs(vod - vod_end) - 5m
let vcm_error = abs(vcm - vcm_end) - 10m
let vin_error = abs(vin - vin_end) - 5m
let t_vod = 1u
let t_vcm = 1u
let t_vin = 1u
meas tran t_vod when vod_error = 0 cross = last from = 1u to = 8.5u
meas tran t_vcm when vcm_error = 0 cross = last from = 1u to = 8.5u
meas tran t_vin when vin_error = 0 cross = last from = 1u to = 8.5u
let t_last = t_vod
let t_last = t_last + (t_vcm - t_last) * (t_vcm gt t_last)
let t_last = t_last + (t_vin - t_last) * (t_vin gt t_last)
let settle_enable_us = (t_last - 1u) * 1e6

* Supply ramp, settled from the end of the ramp until the search moves the code
* The half step of the DAC enters when hold falls, so settling is judged just before it
meas tran t_search when v(xdut.hold) = $&half fall = 1 from = 17u
let t_end = t_search - 0.05u
meas tran ramp_vod_end find vod at = $&t_end
meas tran ramp_vcm_end find vcm at = $&t_end
meas tran ramp_vin_end find vin at = $&t_end
let vod_error = abs(vod - ramp_vod_end) - 5m
let vcm_error = abs(vcm - ramp_vcm_end) - 10m
let vin_error = abs(vin - ramp_vin_end) - 5m
let ramp_t_vod = 17u
let ramp_t_vcm = 17u
let ramp_t_vin = 17u
meas tran ramp_t_vod when vod_error = 0 cross = last from = 17u to = $&t_end
meas tran ramp_t_vcm when vcm_error = 0 cross = last from = 17u to = $&t_end
meas tran ramp_t_vin when vin_error = 0 cross = last from = 17u to = $&t_end
let t_last = ramp_t_vod
let t_last = t_last + (ramp_t_vcm - t_last) * (ramp_t_vcm gt t_last)
let t_last = t_last + (ramp_t_vin - t_last) * (ramp_t_vin gt t_last)
let settle_ramp_us = (t_last - 17u) * 1e6
meas tran t_done when v(done) = $&half rise = 1 from = 17u
let ramp_cal_us = (t_done - 17u) * 1e6

let settle_us = settle_enable_us
let settle_us = settle_us + (settle_ramp_us - settle_us) * (settle_ramp_us gt settle_us)
echo "settle_enable_us = $&settle_enable_us"
echo "settle_ramp_us = $&settle_ramp_us"
echo "ramp_cal_us = $&ramp_cal_us"
echo "settle_us = $&settle_us"
.endc
.end
