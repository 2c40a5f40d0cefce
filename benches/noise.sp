noise: input-referred current noise of the trimmed amplifier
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

* Noise input, referred as a differential current
iac_p 0 inp dc 0 ac 1

* Datasheet curves, written only when the run sets curves=1
.param curves=0
.csparam curves={curves}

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

* Noise at 100 kHz, the sensor arms being noiseless
noise v(outp, outn) iac_p lin 1 100k 100k
let in_pa = inoise_spectrum * 1e12
let out_nv = onoise_spectrum * 1e9
echo "out_nv = $&out_nv"
echo "in_pa = $&in_pa"
* One point a run, because a swept run makes an integrated plot current
if curves > 0
  set appendwrite
  foreach freq 100 200 500 1k 2k 5k 10k 20k 50k 100k 200k 500k 1meg 2meg 5meg 10meg
    noise v(outp, outn) iac_p lin 1 $freq $freq
    wrdata noise_curve.txt inoise_spectrum
  end
end
.endc
.end
