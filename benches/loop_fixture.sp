loop: fixture for the loop-gain runs, mid code
.include spice/ciia_amp.spice
.include benches/bridge.spice

* Supply, bias and control
vsupply vdd 0 {vdd}
ibias_source vdd ibias dc 5u
ven en 0 {vdd}
vclk clk 0 0
vhold hold 0 {vdd}

* Mid trim code
vt5 t5 0 {vdd}
vt4 t4 0 0
vt3 t3 0 0
vt2 t2 0 0
vt1 t1 0 0
vt0 t0 0 0

* Amplifier, sensor and loads
xdut vdd 0 inp inn outp outn ibias en clk cmp pg en_i clk_i hold t0 t1 t2 t3 t4 t5 ciia_core
xsensor inp inn idiff ciia_bridge icm={icm} cwire={cwire}
vidiff idiff 0 0
* A row's at = {cload = ...} overrides this default, because signoff writes its
* parameters after the deck.
.param cload=2p
cload_p outp 0 {cload}
cload_n outn 0 {cload}

.end
