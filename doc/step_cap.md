# Step cap and solver of the transient benches

ngspice caps its internal step at TSTEP when a `tran` line gives no TMAX, which made the
whole-circuit benches run about three times longer than their figures need. Every
transient bench now gives its TMAX, and the benches that hold the whole amplifier solve
with KLU in place of the default sparse solver. Edges of sources are breakpoints and the
truncation-error control resolves the comparator's latch, so a fast event does not need
a small cap. The cap is set by the slow settling before each trim decision.

| Bench | Before | Now | Set by |
|---|---|---|---|
| whole | `tran 2n 28u` | `tran 2n 23u 0 20n`, KLU | a 50 ns cap turns a trim decision that sits on a tie |
| startup | `tran 2n 38u` | `tran 2n 37.5u 0 20n`, KLU | as whole; it stops once a ramp calibration of 20 us would have ended |
| rt | operating points | the same, KLU | solver time only |
| clock_gap, en_pulse, ramp_slow | 2 ns, 2 ns and 5 ns | 20 ns, KLU | as whole |
| comp_offset | 0.1 ns | 0.25 ns | a 1 ns cap moves the decision time by 4 % at ss_cold |
| comp_cell, comp_trip | 1 ns | 1 ns | at 5 ns the last search step of one sample in twelve goes the other way |
| model block comp | 2 ns | 2 ns | as comp_cell |
| bias_ramp | 10 ns | 10 ns | half a millivolt of the ramp at the trip |

The whole bench is also shorter. Done rises at 15.25 us, and the held output is averaged
at zero from 17.5 to 18.5 us, at +4 uA from 20.25 to 20.75 us and at -4 uA from 22.5 to
23 us, each window starting at least 1.25 us after the event before it. A run whose done
comes after 16.3 us prints its calibration time and power-down current but none of the
held figures, because its zero window would not have settled, so the offset, transimpedance
and power rows fail there as not measured. Done comes at 15.25 us without mismatch, and
one cycle later, at 16.25 us, where power-good rises a cycle late (a review run saw it in
mismatch sample 1 at ss_cold_res_low and 1.62 V).
Runs with averages every 0.5 us after each event (extracted cells, 20 ns cap) showed the
output within 10 uV of its value 6 us later from 1.5 us after a step and within 3 uV from
1.25 us after done, at tt and ss_cold with 2 pF of wiring and at ff_hot, ff_hot_res_high
and ss_cold_res_low with 10 pF.

## Figures before and after

Each figure comes from one `signoff sim signoff/ciia.toml BENCH --corner CORNER --samples 0`
run on the circuits of commit 3532b51 with the drawn cells extracted, at 27 C for tt and
-20 C for ss_cold, 2 pF of wiring and the corner's own icm. The "before" column ran the
benches of commit 3532b51, and the "now" column the benches of commit ba17b57. CPU time
is that of the whole `signoff sim` call, including about 10 s of extraction.

| Bench, corner | Figure | Before | 20 ns, sparse | Now |
|---|---|---|---|---|
| whole, tt | calibration time (us) | 14.2528 | 14.2528 | 14.2528 |
| | offset (nA) | 32.3979 | 32.3970 | 32.3970 |
| | transimpedance (kOhm) | 197.449 | 197.449 | 197.449 |
| | power (uW) | 376.824 | 376.824 | 376.824 |
| | power-down current (uA) | 5.02456 | 5.02580 | 5.02522 |
| | CPU time (s) | 150.5 | 54.6 | 45.3 |
| whole, ss_cold | calibration time (us) | 14.2531 | 14.2531 | 14.2531 |
| | offset (nA) | 31.4606 | 31.4597 | 31.4588 |
| | transimpedance (kOhm) | 216.063 | 216.063 | 216.063 |
| | power (uW) | 326.025 | 326.025 | 326.025 |
| | CPU time (s) | not timed | 59.7 | 45.9 |
| startup, tt | settling after enable (us) | 3.2527 | 3.2466 | 3.2453 |
| | calibration after the ramp (us) | 13.2533 | 13.2533 | 13.2533 |
| | CPU time (s) | 167.5 | 68.5 | 52.1 |
| startup, ss_cold | settling after enable (us) | 3.7599 | 3.7558 | 3.7558 |
| | settling after the ramp (us) | 0.4432 | 0.4433 | 0.4433 |
| | calibration after the ramp (us) | 13.2536 | 13.2536 | 13.2536 |
| | CPU time (s) | not timed | 66.6 | 54.5 |
| rt, tt | transimpedance (kOhm), code | 197.45, 31 | | 197.45, 31 |
| | CPU time (s) | 31.8 | | 28.6 |
| rt, ss_cold | transimpedance (kOhm), code | 216.064, 31 | | 216.064, 31 |
| clock_gap, tt | calibration with a 3-cycle gap (us), codes | 17.2528, 31 | 17.2528, 31 | 17.2528, 31 |
| clock_gap, ss_cold | calibration with a 3-cycle gap (us), codes | 17.2531, 32 | 17.2532, 32 | 17.2532, 31 and 32 |
| en_pulse, tt | calibration after restart (us), codes | 13.2532, 31 | 13.2532, 31 | 13.2532, 31 |
| en_pulse, ss_cold | calibration after restart (us), codes | 13.2534, 31 | 13.2534, 31 and 32 | 13.2534, 31 |
| comp_offset, tt | decision time at 1 mV (ns) | 4.204 | | 4.195 |
| comp_offset, ss_cold | decision time at 1 mV (ns) | 7.547 | | 7.556 |

Without mismatch the calibrated residual sits on a tie at ss_cold, half a step either
side of zero, so codes 31 and 32 both appear there between solver settings and between
the runs of one bench. The offset's magnitude is the same for either code. The
power-down current moves by 0.02 %, because it is averaged over the first microsecond,
where the cap sets the step. The settling time after enable moves by 6 ns at tt.
The startup bench later ran to 37.5 us in place of 32 us (commit 1f926c8), with the same
figures to the digits shown at both corners and 51.1 and 57.8 CPU-s. `ramp_slow` (1 ms)
was not rerun with either cap.
