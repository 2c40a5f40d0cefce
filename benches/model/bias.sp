model block: bias cell reference pin, power-good, output common mode and supply

* Supply of the cell alone, with the reference and the loads on a copy of the supply
vsupply vdd 0 {vdd}
vhold_supply vdd_hold 0 {vdd}
iref vdd_hold ibias 5u
ven en 0 {vdd}
vtia itia 0 0.6
vdac idac vdd_hold -0.7
vbuf ib_buf vdd_hold -0.6
xbias vdd 0 ibias en pg vcm itia idac ib_buf ciia_bias
cpg pg 0 5f

.control
set wr_singlescale
set wr_vecnames

* Current that the buffer's bias mirror draws, for the buffer's block runs
op
let ib_buf_sink = -i(vbuf)
echo "bias_ib_buf = $&ib_buf_sink"

* Lower the reference from 5 uA to zero
dc iref 5u 0 -25n
let supply = -i(vsupply)
wrdata bias_dc.txt ibias pg vcm supply

* Supply current with en low
alter ven dc = 0
op
let off = -i(vsupply)
echo "bias_off = $&off"
.endc
.end
