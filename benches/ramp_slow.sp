ramp_slow: 1 ms supply ramp with enable high, then offset and transimpedance
.include spice/ciia_amp.spice
.include benches/bridge.spice
.model ciia_cal_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/ciia_cal.vvp"]

* Supply, bias, enable and clock
vsupply vdd 0 pwl(0 0 1m {vdd})
ibias_source vdd ibias dc 5u
* Enable follows the supply from the start
ben en 0 v = v(vdd)
vclock clock 0 pulse(0 {vdd} 0.25u 1n 1n 499n 1u)
rclock clock clk 1k

* Amplifier, sensor and loads
xdut vdd 0 inp inn outp outn ibias en clk done ciia_amp
xsensor pin_p pin_n idiff ciia_bridge icm={icm} cwire={cwire}
vsense_p pin_p inp 0
vsense_n pin_n inn 0
vidiff idiff 0 pwl(0 0 1.022m 0 1.02202m 4.5 1.025m 4.5 1.02502m -4.5)
cload_p outp 0 2p
cload_n outn 0 2p
cload_done done 0 5f

* Solve with KLU, which is faster than the default solver on the extracted cells
.options klu

.control
* Cap the step at 20 ns, as in the whole bench
tran 5n 1.028m 0 20n
let vod = v(outp) - v(outn)
let id = i(vsense_p) - i(vsense_n)

* Supply and time at done
let half = 0.5 * v(vdd)[length(v(vdd)) - 1]
meas tran t_done when v(done) = $&half rise = 1
meas tran vdd_done find v(vdd) at = t_done
let done_us = t_done * 1e6

* Held output and current at zero, +4 and -4 uA
meas tran vod_zero avg vod from = 1.021m to = 1.022m
meas tran id_zero avg id from = 1.021m to = 1.022m
meas tran vod_pos avg vod from = 1.0245m to = 1.025m
meas tran id_pos avg id from = 1.0245m to = 1.025m
meas tran vod_neg avg vod from = 1.0275m to = 1.028m
meas tran id_neg avg id from = 1.0275m to = 1.028m
let rt = (vod_pos - vod_neg) / (id_pos - id_neg)
* Offset is the held output at balance over the transimpedance. The pin current at
* balance comes from the pins' voltage offset through the arms, which the trim has
* already nulled, so it is printed apart and never subtracted.
let offset_na = abs(vod_zero) / rt * 1e9
let id_zero_na = id_zero * 1e9
let rt_kohm = rt / 1e3
echo "done_us = $&done_us"
echo "vdd_done = $&vdd_done"
echo "offset_na = $&offset_na"
echo "id_zero_na = $&id_zero_na"
echo "rt_kohm = $&rt_kohm"
.endc
.end
