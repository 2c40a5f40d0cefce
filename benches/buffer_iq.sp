Buffer quiescent current, current gain and pin voltage
.include benches/bridge.spice

* Feed each block from its own supply
vbuf_sup vdd_buf 0 {vdd}
vbias_sup vdd_bias 0 {vdd}
iref vdd_bias ibias 5u
ren vdd_bias en 1k

* Bias the buffer and load the other bias outputs at their pin voltages
xbias vdd_bias 0 ibias en pg vcm itia idac ib_buf ciia_bias
vtia itia 0 0.6
vdac idac 0 {vdd - 0.7}
cpg pg 0 5f

* Drive the buffer from the bridge and hold the sum nodes
vid idiff 0 0
xbridge bp bn idiff ciia_bridge icm={icm} vpin=0.6 cwire={cwire}
vmp bp inp 0
vmn bn inn 0
xbuf vdd_buf 0 inp inn sum_p sum_n ib_buf ciia_buffer
vsp sum_p 0 {vdd/2}
vsn sum_n 0 {vdd/2}

.control
* Operating point at zero signal with the sum nodes at vdd/2
op
let vin = (v(inp) + v(inn)) / 2
let ibuffer = -1e6 * i(vbuf_sup)
let ibiascell = -1e6 * i(vbias_sup)
echo "vin_v = $&vin"
echo "ibuffer_ua = $&ibuffer"
echo "ibias_cell_ua = $&ibiascell"

* Step Id to +4 and -4 uA and compare the sum currents with the pin currents
alter vid dc=4
op
set out_p = $&i(vsp)
set out_n = $&i(vsn)
let id_pos = i(vmp) - i(vmn)
set id_pos = $&id_pos
alter vid dc=-4
op
let id_neg = i(vmp) - i(vmn)
let gain = ($out_p - i(vsp)) / ($id_pos - id_neg)
let gain_n = ($out_n - i(vsn)) / ($id_pos - id_neg)
echo "gain = $&gain"
echo "gain_sum_n = $&gain_n"

* Quiescent current of the common-gate stages. With the sum nodes at ground the
* folded NMOS copies have no drain voltage and carry nothing, so each clamp takes
* only the PMOS copy of the other side's common-gate current.
alter vid dc=0
alter vsp dc=0
alter vsn dc=0
op
let iq = 1e6 * (i(vsp) + i(vsn)) / 2
let iq_mismatch = 1e6 * (i(vsp) - i(vsn))
echo "iq_ua = $&iq"
echo "iq_mismatch_ua = $&iq_mismatch"
.endc
.end
