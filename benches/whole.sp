whole: enable, calibrate, then 0, +4 and -4 uA
.include spice/ciia_amp.spice
.include benches/bridge.spice
.model ciia_cal_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/ciia_cal.vvp"]

* Supply, bias, enable and clock
vsupply vdd 0 {vdd}
ibias_source vdd ibias dc 5u
ven en 0 pwl(0 0 1u 0 1.001u {vdd})
vclock clock 0 pulse(0 {vdd} 0.25u 1n 1n 499n 1u)
rclock clock clk 1k

* Amplifier, sensor and loads
xdut vdd 0 inp inn outp outn ibias en clk done ciia_amp
xsensor pin_p pin_n idiff ciia_bridge icm={icm} cwire={cwire}
vsense_p pin_p inp 0
vsense_n pin_n inn 0
* About 4.5 uA of imbalance gives near 4 uA at the pins, the rest flowing in the arms
* Done rises at 15.25 us, or 16.25 us after one missed cycle, and each average
* below starts 1.25 us or more after the event before it, once the output has settled
vidiff idiff 0 pwl(0 0 18.5u 0 18.52u 4.5 20.75u 4.5 20.77u -4.5)
cload_p outp 0 2p
cload_n outn 0 2p
cload_done done 0 5f

* Datasheet curves, written only when the run sets curves=1
.param curves=0
.csparam curves={curves}

* Solve with KLU, which is faster than the default solver on the extracted cells
.options klu

.control
* Cap the step at 20 ns: a 50 ns cap turns a trim decision that sits on a tie
tran 2n 23u 0 20n
let vod = v(outp) - v(outn)
let id = i(vsense_p) - i(vsense_n)
let supply_current = -i(vsupply)

* Calibration time from enable
let half = 0.5 * v(vdd)[0]
meas tran t_en when v(en) = $&half rise = 1
meas tran t_done when v(done) = $&half rise = 1
let cal_us = (t_done - t_en) * 1e6
echo "cal_us = $&cal_us"

* Supply current with en low
meas tran idd_off avg supply_current from = 0.2u to = 0.9u
let powerdown_ua = idd_off * 1e6
echo "powerdown_ua = $&powerdown_ua"

* Held output and current at zero, +4 and -4 uA
* A done later than 16.3 us leaves the zero window unsettled, so the held figures are
* then not printed and their rows fail for want of a figure
if t_done gt 16.3u
  echo "whole: done at $&t_done s, too late for the held windows"
else
  meas tran vod_zero avg vod from = 17.5u to = 18.5u
  meas tran id_zero avg id from = 17.5u to = 18.5u
  meas tran vod_pos avg vod from = 20.25u to = 20.75u
  meas tran id_pos avg id from = 20.25u to = 20.75u
  meas tran vod_neg avg vod from = 22.5u to = 23u
  meas tran id_neg avg id from = 22.5u to = 23u
  meas tran idd_avg avg supply_current from = 17.5u to = 18.5u
  let rt = (vod_pos - vod_neg) / (id_pos - id_neg)

  * Offset is the held output at balance over the transimpedance. The pin current at
  * balance comes from the pins' voltage offset through the arms, which the trim has
  * already nulled, so it is printed apart and never subtracted.
  let offset_na = abs(vod_zero) / rt * 1e9
  let id_zero_na = id_zero * 1e9
  let rt_kohm = rt / 1e3
  let power_uw = idd_avg * v(vdd)[0] * 1e6
  let id_pos_ua = id_pos * 1e6
  let id_neg_ua = id_neg * 1e6
  echo "id_pos_ua = $&id_pos_ua"
  echo "id_neg_ua = $&id_neg_ua"
  echo "offset_na = $&offset_na"
  echo "id_zero_na = $&id_zero_na"
  echo "rt_kohm = $&rt_kohm"
  echo "power_uw = $&power_uw"
end
if curves > 0
  let code = 32 * (v(xdut.t5) gt half) + 16 * (v(xdut.t4) gt half) + 8 * (v(xdut.t3) gt half) + 4 * (v(xdut.t2) gt half) + 2 * (v(xdut.t1) gt half) + (v(xdut.t0) gt half)
  let done_v = v(done)
  wrdata whole_curve.txt vod code done_v id
end
.endc
.end
