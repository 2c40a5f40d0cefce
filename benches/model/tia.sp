model block: TIA transimpedance, output common mode and swing

* Supplies and bias
vdd vdd 0 {vdd}
vsup vdd vdd_tia 0
vcm vcm 0 {vdd/2}
ibias vdd itia 5u

* TIA with its summing-node and output loads
xtia vdd_tia 0 sum_p sum_n outp outn vcm itia ciia_tia
csum_p sum_p 0 1p
csum_n sum_n 0 1p
cload_p outp 0 2p
cload_n outn 0 2p

* Differential input current, into sum_p and out of sum_n
iin sum_n sum_p dc 0

.control
set wr_singlescale
set wr_vecnames

* Sweep the input over +/-4 uA
dc iin -4u 4u 0.5u
let supply = i(vsup)
wrdata tia_dc.txt outp outn sum_p sum_n supply

* Drive each way from zero until the outputs reach their limits
dc iin 0 30u 1u
wrdata tia_swing_up.txt outp outn
dc iin 0 -30u -1u
wrdata tia_swing_down.txt outp outn

* Supply current with the bias removed
alter ibias dc = 0
op
let off = i(vsup)
echo "tia_off = $&off"
.endc
.end
