en_pulse: least en low time that restarts calibration
.include spice/ciia_amp.spice
.include benches/bridge.spice
.model ciia_cal_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/ciia_cal.vvp"]

* Low pulse widths on en, one slot each
* Every width runs in one transient, because the logic image cannot be loaded
* twice in one simulator session. Widths are taken between the half-supply
* points of 5 ps edges, so that the narrowest still reach ground. The logic
* resets at once on en, so the least width lies far below a microsecond, and the
* narrow widths bracket it.
.param first=17u slot=17u edge=0.005n
.param width0=0.01n width1=0.02n width2=0.05n width3=0.1n width4=0.2n width5=1n width6=2u
.param start0={first} start1={first + slot} start2={first + 2 * slot} start3={first + 3 * slot}
.param start4={first + 4 * slot} start5={first + 5 * slot} start6={first + 6 * slot}
.csparam first={first}
.csparam slot={slot}
.csparam edge={edge}
.csparam width0={width0}
.csparam width1={width1}
.csparam width2={width2}
.csparam width3={width3}
.csparam width4={width4}
.csparam width5={width5}
.csparam width6={width6}

* Supply, bias, enable and clock
vsupply vdd 0 {vdd}
ibias_source vdd ibias dc 5u
ven en 0 pwl(0 0 1u 0 1.001u {vdd}
+ {start0} {vdd} {start0 + edge} 0 {start0 + width0} 0 {start0 + width0 + edge} {vdd}
+ {start1} {vdd} {start1 + edge} 0 {start1 + width1} 0 {start1 + width1 + edge} {vdd}
+ {start2} {vdd} {start2 + edge} 0 {start2 + width2} 0 {start2 + width2 + edge} {vdd}
+ {start3} {vdd} {start3 + edge} 0 {start3 + width3} 0 {start3 + width3 + edge} {vdd}
+ {start4} {vdd} {start4 + edge} 0 {start4 + width4} 0 {start4 + width4 + edge} {vdd}
+ {start5} {vdd} {start5 + edge} 0 {start5 + width5} 0 {start5 + width5 + edge} {vdd}
+ {start6} {vdd} {start6 + edge} 0 {start6 + width6} 0 {start6 + width6 + edge} {vdd})
vclock clock 0 pulse(0 {vdd} 0.25u 1n 1n 499n 1u)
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
save v(vdd) v(en) v(done) v(xdut.hold) v(xdut.t5) v(xdut.t4) v(xdut.t3) v(xdut.t2) v(xdut.t1) v(xdut.t0)
* Cap the step at 20 ns, as in the whole bench
tran 2n 136u 0 20n
let half = 0.5 * v(vdd)[0]
let slots = 7

* Check the first calibration
meas tran t_first when v(done) = $&half rise = 1 to = $&first
let first_cal_us = (t_first - 1u) * 1e6
echo "first_cal_us = $&first_cal_us"
let t_code = first - 0.5u
meas tran first_b5 find v(xdut.t5) at = $&t_code
meas tran first_b4 find v(xdut.t4) at = $&t_code
meas tran first_b3 find v(xdut.t3) at = $&t_code
meas tran first_b2 find v(xdut.t2) at = $&t_code
meas tran first_b1 find v(xdut.t1) at = $&t_code
meas tran first_b0 find v(xdut.t0) at = $&t_code
let code_first = 32 * (first_b5 gt half) + 16 * (first_b4 gt half) + 8 * (first_b3 gt half) + 4 * (first_b2 gt half) + 2 * (first_b1 gt half) + (first_b0 gt half)
echo "code_first = $&code_first"

* Classify each slot from the waveforms
* A slot restarted if done fell, hold fell again after en rose (a fresh search)
* and done rose again before the slot ended. It did not restart if done and
* hold never left high. Anything else is undecided.
let restarted = vector(slots) * 0
let undecided = 0
let least = -1
foreach k 0 1 2 3 4 5 6
  let start = first + $k * slot
  let rise = start + width$k + edge
  let finish = start + slot - 0.2u
  let after_rise = (time gt rise) and (time lt finish)
  let in_slot = (time gt start) and (time lt finish)
  let done_low = vecmin(v(done) + 10 * (1 - in_slot)) lt half
  let hold_low = vecmin(v(xdut.hold) + 10 * (1 - after_rise)) lt half
  meas tran done_end find v(done) at = $&finish
  let done_high = done_end gt half
  let verdict = done_low * hold_low * done_high
  let quiet = (1 - done_low) * (1 - hold_low) * done_high
  let width_ps = width$k * 1e12
  if verdict
    echo "slot $k: en low $&width_ps ps, restarted"
    let restarted[$k] = 1
  else
    if quiet
      echo "slot $k: en low $&width_ps ps, no restart"
    else
      echo "slot $k: en low $&width_ps ps, undecided (done low $&done_low, search $&hold_low, done at end $&done_high)"
      let undecided = 1
    end
  end
end

* Take the least width that restarted, with every wider one restarted too
let k = slots - 1
while k ge 0
  if restarted[$&k]
    let least = k
  else
    break
  end
  let k = k - 1
end
let narrower = 0
let k = 0
while k lt least
  let narrower = narrower + restarted[$&k]
  let k = k + 1
end

* Print the figures only when the slots decide them
* A restart at the narrowest width leaves the least width below the range, and
* a narrower restart below a refused one breaks the ordering, so both fail.
if undecided
  echo "en_pulse: an undecided slot, no figure"
else
  if least lt 1
    echo "en_pulse: no bracketing width, no figure"
  else
    if narrower gt 0
      echo "en_pulse: restarts out of order, no figure"
    else
      set slot_index = "$&least"
      let start = first + $slot_index * slot
      let rise = start + width$slot_index + 0.5 * edge
      let finish = start + slot - 0.2u
      meas tran t_restart when v(done) = $&half rise = 1 from = $&rise to = $&finish
      let en_low_min_us = width$slot_index * 1e6
      let restart_cal_us = (t_restart - rise) * 1e6
      let t_code = finish
      meas tran restart_b5 find v(xdut.t5) at = $&t_code
      meas tran restart_b4 find v(xdut.t4) at = $&t_code
      meas tran restart_b3 find v(xdut.t3) at = $&t_code
      meas tran restart_b2 find v(xdut.t2) at = $&t_code
      meas tran restart_b1 find v(xdut.t1) at = $&t_code
      meas tran restart_b0 find v(xdut.t0) at = $&t_code
      let code_restart = 32 * (restart_b5 gt half) + 16 * (restart_b4 gt half) + 8 * (restart_b3 gt half) + 4 * (restart_b2 gt half) + 2 * (restart_b1 gt half) + (restart_b0 gt half)
      echo "en_low_min_us = $&en_low_min_us"
      echo "restart_cal_us = $&restart_cal_us"
      echo "code_restart = $&code_restart"
    end
  end
end
.endc
.end
