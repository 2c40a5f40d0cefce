# ciia current-input instrumentation amplifier

ciia reads a resistive bridge sensor by its current. You connect the two bridge outputs to
inp and inn, and the block converts their difference of up to ±4 uA into ±0.8 V of
differential output through 200 kOhm of transimpedance, while each input carries 10 to 30 uA
of common-mode current from the bridge. At enable, the block trims its own input offset with
a 6-bit current DAC set by a successive-approximation search, and then holds the code. It is
hard IP on SKY130 (sky130A), built at transistor level, with the common-mode separation core
drawn in Magic.

## How it works

```
              ciia_bias (ibias 5 uA, en, power-good, vcm, bias currents)
 inp ──┬─────────────────────┐
       │ ciia_buffer         │ sinks M3/M4 on kk, pair M1/M2 on K, CG gates on G
 inn ──┴─────────────────────┴──► sum_p, sum_n ──► ciia_tia (Rf ‖ Cf, CMFB) ──► outp, outn
                                      ▲                                            │
                                 ciia_dac ◄── trim[5:0] ◄── ciia_cal (SAR) ◄── ciia_comp
                                                        clk, en ──►  done
```

A sensing pair (M1, M2) follows the common mode of the two inputs, and a low-impedance level
shifter drives the gates of two matched diode-like sinks (M3, M4), which take the common-mode
current to ground. The differential current passes through common-gate stages to cascoded
mirrors, which deliver it to the summing nodes of a fully differential two-stage Miller
transimpedance amplifier with poly feedback resistors and a continuous-time common-mode loop.
The trim DAC steers 63 units of 62.5 nA between the summing nodes, and a StrongARM comparator
on the output gives the search its decisions.

## Pins

| Pin | Direction | Conditions |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| inp, inn | current in | from a resistive bridge excited from 1.8 V (a source of higher resistance is not supported); 6.6 to 7.9 kOhm each to the differential signal (below); held near 0.41 to 0.59 V at the five design corners and 0.26 to 0.73 V at the skewed process corners; 10 to 30 uA of common-mode current each and ±2 uA of signal (±4 uA differential); 0 to 10 pF of source capacitance each; the bridge must be balanced from en rising until done rises |
| outp, outn | voltage out | common mode vdd/2, ±0.4 V each, for 0 to 6 pF of load each |
| ibias | current in | 5 uA and no more, drawn from vdd by your reference; counted in the block's power |
| en | logic in | high enables the bias and starts calibration; low powers down and resets the logic at once |
| clk | logic in | 1 MHz calibration clock (the testbenches drive it with 1 ns edges through 1 kOhm) |
| done | logic out | high once calibration has finished and the code is held |

The transimpedance Rt is the differential output voltage over the differential current
that enters the pins. The pins are not a virtual ground: each presents about the
common-gate stage's 1/gm to the differential signal, and twice that lies between inp and
inn. The model bench's fit gives this input resistance Rin at each corner's own icm
(`signoff sim signoff/ciia.toml model --corner C`, design of commit 433b078):

| Corner | tt | ss_cold | ff_hot | ff_hot_res_high | ss_cold_res_low |
|---|---|---|---|---|---|
| icm (uA) | 20 | 30 | 10 | 10 | 30 |
| Rin, each pin (kOhm) | 7.66 | 6.63 | 7.91 | 7.91 | 6.63 |

A bridge keeps in its arms a share of its imbalance current, which grows as the arm
resistance Ra at each pin falls, so Vod over the bridge's own imbalance current is
Rt·Ra/(Ra + Rin), below Rt. A bridge excited from 1.8 V has Ra = (1.8 V − pin voltage)/icm.
At ss_cold_res_low (ss, 1.62 V, -20 C, resistors low) and 30 uA the same runs give pins
at 0.506 V, so Ra is 43.1 kOhm, and Rt of 161.9 kOhm becomes about 140 kOhm on the
bridge's current, below 160 kOhm.

## Operating conditions

| Condition | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply vdd | 1.62 | 1.8 | 1.98 | V |
| Temperature | -20 | 27 | 85 | C |
| Common-mode current per input | 10 | 20 | 30 | uA |
| Differential input current | -4 |  | 4 | uA |
| Source capacitance per input | 0 | 2 | 10 | pF |
| ibias |  | 5 | 5 | uA |
| Load per output | 0 | 2 | 6 | pF |
| Excitation of the sensor bridge |  | 1.8 | 1.8 | V |
| Calibration clock |  | 1 |  | MHz |

