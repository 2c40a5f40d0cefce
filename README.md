# ciia: current-input instrumentation amplifier

ciia is an analog hard IP block on SKY130 that reads a resistive bridge sensor by its
current. It converts a differential sensor current of ±4 uA into ±0.8 V of differential
output through 200 kOhm of transimpedance, while the bridge pushes 10 to 30 uA of
common-mode current into each input. A common-mode separation loop takes the common-mode
current to ground through matched diode-like sinks, common-gate stages pass the
differential current to cascoded mirrors, and a fully differential two-stage Miller
transimpedance amplifier (TIA) turns it into a voltage. At enable, a 6-bit trim DAC is set
by a successive-approximation search on a StrongARM comparator, and the code is held.

```
              ciia_bias (ibias 5 uA, en, power-good, vcm, bias currents)
 inp ──┬─────────────────────┐
       │ ciia_buffer         │ sinks M3/M4 on kk, pair M1/M2 on K, CG gates on G
 inn ──┴─────────────────────┴──► sum_p, sum_n ──► ciia_tia (Rf ‖ Cf, CMFB) ──► outp, outn
                                      ▲                                            │
                                 ciia_dac ◄── trim[5:0] ◄── ciia_cal (SAR) ◄── ciia_comp
                                                        clk, en ──►  done
```

The leaf cells are xschem schematics in `xschem/`. `spice/ciia_amp.spice` joins them with
kit standard cells between the logic and the analog blocks, and holds the whole amplifier
`ciia_amp`, whose calibration logic (`rtl/ciia_cal.sv`) runs in ngspice through d_cosim
and Icarus.

## Pins

| Pin | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| inp, inn | current in | sensor inputs for a resistive bridge excited from 1.8 V (a source of higher resistance is not supported), 6.6 to 7.9 kOhm each to the differential signal in the model bench's fit at the five corners, held near 0.41 to 0.59 V at the locked corners and 0.26 to 0.73 V at the skewed ones; 10 to 30 uA of common-mode current each, ±2 uA of signal; 0 to 10 pF of source capacitance each; bridge balanced from en rising until done |
| outp, outn | voltage out | common mode vdd/2, ±0.4 V each, 0 to 6 pF of load each (2 pF in the testbenches) |
| ibias | current in | 5 uA from vdd, and no more |
| en | logic in | high enables the bias and starts calibration; low powers down and resets the logic; may be tied to vdd, because calibration then starts once the supply passes 1.43 to 1.59 V |
| clk | logic in | 1 MHz calibration clock |
| done | logic out | calibration finished and code held |

Each output may carry 0 to 6 pF besides the comparator inside the block. The
differential and CMFB loops keep at least 55 degrees of phase margin over that range at the
five design corners and the eight skewed ones, and the project rows `pm_differential_load`,
`pm_cmfb_load` and their skewed equivalents hold them at 6 pF. In `signoff sim` runs of
loop_dm and loop_cmfb on the extracted cells of commit 32ad48b (icm 10 and 30 uA), the
lowest margins were 57.9 and 56.9 degrees at 6 pF (ff_hot), 61.8 and 60.1 degrees at 5 pF,
and 90.4 and 80.9 degrees with no load (ff_hot). At 6.5 pF ff_hot still kept 56.2 and 55.5
degrees, and at 7 pF it fell to 54.5 and 54.1 degrees, so 6 pF is the largest load stated.
At the skewed corners the lowest was 61.8 degrees at 6 pF (CMFB, fs_low_hot).

The search trims out whatever differential current flows while it runs. You must keep
the bridge balanced (zero differential current) from en rising until done rises, because
any imbalance present then is stored as offset. With en low, the sinks are off and the
input pins float up towards the bridge excitation. The sensor then draws little current,
but not none (1.3 uA a pin at ff_hot with icm set to 10 uA).

## Calibration

