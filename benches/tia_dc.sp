TIA transimpedance and supply current

* Supplies and bias
vdd vdd 0 {vdd}
vsup vdd vdd_tia 0
vcm vcm 0 {vdd/2}
ibias vdd itia 5u

* Device under test with its loads
xtia vdd_tia 0 sum_p sum_n outp outn vcm itia ciia_tia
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
let vcm_out = (v(outp) + v(outn)) / 2
let rt = (vod[4] - vod[0]) / 8e-6 / 1e3

* Compare the full-scale slope with the half-scale one
let bow = ((vod[4] - vod[0]) / (2 * (vod[3] - vod[1])) - 1) * 100
let cm_error = (vcm_out[2] - v(vcm)[2]) * 1e3
let cm_shift = (vcm_out[4] - vcm_out[2]) * 1e3
let idd = i(vsup)[2] * 1e6
let outp_high = v(outp)[4]
let outp_low = v(outp)[0]
echo "rt_kohm = $&rt"
echo "bow_pct = $&bow"
echo "cm_error_mv = $&cm_error"
echo "cm_shift_mv = $&cm_shift"
echo "outp_high_v = $&outp_high"
echo "outp_low_v = $&outp_low"
echo "idd_ua = $&idd"

* Record the operating point at zero input
op
print v(xtia.stage1_p) v(xtia.stage1_n) v(xtia.cmfb) v(xtia.cmfb_ref) v(xtia.tail) v(xtia.cm_sense) v(sum_p) v(outp) v(outn) > op.txt

* Remove the bias current and check that the block powers down
alter ibias dc = 0
op
let idd_off = i(vsup) * 1e9
echo "idd_off_na = $&idd_off"
.endc
.end