The characteristics are given at 5 uA of ibias and with 2 pF on each output besides the
comparator, which is what the testbenches use. Power-good stays high down to 1.63 uA of
ibias (the highest over the corners and temperatures). Below it power-good falls and the
logic is held in reset. ibias must not exceed 5 uA, because a higher current raises the
supply detector's trip, and at ss, 1.62 V and -20 C a mismatch sample then never
finishes calibration.

The figures hold for a bridge on the excitation in the table, as the testbenches' sensor
model is. A source of higher resistance, such as a bridge excited from a higher voltage
or a current source, takes away the damping that the arms give the pins, so the
separation loop does not keep its 55 degrees with 10 pF of wiring. It is not supported.

You can load each output with up to 6 pF, for example an ADC's sampling input, besides
the comparator inside the block. Over 0 to 6 pF the differential and CMFB loops keep at
least 55 degrees of phase margin at the five design corners and at the skewed process
corners, and the bandwidth rises slightly with the load. The table gives the margins at the
heaviest corner, ff_hot, from `signoff sim signoff/ciia.toml loop_dm loop_cmfb --at cload=...`
on the extracted cells of commit 32ad48b at icm 10 and 30 uA (the two agree within 0.02
degrees). The margins fall below 55 degrees between 6.5 and 7 pF, so do not go beyond 6 pF.

| Load per output (pF) | 0 | 2 | 5 | 6 | 7 (not supported) |
|---|---|---|---|---|---|
| Differential loop (deg) | 90.4 | 77.1 | 61.8 | 57.9 | 54.5 |
| CMFB loop (deg) | 80.9 | 71.6 | 60.1 | 56.9 | 54.1 |
| -3 dB bandwidth, 10 pF wiring, ff_hot_res_high (MHz) | | 1.483 | | 1.508 | |

The figures below hold at the five design corners: tt (1.8 V, 27 C, icm 20 uA), ss_cold
(ss, 1.62 V, -20 C, resistors and capacitors high, icm 30 uA), ff_hot (ff, 1.98 V, 85 C,
resistors and capacitors low, icm 10 uA), and the two corners that set the resistors against the temperature,
ff_hot_res_high and ss_cold_res_low, where the transimpedance reaches its extremes. Rows with
conditions of their own add those, and the mismatch rows run 16 fixed-seed samples at 1.62 V.

## Electrical characteristics

Source says how each figure was simulated. "Extracted" means transistor-level ngspice runs
in which every drawn block (the buffer core, the TIA, the DAC and the comparator) is its
extracted netlist with capacitance only, and the bias cell is its schematic with junction
areas. "Schematic" rows hold only the bias cell. "Model" rows come from the Verilog-A model
with parameters taken from block runs at the same corner. Rows on one block alone come
from that block's own configuration, and the skewed-corner rows from the configuration of
the skewed process corners (fs and sf at 1.62 and 1.98 V, -20 and 85 C).

<!-- characteristics: begin -->
<!-- generated by doc/characteristics.py; edit the generator, not this table -->
Figures from the clean-clone CI run of commit 8c41ec4 on 2026-12-23.
Minimum and maximum are taken over the five corners, every condition of the row and
every mismatch sample, and typical is the median at tt without mismatch (none for the
skewed corners).

