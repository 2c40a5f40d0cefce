rt: transimpedance at -4 and +4 uA, trimmed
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

* Datasheet curves, written only when the run sets curves=1
.param curves=0
.csparam curves={curves}

* Solve with KLU, which is faster than the default solver on the extracted cells
.options klu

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

* Input pins
let vin_v = 0.5 * (v(inp) + v(inn))
echo "vin_v = $&vin_v"

* Step the sensor to -4 and +4 uA at the pins. The arms share the signal with
* the input resistance, so the imbalance is scaled once to land on 4 uA.
dc vidiff -4 4 8
let id = i(vsense_p) - i(vsense_n)
let level = 4 * 8u / (id[1] - id[0])
set level = "$&level"
dc vidiff -$level $level $level
let vod = v(outp) - v(outn)
let id = i(vsense_p) - i(vsense_n)
let rt_kohm = (vod[2] - vod[0]) / (id[2] - id[0]) / 1e3
let id_span_ua = 1e6 * (id[2] - id[0])
echo "id_span_ua = $&id_span_ua"
echo "rt_kohm = $&rt_kohm"

* Write the 17-point transfer for the datasheet plot and the model's linearity record
if curves > 0
  let step = $level / 8
  let stop = $level + $level / 16
  set step = "$&step"
  set stop = "$&stop"
  dc vidiff -$level $stop $step
  let vod = v(outp) - v(outn)
  let id = i(vsense_p) - i(vsense_n)
  wrdata rt_curve.txt id vod
end
.endc
.end
