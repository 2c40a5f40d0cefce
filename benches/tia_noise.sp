TIA input-referred current noise

* Supplies and bias
vdd vdd 0 {vdd}
vcm vcm 0 {vdd/2}
ibias vdd itia 5u

* Device under test with its loads
xtia vdd 0 sum_p sum_n outp outn vcm itia ciia_tia
csum_p sum_p 0 1p
csum_n sum_n 0 1p
cload_p outp 0 2p
cload_n outn 0 2p

* Differential input current, into sum_p and out of sum_n
iin sum_n sum_p dc 0 ac 1

.control
noise v(outp, outn) iin dec 10 1k 10meg 1

* Report the input noise at 100 kHz and the feedback resistors' share
setplot noise1
let in_pa = inoise_spectrum[20] * 1e12
let spot_khz = frequency[20] / 1e3
let rf_pa = sqrt(2 * 1.380649e-23 * (273.15 + $temp) / 103e3) * 1e12
echo "spot_khz = $&spot_khz"
echo "in_pa = $&in_pa"
echo "rf_only_pa = $&rf_pa"
.endc
.end