| Parameter | Conditions | Min | Typ | Max | Unit | Source |
|---|---|---|---|---|---|---|
| Transimpedance Rt | -4 to +4 uA, trimmed, icm 10 and 30 uA | 161.9 | 197.5 | 236.4 | kOhm | extracted |
| Transimpedance Rt, resistor corners | 16 mismatch samples | 156.1 |  | 240.2 | kOhm | extracted |
| Transimpedance Rt, whole circuit | calibrated, then -4 and +4 uA steps | 161.9 | 197.5 | 236.5 | kOhm | extracted |
| -3 dB bandwidth | 2 pF wiring, icm 10 and 30 uA | 2.412 | 3.243 | 4.505 | MHz | extracted |
| -3 dB bandwidth | 0 and 10 pF wiring | 1.483 | 2.705 | 5.067 | MHz | extracted |
| CMRR at 100 kHz, tt | 1.62 V, 16 mismatch samples | 51.87 |  | 73.23 | dB | extracted |
| CMRR at 100 kHz, other corners | 1.62 V, 16 mismatch samples | 50.74 |  | 74.02 | dB | extracted |
| Input offset after calibration, tt | 1.62 V, 16 mismatch samples | 0.3708 |  | 46.12 | nA | extracted |
| Input offset after calibration, other corners | 1.62 V, 16 mismatch samples | 0.667 |  | 37.16 | nA | extracted |
| Input offset after calibration | 0 and 10 pF wiring | 31.46 | 32.4 | 33.19 | nA | extracted |
| Input current noise at 100 kHz | .noise estimate, calibrated | 4.501 | 4.71 | 4.949 | pA/rtHz | extracted |
| Enable to done | whole circuit | 14.25 | 14.25 | 14.25 | us | extracted |
| Enable to done | -20, 27 and 85 C | 14.25 | 14.25 | 14.25 | us | extracted |
| Supply ramp to done | 5 us ramp, en high | 12.25 | 13.25 | 13.25 | us | extracted |
| Start-up to settled loops | en step and 5 us supply ramp | 2.728 | 3.25 | 3.757 | us | extracted |
| Power after calibration | tt, 1.8 V, sensor current excluded | 433.6 | 433.6 | 433.6 | uW | extracted |
| Trim span at the input | codes 0 to 63 | 3.937 | 3.938 | 3.941 | uA | extracted |
| Trim step at the input | mean of 63 steps | 62.49 | 62.51 | 62.56 | nA | extracted |
| Supply detector trip | slow ramp, en high | 1.426 | 1.53 | 1.591 | V | schematic |
| ibias at which power-good falls | -20, 27 and 85 C | 0.55 | 0.9654 | 1.633 | uA | schematic |
| Phase margin, differential loop | icm 10 and 30 uA | 77.1 | 86.65 | 95.94 | deg | extracted |
| Phase margin, CMFB loop | icm 10 and 30 uA | 71.62 | 78.33 | 84.4 | deg | extracted |
| Phase margin, separation loop | 0 and 10 pF wiring | 63.85 | 88.03 | 123.6 | deg | extracted |
| Phase margin, differential loop | 6 pF load, icm 10 and 30 uA | 57.93 | 67.38 | 76.56 | deg | extracted |
| Phase margin, CMFB loop | 6 pF load, icm 10 and 30 uA | 56.91 | 64.26 | 70.92 | deg | extracted |
| Model against transistor Rt | same corner | 0.0005064 | 0.0005064 | 0.01527 | % | model |
| Model transimpedance | parameters from block runs | 161.9 | 197.5 | 236.4 | kOhm | model |
| Model against transistor bandwidth | 0, 2 and 10 pF wiring, icm 10 and 30 uA | 2.271 | 2.465 | 3.23 | % | model |
| Buffer core current gain | 100 kHz, into a virtual ground | 1.978 | 1.983 | 1.987 | A/A | extracted |
| TIA transimpedance alone | current sources at the summing nodes | 163.8 | 199.2 | 237.9 | kOhm | extracted |
| DAC span alone, at the input | codes 0 to 63, virtual grounds | 3.937 | 3.938 | 3.941 | uA | extracted |
| Comparator offset alone | 16 mismatch samples | 0.0623 |  | 2.937 | mV | extracted |
| Common-gate current, skewed corners | fs and sf, icm 10 and 30 uA | 4.21 |  | 7.645 | uA | extracted |
| -3 dB bandwidth, skewed corners | 10 pF wiring | 1.513 |  | 2.234 | MHz | extracted |
| Phase margin, CMFB loop, skewed corners | icm at the corner | 75.65 |  | 81.42 | deg | extracted |
| Phase margin, separation loop, skewed corners | 0 and 10 pF wiring | 64.18 |  | 125.2 | deg | extracted |
<!-- characteristics: end -->

The noise figure is an estimate from `.noise` on the calibrated amplifier, because ngspice
has no periodic noise analysis and its devices are silent in transient runs.

## Calibration

Calibration starts when en is high and power-good has risen, which needs both the reference
current and the supply. The logic is held in reset until then, and the reset is released
through two flip-flops. The code starts at mid scale (100000), the logic waits 6 clock cycles
for the loops to settle, and it then decides one bit a cycle from the MSB. The comparator is
strobed on each falling clock edge, and the logic takes its decision at the next rising edge.
done rises 14.25 us after en at every corner, and the comparator clock then stops.

