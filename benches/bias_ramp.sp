Bias cell supply ramp with en high
.param vend = {max(vdd, 2.0)}

* ramp vdd over 20 us with en tied high through 1 kOhm
vsup vdd 0 pwl(0 0 20u {vend})
iref vdd ibias 5u
ren vdd en 1k

* hold the current outputs at their expected pin voltages
vtia itia 0 0.6
vdac idac vdd -0.7
vbuf ib_buf vdd -0.6

xbias vdd 0 ibias en pg vcm itia idac ib_buf ciia_bias
cpg pg 0 5f

.control
tran 10n 20u

* find the supply at the last rise of pg
let pg_mid = v(pg) - 0.5 * v(vdd)
meas tran t_pg when pg_mid=0 rise=last
meas tran pg_vdd_v find v(vdd) at=t_pg
.endc
.end
