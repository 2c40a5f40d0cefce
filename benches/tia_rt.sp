TIA transimpedance of the drawn cell

* Supplies and bias, as the bias block feeds the cell
vdd vdd 0 {vdd}
vcm vcm 0 {vdd/2}
ibias vdd itia 5u

* Cell with the sensor and wiring load at each summing node and the buffer load at each output
xtia vdd 0 sum_p sum_n outp outn vcm itia ciia_tia
csum_p sum_p 0 1p
csum_n sum_n 0 1p
cload_p outp 0 2p
cload_n outn 0 2p

* Differential input current, into sum_p and out of sum_n
iin sum_n sum_p dc 0

.control
* Sweep the input from -4 to +4 uA
dc iin -4u 4u 2u
let vod = v(outp) - v(outn)
if length(vod) < 5
  echo "tia_rt: sweep stopped early"
  quit 1
end
let rt = (vod[4] - vod[0]) / 8e-6 / 1e3
let bow = ((vod[4] - vod[0]) / (2 * (vod[3] - vod[1])) - 1) * 100
echo "rt_kohm = $&rt"
echo "bow_pct = $&bow"
.endc
.end
