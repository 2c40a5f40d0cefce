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

.control
tran 10n 65u

* find the supply at the last rise of pg on the way up
let pg_mid = v(pg) - 0.5 * v(vdd)
meas tran t_pg when pg_mid=0 rise=last from=0 to=45u
meas tran pg_vdd_v find v(vdd) at=t_pg

* find the supply at which pg falls during the droop
meas tran t_pg_fall when pg_mid=0 fall=1 from=45u
meas tran pg_fall_vdd_v find v(vdd) at=t_pg_fall
.endc
.end