The logic is reset while en or power-good is low, and the reset is released through two
flip-flops. The trim code starts at mid scale (100000), the logic waits 6 clock cycles for
the loops to settle, and then tries one bit a cycle from the MSB. The comparator is strobed
on each falling clock edge, and the logic takes its decision on the next rising edge. done
rises 14 clock cycles after power-good, 14.25 us after en in the whole bench at every
corner, and the comparator clock stops. A cycle that the clock misses during the search
delays done by that cycle.

While the search runs (hold low), the DAC adds one more 62.5 nA unit into sum_n, which
is half a step at the input. It is switched out when the code is held, so the search
decides half a step early and the held residual lies within half a step either side of
zero.

| Code | Net current into sum_p |
|---|---|
| c (0 to 63), held | (c − 31.5) × 62.5 nA, the same at the input |
| c, during the search | (c − 32) × 62.5 nA |

Power-good needs both the reference and the supply. The reference is good while ibias
pulls a 1 uA copy of itself harder than a 0.5 uA copy of the same reference and a small
leak, so power-good falls below about 0.5 to 1.6 uA of ibias and stays low without it. The
supply detector trips between 1.43 and 1.59 V on a slow ramp at the five design corners,
above the supply where the tightest headroom path of the amplifier (the CMFB tail of the
TIA, the buffer's tail and its common-gate stages) leaves saturation, so the search does
not run below it there. At the skewed corners it does not hold: at fs and 85 C it trips
at 1.4475 V while the Iq source MPQ saturates at 1.499 V, and at fs and -20 C it trips at
1.62 V (design review, cases 36 and 46). `benches/headroom.sp` prints the margin of each
path at the trip. It reads devices by their schematic names, so run it with `signoff sim
signoff/ciia.toml headroom --schematic`; it stops at present on the TIA's input pair,
whose units are a bus instance that ngspice cannot name (pending list).

## Results

The buffer core, the TIA, the DAC and the comparator are drawn, and every bench that
holds them simulates their extracted netlists (capacitance only), as it does the kit's
standard cells between the logic and the analog blocks. The bias cell is still simulated
from its schematic, with junction areas. Every figure below comes from the `signoff run`
that `make test` made in the clean-clone CI run of commit 8c41ec4 (2026-12-23), at the
five corners tt, ss_cold, ff_hot, ff_hot_res_high and ss_cold_res_low and, where a row is
set so, at icm of 10 and 30 uA, at 0 and 10 pF of sensor wiring, at 6 pF of output load
and at -20, 27 and 85 C. CMRR and offset are the worst of 16 fixed-seed mismatch samples
at 1.62 V, at tt in the locked rows and at the other four corners in the project's rows.
The sensor model puts 2 pF of wiring on each input and the benches 2 pF on each output
unless a row sets them. The source column says whether a figure comes from transistors
with the drawn cells extracted, from the bias cell's schematic alone, from the Verilog-A
model or from the logic. signoff labels a row "on the schematic" wherever its bench holds
the bias cell, also for the model's rows (pending row `netlist_label`). The run writes
its own table to `build/signoff/ciia/spec/table.md`.

| Row | Limit | Worst | Where | Bench | Source |
|---|---|---|---|---|---|
| transimpedance (kOhm) | 160 to 240 | 161.9 to 236.4 (197.0 and 198.1 at tt) | ss_cold_res_low and ff_hot_res_high | rt | extracted |
| bandwidth (MHz) | ≥ 1 | 2.41 | ff_hot_res_high, icm 30 uA | ac | extracted |
| phase margin, differential (deg) | ≥ 55 | 77.1 | ff_hot, icm 30 uA | loop_dm | extracted |
| phase margin, CMFB (deg) | ≥ 55 | 71.6 | ff_hot, icm 10 uA | loop_cmfb | extracted |
| phase margin, separation (deg) | ≥ 55 | 80.6 | ss_cold_res_low, icm 10 uA | loop_sep | extracted |
| start-up (us) | ≤ 6 | 3.76 | ss_cold | startup | extracted |
| CMRR at 100 kHz, tt (dB) | ≥ 40 | 51.9 | icm 10 uA, sample 4 | cmrr | extracted |
| offset after calibration, tt (nA) | ≤ 200 | 46.1 | sample 9 | whole | extracted |
| calibration time (us) | ≤ 20 | 14.25 | every corner | whole | extracted |
| power at tt, 1.8 V (uW) | ≤ 500 | 433.6 | tt | whole | extracted |
| transimpedance, whole circuit (kOhm) | 160 to 240 | 161.9 to 236.5 (197.5 at tt) | ss_cold_res_low and ff_hot_res_high | whole | extracted |
| input noise at 100 kHz (pA/√Hz), stretch | ≤ 5 | 4.95 | ss_cold_res_low | noise | extracted |
| logic bench failures, unknown outputs | 0, 0 | 0, 0 |  | logic | RTL in Icarus |
| model against transistors (%) | ≤ 3 | 0.015 | ss_cold | model | model against extracted cells |
| route violations, setup and hold slack (ns) | 0, ≥ 0, ≥ 0 | 0, 449.09, 0.109 | setup at slow, hold at fast | flow | routed logic |

The project adds rows of its own that cover findings of the design review.

| Row | Limit | Worst | Where | Bench | Source |
|---|---|---|---|---|---|
| CMRR at 100 kHz, other corners (dB) | ≥ 40 | 50.7 | ss_cold, icm 10 uA, sample 4 | cmrr | extracted |
| CMRR aim, tt (dB), stretch | ≥ 46 | 51.9 | icm 10 uA, sample 4 | cmrr | extracted |
| offset after calibration, other corners (nA) | ≤ 200 | 37.2 | ss_cold_res_low, sample 15 | whole | extracted |
| transimpedance over 16 samples at the resistor corners (kOhm) | 160 to 240 | 156.1 to 240.2, 8 of 64 runs outside (open) | ss_cold_res_low, sample 10 | rt | extracted |
| separation phase margin, 0 and 10 pF (deg) | ≥ 55 | 63.9 | ss_cold_res_low, 10 pF, icm 10 uA | loop_sep | extracted |
| level shifter phase margin (deg) | ≥ 55 | 93.8 | ss_cold, icm 30 uA | loop_fvf | extracted |
| level shifter phase margin, 0 and 10 pF (deg) | ≥ 55 | 78.8 | ss_cold, 0 pF, icm 30 uA | loop_fvf | extracted |
| differential phase margin, 6 pF on each output (deg) | ≥ 55 | 57.9 | ff_hot, icm 30 uA | loop_dm | extracted |
| CMFB phase margin, 6 pF on each output (deg) | ≥ 55 | 56.9 | ff_hot, icm 10 uA | loop_cmfb | extracted |
| bandwidth, 0 and 10 pF (MHz) | ≥ 1.35 | 1.48 | ff_hot_res_high, 10 pF, icm 30 uA | ac | extracted |
| offset after calibration, 0 and 10 pF (nA) | ≤ 200 | 33.2 | ff_hot_res_high, 0 pF | whole | extracted |
| calibration time, 0 and 10 pF and -20 to 85 C (us) | ≤ 20 | 14.25 | every corner | whole | extracted |
| calibration after a supply ramp with en high (us) | ≤ 20 | 13.25 | ss_cold | startup | extracted |
| trim span at the input (uA) | ≥ 3.6 | 3.937 | ss_cold | dac | extracted |
| trim step at the input (nA) | 56.25 to 68.75 | 62.49 to 62.56 | every corner | dac | extracted |
| common-gate quiescent current (uA) | 4 to 8 | 4.77 to 6.70 | every corner | buffer | extracted |
| power-good supply level on a slow ramp (V) | 1.4 to 1.6 | 1.426 to 1.591 | every corner | bias_ramp | schematic |
| ibias at which power-good falls, -20 to 85 C (uA) | 0.25 to 3.5 | 0.55 to 1.63 | every corner | bias_ramp | schematic |
| model transimpedance (kOhm) | 160 to 240 | 161.9 to 236.4 | ss_cold_res_low and ff_hot_res_high | model | model |
| model bandwidth against transistors, 0 to 10 pF and icm 10 to 30 uA (%) | ≤ 5 | 3.23 | ss_cold_res_low, 0 pF, icm 10 uA | model | model against extracted cells |

Every drawn cell passes DRC in the kit's KLayout deck and in Magic, and LVS matches its
schematic. All six configurations ran side by side on a clean clone with an empty HOME
and a copy of the shared folder beside it, through `.ci/run`, in 25.7 minutes on 8 cores
(1539 s of wall time, 10,604 s of user and 358 s of system CPU time, about 183
CPU-minutes), within the 30 minutes aimed at; `signoff/ciia.toml` took 21.4 minutes of
spec runs and 4.0 minutes of faults. The transient benches cap their step from what
their figures need and solve with KLU (`doc/step_cap.md`), which took the run from 69
minutes. `signoff/ciia.toml` ended SIGNOFF OPEN: 37 of 38 rows met, the one open row
being the transimpedance over mismatch at the resistor corners (above, pending), and its
four planted faults caught (inverted comparator decision in the logic, common-gate gates
on a fixed bias in the drawn core, and Rf at half length in the drawn TIA twice, caught
by the transimpedance row and by the model's transimpedance row).
`signoff/ciia_skew.toml` ended SIGNOFF OPEN: the common-gate current (4.21 to 7.64 uA),
the bandwidth at 10 pF (at least 1.51 MHz) and the six loop margins (at least 61.8
degrees, with 6 pF on each output included) met their rows at every skewed corner, while
at fs, 1.62 V, -20 C 3 of 16 samples never finish calibration, because the supply
detector trips at 1.62 V (pending, out of reach with this detector).
`signoff/ciia_buffer.toml`, `ciia_tia.toml`, `ciia_dac.toml` and `ciia_comp.toml` ended
SIGNOFF PASS, the buffer's with its two planted faults caught by LVS.

Against the CI run of commit 78268ad, the power (376.8 to 433.6 uW), the two TIA loop
margins, the bandwidths and the worst offset at tt (34.9 to 46.1 nA, sample 9) moved,
because the TIA's second stage now carries 50 uA a side and its Miller capacitors are
larger so that the outputs can drive 6 pF (design review, case 48). The figures that the
step cap and the solver alone move are in `doc/step_cap.md`.

The noise row is a `.noise` estimate of the calibrated amplifier, because ngspice has no
periodic noise analysis. The CMRR aim of 46 dB is met in that run (worst 50.7 dB over 16
samples at every corner). The review runs on the schematics with other seeds, the
skewed corners and the common-gate current over mismatch are in `doc/design_review.rst`
(cases 34 to 47) and `doc/failures.rst`. Figures at crossings beyond the locked corners
are in `doc/crossings.md` (`make crossings`, run on 2026-12-23 on commit 52c509e, before
the changes above).

## Layout

Four leaf cells are drawn, each by its own Magic script in `layout/` that places the kit's
device generators and draws every wire itself. The scripts share a few procedures for
placing a generated device, reading its contacts and drawing taps, in
`layout/devices.tcl`. Each matched group sits in its own guard ring, tied to vss around
NMOS and to its n-well's net around PMOS. The bias cell is not drawn yet.

| Cell | Width × height (um) | Area (um²) | Matching |
|---|---|---|---|
| ciia_buffer | 193.1 × 142.8 | 27,570 | sinks in two rows A B B A and B A A B with end dummies; output and folding mirrors and their cascodes mirrored about the centre of their rows; pair M1, M2 and replica MR1 in one n-well on K; MN1, MNR, MN2 side by side |
| ciia_tia | 101.8 × 159.2 | 16,213 | Rf of each side in six segments, interleaved A B B A with a dummy at each end; input pair in a common-centroid row with dummies; Miller, feedback and sense capacitors mirrored about the axis |
| ciia_dac | 145.4 × 155.3 | 22,582 | 63 units, the half-step unit and the return reference units in one common-centroid array inside a ring of dummy units; reference units beside it |
| ciia_comp | 31.1 × 31.1 | 968 | whole cell mirrored about one axis, input pair in two units a side with dummies, output pairs crossing the axis twice |

The buffer core stands in two columns. The output and folding mirrors and the common-gate
stages are on the left; the sinks, the level shifter beside the pair and replica, and the
bias rows are on the right, with RLAG and RZ upright between the columns so that kk, kfvf
and D stay short. Nets that leave a group run on short metal3 trunks over the groups,
joined across columns on metal4, and the pins and the probed nets (K, kk, G, D, B, pd)
are labelled on them.

![Buffer core layout](doc/ciia_buffer_layout.png)

![TIA layout](doc/ciia_tia_layout.png) ![DAC layout](doc/ciia_dac_layout.png) ![Comparator layout](doc/ciia_comp_layout.png)

Each drawn cell has a configuration of kind analog (`signoff/ciia_buffer.toml`,
`ciia_tia.toml`, `ciia_dac.toml`, `ciia_comp.toml`) with the five corners, DRC in the
kit's KLayout deck and in Magic, LVS against its schematic and one row on the cell alone:
the buffer's differential current gain into a virtual ground at 100 kHz (nominal 2,
because each summing node carries the full differential current), the TIA's
transimpedance between current sources at its summing nodes, the DAC's span at the input
between virtual grounds, and the comparator's input-referred offset over 16 mismatch
samples. `signoff/ciia.toml` and `signoff/ciia_skew.toml` simulate every drawn cell's
extracted netlist, with capacitance only, in every bench.

## Logic flow

The calibration logic goes through the stock OpenROAD flow scripts in `$FLOW_HOME` on the
sky130hd platform. `flow/run.py` runs the flow stage by stage in its own work folder
(`build/flow`, or the run folder under signoff), then loads the final database and its
extracted parasitics once for each corner and prints the detailed-route violations and the
worst setup and hold slack. You start it with `make flow`, and signoff runs it as the
bench `flow`. It needs OpenROAD, Yosys and KLayout besides the flow itself.

The flow repairs, and the script times, the two library corners in the table below. The
kit ships no library at 1.62 V or 1.98 V, so the slow corner is at 1.60 V and 100 C and
the fast one is the nearest that the kit ships, at 1.95 V and -40 C. Every cell and net
delay is derated by 5 % (0.95 early, 1.05 late). Note that both corners read the one
parasitic extraction that the flow makes with the platform's rules, not a maximum and a
minimum RC.

| Corner | Library | Setup slack (ns) | Hold slack (ns) |
|---|---|---|---|
| slow | ss_100C_1v60 | 449.09 | 0.582 |
| fast | ff_n40C_1v95 | 449.64 | 0.109 |

These figures come from the flow bench in the clean-clone CI runs of commits fbf0177, 78268ad and 8c41ec4 (the worst slacks agree),
which also found no detailed-route violations. Setup slack is set by the comparator decision, which
`flow/constraint.sdc` launches 50 ns after the falling clock edge that strobes the
comparator. en and pg only reset the logic, and the release is synchronised by two
flip-flops, so they are timed for recovery and not for removal.

## Model

`model/ciia_amp.va` is a Verilog-A model (module `ciia_core_va`, compiled by OpenVAF
with `make model`) with the pins of the analog core `ciia_core`, so it stands where
`xcore` stands and the calibration logic drives it through d_cosim. Each input pin has
its own capacitance and is held near its pin voltage through the fitted common-mode
resistance. The differential conductance of a pin is that of the common-gate stage plus
a small loss. The common-gate current, and with it its conductance, falls as the
common-mode current raises the pins, so the input pole forms with whatever wiring the
bench's sensor model puts on the pins, at any icm. The common-gate stages pass their
share of the pin current to the mirrors, whose gain, cubic bow and common-mode to
differential gain feed a first pole that moves with the common-gate current. The trim
DAC adds its six fitted bit weights and the half step while hold is low, and the TIA's
transimpedance with its bow feeds a second pole. Each output is limited to its swing
with rounded knees about the output common mode, and the comparator decision is a tanh
of the output difference less the comparator's offset. Power-good follows en and the
current in ibias, and the supply current is the sum of the blocks' own.

The command bench `model` (`benches/model.py`) fits every parameter at the run's corner
from block runs on transistors (`benches/model/`, with the drawn cells extracted), which
`model/fit.py` reads. The bias cell runs first, and the buffer's block runs draw the
current that it sinks from ib_buf (5.19 uA at tt), because the common-gate current
follows it. The buffer's AC run gives the pin capacitance from the pins' differential
admittance and the first pole from the transadmittance into held summing nodes. The
buffer is run again at icm of 10 and 30 uA in the same ngspice session (alterparam and
reset), for the pin conductance, the current gain, the transadmittance corner and the
common-gate current at each. The loss conductance and the mirror gain come from the
fall of the gain with the pin resistance, and the rest of the conductance is fitted as
an exponential in the pin current. The second pole comes from the TIA's transimpedance
with the buffer and the DAC on its summing nodes. Each pole is a least-squares one-pole
fit up to its -3 dB point.

| Parameter | Meaning | tt |
|---|---|---|
| c_pin | capacitance of each pin to vss | 0.74 pF |
| i_cg_ref, v_cg | common-gate current at the corner's icm, and that current over its conductance | 5.10 uA, 40.4 mV |
| cg_fall | fall of the common-gate conductance per uA of common-mode current | 0.78 % |
| g_loss | conductance at each pin that does not reach the common-gate stage | 4.4 uS |
| mirror_gain | current gain from the common-gate stages into the summing nodes | 2.052 |
| f_buffer, f_buffer_power | first pole, and the power of the common-gate current that it follows | 15.5 MHz, 0.63 |

The bench then measures the whole transistor circuit as the rt bench does, and as the ac
bench does at 0, 2 and 10 pF of wiring and at icm of 10 uA, 30 uA and the corner's own,
all in one ngspice session. It runs those benches again with the fitted model in place
of the core. The model's figures therefore come from the blocks alone, and the chain
runs serve only as the comparison. Each condition's bandwidth error is printed under its
own name (`bw_error_10pf_30ua_pct`), and `bw_error_pct` is the worst of them. The rt run
with curves=1 also writes the 17-point transfer that the linearity record reads.

| Corner | Rt model (kOhm) | Rt transistors (kOhm) | Error (%) | Bandwidth model (MHz) | Bandwidth transistors (MHz) | Worst bandwidth error (%) | Where |
|---|---|---|---|---|---|---|---|
| tt | 197.49 | 197.49 | 0.0005 | 3.252 | 3.234 | 2.47 | 0 pF, 10 uA |
| ss_cold | 216.14 | 216.11 | 0.015 | 2.789 | 2.753 | 2.27 | 0 pF, 10 uA |
| ff_hot | 177.14 | 177.16 | 0.007 | 3.745 | 3.763 | 2.56 | 0 pF, 10 uA |
| ff_hot_res_high | 236.43 | 236.45 | 0.006 | 2.470 | 2.443 | 2.33 | 0 pF, 10 uA |
| ss_cold_res_low | 161.95 | 161.92 | 0.015 | 4.402 | 4.393 | 3.23 | 0 pF, 10 uA |

These figures come from the model bench in the clean-clone CI run of commit 8c41ec4
(buffer, TIA, DAC and comparator extracted, bias cell from its schematic). The
transimpedance and the two bandwidths are at the corner's own icm and 2 pF, and the last
two columns give the worst of the 6 or 9 conditions. On the TIA before its second stage
was made stiffer (commit 5100b26, `signoff sim` at each corner) the worst error was 0.54
to 1.01 %. A bench run takes 94 to 131 CPU-s a corner.

The project rows `model_rt` and `model_bandwidth` hold the model's own transimpedance
between 160 and 240 kOhm and its bandwidth within 5 % of the transistors' at every one
of those conditions. The transimpedance moves with icm as the transistors' does, because
the loss takes a larger share of the pin current as the common-gate conductance falls.
At tt the transistors read 198.03, 197.45 and 196.93 kOhm at icm 10, 20 and 30 uA and the
model 198.00, 197.45 and 196.89 kOhm (rt bench alone at 10 and 30 uA, outside the model
bench, on the parameters of the tt run of commit 5100b26). The model bench's own rt
runs stay at the corner's icm.

The model's common-mode input is a resistance, with its common-mode gain fitted from a
DC step. On transistors the common-mode impedance rises above about 30 kHz as the
separation loop's gain falls (to about 17 kOhm at 3 MHz at tt), which the model lacks.
The TIA's bias and the DAC's reference in the block runs are ideal 5 uA and 2 uA sources,
not the bias cell's, and the model has no noise. Its supply current is the sum of the
blocks' own, about 3 % below the whole bench's, a gap that has not been traced to a
block.

The long records run on the model with the logic in Icarus, outside CI, through
`make records` (all five corners, or one with `CORNER=tt`). They cover calibration over
the whole trim range and linearity over ±4 uA, with the transistor points beside the
model's, and are kept in `doc/records/records.md` with their tables and plots, which
need matplotlib.

## Building and testing

You need the SKY130 kit under `$PDK_ROOT`, xschem, Magic, KLayout, ngspice with d_cosim,
Icarus Verilog, OpenVAF, OpenROAD with Yosys and the OpenROAD flow scripts under
`$FLOW_HOME`, Python 3 with NumPy and pytest (and matplotlib for the plots), and `signoff`,
the project's sign-off tool, which must be installed on the machine. Only a run whose last line reads SIGNOFF PASS is signed off.
SIGNOFF OPEN means that everything that failed is on the pending list
(`signoff/pending`).

| Command | What it does |
|---|---|
| `make` | netlists the leaf cells, compiles the logic, draws the drawn cells and runs the whole-circuit bench once at tt, 27 C and 2 pF without mismatch, with a line for each step, then prints each of the bench's rows once with its figure, limit and a plain description (about a minute in a fresh clone) |
| `make test` | what CI runs: builds everything, runs the unit tests, runs `signoff run` whole on every configuration in `signoff/` (the six side by side, each log in `build/NAME.signoff.log`, printed once its run has ended), prints `signoff/pending`, and ends with the verdict line of each configuration |
| `make layout` | draws every cell that has a script in `layout/` into `build/layout/CELL.gds` |
| `make model` | compiles the Verilog-A model into `build/model/ciia_amp.osdi` |
| `make flow` | takes the calibration logic through the OpenROAD flow into `build/flow` and prints violations and slack |
| `make records` | the model's long records at the five corners (`CORNER=tt` for one), outside CI, written to `doc/records/` |
| `make datasheet` | the curve benches at the five corners, outside CI, and the datasheet's plots in `doc/` |
| `python3 doc/characteristics.py build/signoff "RUN"` | writes the datasheet's table of characteristics from a `signoff run` of every configuration |
| `make layout-png` | renders `doc/CELL_layout.png` for every drawn cell |
| `make ramp-slow CORNER=ss_cold SAMPLES=0` | a 1 ms supply ramp with en high on the whole circuit, outside CI (record in `doc/failures.rst`) |
| `make crossings` | each block's shortest bench at the crossings of the ranges, outside CI, recorded in `doc/crossings.md` |
| `signoff sim signoff/ciia.toml BENCH --corner tt` | one bench at one corner, while designing; the datasheet's benches `psrr`, `swing`, `en_pulse` and `clock_gap` run this way |
| `signoff sim signoff/ciia_skew.toml BENCH --corner fs_low_hot` | one bench at a skewed process corner |

## Documents

- `doc/datasheet.md` is the user guide: pins, operating conditions, characteristics, calibration, power-down and curves.
- `doc/records/records.md` holds the model's long records (calibration over the trim range, linearity).
- `doc/design_review.rst` holds the review findings and the bench or run that covers each.
- `doc/failures.rst` holds the design failures met so far, with their causes and fixes.
- `doc/step_cap.md` gives the step cap and solver of each transient bench, with its figures before and after.
