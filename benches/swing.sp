swing: output clip levels and linear input range, trimmed
.include spice/ciia_amp.spice
.include benches/bridge.spice

* Supply, bias and control
vsupply vdd 0 {vdd}
ibias_source vdd ibias dc 5u
ven en 0 {vdd}
vclk clk 0 0
vhold hold 0 {vdd}

* Held trim code, set by the search below
vt5 t5 0 {vdd}
vt4 t4 0 0
vt3 t3 0 0
vt2 t2 0 0
vt1 t1 0 0
vt0 t0 0 0

* Amplifier, sensor and loads
xdut vdd 0 inp inn outp outn ibias en clk cmp pg en_i clk_i hold t0 t1 t2 t3 t4 t5 ciia_core
xsensor pin_p pin_n idiff ciia_bridge icm={icm} cwire={cwire}
vsense_p pin_p inp 0
vsense_n pin_n inn 0
vidiff idiff 0 0
cload_p outp 0 2p
cload_n outn 0 2p

* Sweep span at the pins and the step, in uA
.param span=12 step=0.1
.csparam span={span}
.csparam step={step}

.control
* Find the trim code as the logic does, one bit a step
op
let vhigh = v(vdd)
set vhigh = "$&vhigh"
set trial = 5
foreach next 4 3 2 1 0 -1
  if v(outp) - v(outn) gt 0
    alter vt$trial dc = 0
  end
  if $next ge 0
    alter vt$next dc = $vhigh
    set trial = $next
  end
  op
end
let code = 0
foreach bit 5 4 3 2 1 0
  let code = code * 2
  if v(t$bit) gt 0.5 * $vhigh
    let code = code + 1
  end
end
echo "code = $&code"

* Scale the sensor so that the sweep lands near the span at the pins
* The arms share the signal with the input resistance, so the imbalance per uA
* at the pins is taken from a small step first.
dc vidiff -1 1 1
let id = i(vsense_p) - i(vsense_n)
let per_ua = 2u / (id[2] - id[0])
let stop = span * per_ua
let increment = step * per_ua
set stop = "$&stop"
set increment = "$&increment"

* Sweep past the clip at both ends
dc vidiff -$stop $stop $increment
let vod = v(outp) - v(outn)
let id = i(vsense_p) - i(vsense_n)
let id_ua = id * 1e6
let last = length(id) - 1
let middle = floor(last / 2)
let id_low_ua = id_ua[0]
let id_high_ua = id_ua[last]
echo "id_low_ua = $&id_low_ua"
echo "id_high_ua = $&id_high_ua"

* Compare the local slope with the small-signal slope at balance
let slope = deriv(vod) / deriv(id)
let slope_zero = slope[middle]
let slope_zero_kohm = slope_zero / 1e3
echo "slope_zero_kohm = $&slope_zero_kohm"
let ratio = slope / slope_zero
let outside = abs(ratio - 1) gt 0.01
let positive = id gt id[middle]
let negative = id lt id[middle]

* Take each end of the linear range as the last point inside it
* The first point outside at each end is found by index, and the point before it
* toward balance closes the range.
let first_high = last + 1
let first_low = -1
let index = middle
while index le last
  if outside[$&index]
    let first_high = index
    break
  end
  let index = index + 1
end
let index = middle
while index ge 0
  if outside[$&index]
    let first_low = index
    break
  end
  let index = index - 1
end

* Print the clip levels only where the transfer has flattened at both ends
* The end slope must be below a tenth of the small-signal slope, or the sweep
* has not reached the clip.
let flat = (ratio[0] lt 0.1) * (ratio[last] lt 0.1)
if flat
  let outp_high_v = vecmax(v(outp))
  let outp_low_v = vecmin(v(outp))
  let outn_high_v = vecmax(v(outn))
  let outn_low_v = vecmin(v(outn))
  echo "outp_high_v = $&outp_high_v"
  echo "outp_low_v = $&outp_low_v"
  echo "outn_high_v = $&outn_high_v"
  echo "outn_low_v = $&outn_low_v"
else
  echo "swing: no clip within the sweep, no clip levels"
end

* Print the linear range only where it ends inside the sweep at both ends
if (first_high le last) and (first_low ge 0)
  let high_end = first_high - 1
  let low_end = first_low + 1
  let linear_high_ua = abs(id_ua[$&high_end] - id_ua[$&middle])
  let linear_low_ua = abs(id_ua[$&low_end] - id_ua[$&middle])
  echo "linear_high_ua = $&linear_high_ua"
  echo "linear_low_ua = $&linear_low_ua"
  if linear_high_ua le linear_low_ua
    let linear_ua = linear_high_ua
    let linear_vod_v = abs(vod[$&high_end])
  else
    let linear_ua = linear_low_ua
    let linear_vod_v = abs(vod[$&low_end])
  end
  echo "linear_ua = $&linear_ua"
  echo "linear_vod_v = $&linear_vod_v"
else
  echo "swing: the slope stays within 1 % across the sweep, no linear range"
end
.endc
.end
