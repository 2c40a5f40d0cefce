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
| inp, inn | current in | sensor inputs, low impedance, held near 0.56 to 0.81 V |
| outp, outn | voltage out | common mode vdd/2, ±0.4 V each, for 2 pF each |
| ibias | current in | 5 uA from vdd |
| en | logic in | high enables the bias and starts calibration; low powers down and resets the logic |
| clk | logic in | 1 MHz calibration clock |
| done | logic out | calibration finished and code held |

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
rises about 13 us after en, and the comparator clock stops.

| Code | Net current into sum_p |
|---|---|
| c (0 to 63) | (c − 31.5) × 62.5 nA, the same at the input |

## Results

Every figure below comes from the schematic of the leaf cells, because no layout is drawn
yet. They are the worst cases of the `signoff run` that `make test` makes, at the corners
tt, ss_cold and ff_hot and, where a row is set so, at icm of 10 and 30 uA. CMRR and offset
are the worst of 16 fixed-seed mismatch samples at tt and 1.62 V. The run writes its own
table to `build/signoff/ciia/spec/table.md`.

| Row | Limit | Worst | Where | Bench |
|---|---|---|---|---|
| transimpedance (kOhm) | 160 to 240 | 224.3 (least 182.5) | ss_cold, icm 10 uA | rt |
| bandwidth (MHz) | ≥ 1 | 1.72 | ss_cold, icm 30 uA | ac |
| phase margin, differential (deg) | ≥ 55 | 69.6 | ff_hot | loop_dm |
| phase margin, CMFB (deg) | ≥ 55 | 60.7 | ff_hot | loop_cmfb |
| phase margin, separation (deg) | ≥ 55 | 66.7 | tt, icm 30 uA | loop_sep |
| start-up (us) | ≤ 6 | 3.79 | ss_cold | startup |
| CMRR at 100 kHz (dB) | ≥ 40 | 46.6 | tt, icm 10 uA, sample 12 | cmrr |
| offset after calibration (nA) | ≤ 200 | 89.6 | tt, sample 10 | whole |
| calibration time (us) | ≤ 20 | 14.25 | every corner | whole |
| power at tt, 1.8 V (uW) | ≤ 500 | 386 | tt | whole |
| transimpedance, whole circuit (kOhm) | 160 to 240 | 223.4 (least 183.1) | ss_cold | whole |
| input noise at 100 kHz (pA/√Hz), stretch | ≤ 5 | 4.93 | ss_cold | noise |
| logic bench failures, unknown outputs | 0, 0 | 0, 0 | | logic |
| model against transistors (%) | ≤ 3 | not built | | model |
| route violations, setup and hold slack | 0, ≥ 0, ≥ 0 | not built | | flow |

The project adds rows of its own that cover findings of the design review.

| Row | Limit | Worst | Where | Bench |
|---|---|---|---|---|
| trim span at the input (uA) | ≥ 3.6 | 3.937 | ss_cold | dac |
| trim step at the input (nA) | 56.25 to 68.75 | 62.49 | ss_cold | dac |
| common-gate quiescent current (uA) | 4 to 8 | 5.58 to 6.53 | every corner | rt |
| level shifter loop phase margin (deg) | ≥ 55 | 64.3 | ss_cold, icm 30 uA | loop_fvf |
| power-good supply level on a slow ramp (V) | 1.4 to 1.6 | 1.427 to 1.485 | every corner | bias_ramp |
| calibration after a supply ramp with en high (us) | ≤ 20 | 13.25 | ss_cold | startup |

The mismatch runs were also made once at the other corners with `signoff sim`, before the
last changes of the bias cell and the level shifter. The worst were 43.9 dB of CMRR and
159 nA of offset, both at ss_cold.

## Building and testing

You need the SKY130 kit under `$PDK_ROOT`, xschem, ngspice with d_cosim, Icarus Verilog,
Python 3 with NumPy and pytest, and `signoff`, the project's sign-off tool, which must be
installed on the machine. Only a run whose last line reads SIGNOFF PASS is signed off.
SIGNOFF OPEN means that everything that failed is on the pending list
(`signoff/pending`).

| Command | What it does |
|---|---|
| `make` | netlists the leaf cells, compiles the logic and runs the whole-circuit bench at tt, printing its figures |
| `make test` | what CI runs: builds everything, runs the unit tests, runs `signoff run signoff/ciia.toml` whole and prints `signoff/pending` |
| `make ramp-slow` | a 1 ms supply ramp with en high on the whole circuit, outside CI |
| `signoff sim signoff/ciia.toml BENCH --corner tt` | one bench at one corner, while designing |

## Documents

- `doc/design_review.rst` holds the review findings and the bench or run that covers each.
- `doc/failures.rst` holds the design failures met so far, with their causes and fixes.