While the search runs, the DAC adds half a step into one summing node, which it removes when
the code is held. The search therefore decides half a step early, and the held residual lies
within half a step (31 nA) either side of zero.

| Code c | Net trim current at the input |
|---|---|
| held | (c − 31.5) × 62.5 nA |
| during the search | (c − 32) × 62.5 nA |

The search trims out whatever differential current flows while it runs. Keep the bridge
balanced from en rising until done rises, because any imbalance present then is stored as
offset. The trim spans ±1.97 uA at the input, so a bridge whose own offset lies beyond that
is trimmed to the end code and keeps the rest. The calibration record over the whole trim
range (below) shows the residual for every offset.

You can tie en to vdd. Calibration then starts once the supply detector trips, between
1.43 and 1.59 V on a slow ramp, and done rises 12.25 to 13.25 us after the end of a 5 us
ramp.

## Supply rejection, output swing and enable timing

These figures come from the benches `psrr`, `swing`, `en_pulse` and `clock_gap`, run with
`signoff sim signoff/ciia.toml BENCH --corner C --samples 0` at tt, ss_cold and ff_hot on the
design of commit 6fc4312, with the comparator from its schematic and without mismatch. The
supply rejection therefore shows the circuit's symmetry alone, and mismatch will raise it.
They were not rerun after the TIA's second stage went from 35 to 50 uA a side for 6 pF
loads, so the swing and rejection of the present TIA may differ a little. The step-cap
record in the documents compares en_pulse and clock_gap before and after the step cap,
on the circuits of commit 3532b51.

| Parameter | Conditions | tt | ss_cold | ff_hot | Unit |
|---|---|---|---|---|---|
| Input-referred supply current, DC | ±10 mV on vdd, code held | 2.07 | 2.40 | 1.82 | nA/V |
| Input-referred supply current, 100 kHz | AC on vdd | 6.15 | 4.22 | 6.26 | nA/V |
| Output common mode against vdd, DC | | 0.499 | 0.491 | 0.499 | V/V |
| Output high level, each output | input driven to about ±12 uA | 1.779 | 1.595 | 1.955 | V |
| Output low level, each output | input driven to about ±12 uA | 0.032 | 0.024 | 0.043 | V |
| Input range within 1 % of the small-signal slope | the smaller end | 7.88 | 6.39 | 9.63 | uA |
| Vod at that end | | 1.56 | 1.39 | 1.73 | V |
| Least en low time that restarts calibration | pulse on en, after done | 0.1 | 0.2 | 0.1 | ns |
| Delay of done by a 3-cycle clock gap during the search | | 3 | 3 | 3 | cycles |

The linear range reaches well beyond ±4 uA, and the outputs clip within about 40 mV of
each rail. en has no glitch filter: any low pulse that reaches the logic, down to a few
hundred picoseconds, resets it and starts a new search, which stores whatever bridge
imbalance flows at that moment. Keep en free of glitches, and keep the bridge balanced
after any pulse as after power-on. A restart after a short pulse finishes 13.25 us after
en rises, a cycle sooner than the 14.25 us from power-on. Why has not been traced, and the
restart time after longer pulses was not measured. A clock
that stops during the search delays done by the cycles it misses and leaves the result
alone (code 31 with and without the gap at all three corners).

## Power-down

With en low, the bias mirrors are switched off, the logic is reset and done is low. The
supply current is then 5.02 uA at tt (5.24 uA at ff_hot), almost all of it the ibias
reference current that the diode of the bias cell still draws from your source, so switch
ibias off as well where that matters. The sinks are off, so the input pins float up
towards the bridge excitation and the sensor draws little current, but not none. When en
rises again the block starts up and calibrates as at power-on.

The figures in this section and the last come from the whole, startup and bias_ramp benches
in the clean-clone CI run of commit fbf0177 on 2026-12-23.

## Typical curves

The plots show the five design corners at icm 20 uA and 2 pF of wiring, without mismatch,
on the extracted core, except the CMRR plot, which shows the 16 fixed-seed mismatch samples
at 1.62 V at tt and at ss_cold_res_low. `make datasheet` runs the benches that make them and
`doc/plots.py` draws them. They were made by `make datasheet` on 2026-12-23, on the design
as it stands from commit 8a59bb2.

The transimpedance curve is Vod over the current that enters the wiring and the pins. Its
-3 dB point lies a few percent from the bandwidth figure in the table, which is taken over
the current injected at the sensor. The bridge arms take a share of that current at
every frequency, and a larger one at high frequency.

