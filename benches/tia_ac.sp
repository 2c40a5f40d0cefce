TIA transimpedance bandwidth

* Supplies and bias
vdd vdd 0 {vdd}
vcm vcm 0 {vdd/2}
ibias vdd itia 5u

* Device under test with its loads
.param csum = 1p
xtia vdd 0 sum_p sum_n outp outn vcm itia ciia_tia
csum_p sum_p 0 {csum}
csum_n sum_n 0 {csum}
cload_p outp 0 2p
cload_n outn 0 2p

* Differential input current, into sum_p and out of sum_n
iin sum_n sum_p dc 0 ac 1

.control
ac dec 50 1k 1g
let rt = abs(v(outp) - v(outn))
let rt_db = db(rt)
let rt_low = rt[0]
let cut = db(rt_low) - 3

* Find the -3 dB point and the peaking
meas ac bw when rt_db = cut fall = 1
let peak = vecmax(rt_db) - db(rt_low)
let bw_mhz = bw / 1e6
let rt_low_kohm = rt_low / 1e3
echo "rt_ac_kohm = $&rt_low_kohm"
echo "bw_mhz = $&bw_mhz"
echo "peaking_db = $&peak"
.endc
.end
