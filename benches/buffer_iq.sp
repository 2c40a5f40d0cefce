Buffer quiescent current, current gain and pin voltage
.include benches/bridge.spice

* feed each block from its own supply
vbuf_sup vdd_buf 0 {vdd}
vbias_sup vdd_bias 0 {vdd}
iref vdd_bias ibias 5u
ren vdd_bias en 1k

* bias the buffer and load the other bias outputs at their pin voltages
xbias vdd_bias 0 ibias en pg vcm itia idac ib_buf ciia_bias
vtia itia 0 0.6
vdac idac 0 {vdd - 0.7}
cpg pg 0 5f

* drive the buffer from the bridge and hold the sum nodes at vdd/2
vid idiff 0 0
xbridge bp bn idiff ciia_bridge icm={icm} vpin=0.6
vmp bp inp 0
vmn bn inn 0
xbuf vdd_buf 0 inp inn sum_p sum_n ib_buf ciia_buffer
vsp sum_p 0 {vdd/2}
vsn sum_n 0 {vdd/2}

.control
save all @m.xbuf.xmn1.msky130_fd_pr__nfet_01v8_lvt[id] @m.xbuf.xmn2.msky130_fd_pr__nfet_01v8_lvt[id]

* report the operating point at zero signal
op
let iq = 1e6 * (@m.xbuf.xmn1.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xbuf.xmn2.msky130_fd_pr__nfet_01v8_lvt[id]) / 2
let vin = (v(inp) + v(inn)) / 2
let ibuffer = -1e6 * i(vbuf_sup)
let ibiascell = -1e6 * i(vbias_sup)
echo "iq_ua = $&iq"
echo "vin_v = $&vin"
echo "ibuffer_ua = $&ibuffer"
echo "ibias_cell_ua = $&ibiascell"

* step Id to +4 and -4 uA and compare the sum currents with the pin currents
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
.endc
.end