![Transimpedance against frequency](plot_transimpedance.png)

![CMRR against frequency](plot_cmrr.png)

![Output against input current, with the error from the end-point line](plot_transfer.png)

![Calibration trajectory of the whole circuit](plot_calibration.png)

![Input-referred current noise density](plot_noise.png)

## Behavioural model

`model/ciia_amp.va` is a Verilog-A model of the analog part of the block, with the same pins,
compiled by OpenVAF. The SAR logic stays in SystemVerilog and drives it through d_cosim, as
it drives the transistors. The model takes its parameters from block simulations at the
corner that you choose and carries the records that are too long for transistor runs.

The bench `model` fits the parameters at each corner from transistor runs of the blocks
(buffer gain and its bow, TIA transimpedance and swing, DAC bit weights, comparator offset,
poles, input resistances, power-good and supply current), and the project holds the model's
transimpedance within 3 % and its -3 dB bandwidth within 5 % of the transistor circuit's at
every corner. The TIA's pole is fitted from an AC run of the TIA with the buffer and the DAC
on its summing nodes, and the buffer's from its current gain into held summing nodes. You can fit the model
at any corner of the configuration with `signoff sim signoff/ciia.toml model --corner C`, which leaves
the fitted model card in the run folder. The model's comparator is a continuous function of
the output, not a latch, and its supply current is the sum of the blocks' own, about 3 %
below the whole circuit's.

The model does not carry a common-mode path at 100 kHz: its common-mode gain is fitted from
a DC step and is close to zero without mismatch, so use the transistors for CMRR. It also
does not carry the input capacitance, the excess phase of the buffer (about 7 degrees at
3 MHz beyond its one pole), the TIA's loop dynamics beyond one pole, or noise.

`make records` runs the two long records at the five corners, and `doc/records/records.md`
holds their tables and plots, made on 2026-12-23 on the design as it stands from commit
8a59bb2. The calibration record steps the bridge offset across and
beyond the trim span with one search each time. Every code is reached at every corner, and
every offset inside the span is trimmed to within 36 nA (half a step and the
comparator's offset). Offsets beyond ±2 uA end at
code 0 or 63 and keep the rest, which the record lists as failures. The linearity record
ramps the calibrated input across ±4 uA. The integral nonlinearity against the end-point
line stays below 0.3 nA referred to the input, on the model and on the transistor
points alike.

## Layout

The buffer core, the TIA, the DAC and the comparator are drawn in Magic from the kit's device
generators, each with the matching that it needs (common-centroid sinks, mirrors, input
pairs and DAC units, interleaved feedback resistors, mirrored capacitors and a comparator
mirrored about one axis). Each is clean in the kit's KLayout DRC deck and in Magic, and
matches its schematic in LVS. The bias cell is not drawn yet.

| Cell | Width × height (um) | Area (um²) |
|---|---|---|
| ciia_buffer | 193.1 × 142.8 | 27,570 |
| ciia_tia | 101.8 × 159.2 | 16,213 |
| ciia_dac | 145.4 × 155.3 | 22,582 |
| ciia_comp | 31.1 × 31.1 | 968 |

![Buffer core layout](ciia_buffer_layout.png)

## Known limitations

- The block is specified at the five design corners. At the skewed process corner fs,
  1.62 V and -20 C the supply detector trips at 1.62 V on a slow ramp, so calibration may
  never start: 3 of 16 mismatch samples do not calibrate there. The common-gate current,
  the bandwidth at 10 pF and the four loop margins meet their rows at every skewed corner.
  A fix needs a supply detector that follows the amplifier's headroom over temperature,
  or a reference of lower spread (a bandgap).
- With mismatch, the transimpedance can fall a few percent below 160 kOhm at ss, 1.62 V,
  -20 C with the resistors low (156.1 kOhm in the worst of 16 samples), because the PMOS
  output mirrors match to about 1 % (sigma).
- The bias cell is simulated from its schematic.
- The noise figures are `.noise` estimates of the calibrated amplifier. Clocked noise of the
  comparator and the logic is not included.
- The flow times the calibration logic with the kit's libraries at 1.60 V and 100 C (slow)
  and 1.95 V and -40 C (fast), the nearest that the kit ships to the supply range.
- The input-referred offset trims to within half a step plus the comparator's offset. The
  offset of the bridge itself must lie within the trim span of ±1.97 uA.
