Bias cell supply ramp with en high
.param vend = {max(vdd, 2.0)}

* ramp vdd up over 40 us with en tied high through 1 kOhm, then droop to 1.2 V
vsup vdd 0 pwl(0 0 40u {vend} 45u {vend} 65u 1.2)
iref vdd ibias 5u
ren vdd en 1k

* hold the current outputs at their expected pin voltages
vtia itia 0 0.6
vdac idac vdd -0.7
vbuf ib_buf vdd -0.6

xbias vdd 0 ibias en pg vcm itia idac ib_buf ciia_bias
cpg pg 0 5f

* second copy at a steady supply, for the reference sweep
vsup_dc vdd_dc 0 {vdd}
iref_dc vdd_dc ibias_dc 5u
ren_dc vdd_dc en_dc 1k
vtia_dc itia_dc 0 0.6
vdac_dc idac_dc vdd_dc -0.7
vbuf_dc ib_buf_dc vdd_dc -0.6
xbias_dc vdd_dc 0 ibias_dc en_dc pg_dc vcm_dc itia_dc idac_dc ib_buf_dc ciia_bias

.control
* Cap the step at 10 ns, half a millivolt of the ramp at the trip
tran 10n 65u 0 10n

* find the supply at the last rise of pg on the way up
let pg_mid = v(pg) - 0.5 * v(vdd)
meas tran t_pg when pg_mid=0 rise=last from=0 to=45u
meas tran pg_vdd_v find v(vdd) at=t_pg

* find the supply at which pg falls during the droop
meas tran t_pg_fall when pg_mid=0 fall=1 from=45u
meas tran pg_fall_vdd_v find v(vdd) at=t_pg_fall

* lower the reference from 5 uA to zero and find where pg falls
dc iref_dc 5u 0 -10n
let pg_dc_mid = v(pg_dc) - 0.5 * v(vdd_dc)
meas dc iref_fall when pg_dc_mid=0 fall=1
let pg_ibias_ua = iref_fall * 1e6
echo "pg_ibias_ua = $&pg_ibias_ua"
.endc
.end
