Design review findings
======================

The plan of the amplifier was reviewed before design work by reviewers who had no
part in it, working from the requirements and the plan alone. A second reading of
the plan and the specification added cases 10 to 12. A review of the first built circuit,
by a reviewer who had no part in it, added cases 13 to 15. A review of the first
circuit at crossings beyond its corners, with other mismatch draws and with other
source capacitances, added cases 16 to 24. A fresh review of the revised circuit,
which ran it at skewed process corners at 1.62 V and both ends of the temperature
range, added cases 25 to 28, of which 25 and 26 stay open after three recorded
attempts. A fresh review of the model, the logic flow, the datasheet curves and the
narrower sensing pair added cases 29 to 33. Runs of the signed-off design with other
mismatch draws and at the skewed corners, and a reading of its model, make target and
sources, added cases 34 to 42. A fresh review of those changes, run on the extracted
cells, added cases 43 to 47. Work on the time that CI takes and on the findings of a
review of the landed design added cases 48 to 52, a fresh review of that work added
cases 53 to 55, and a reading of the datasheet's operating conditions case 56. Each
row gives the failing case, its severity, the fix, and the bench or run of this
project that covers it. Where the covering part is not built yet, the row says so and
the item stands in the pending list (``signoff/pending``).

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 26 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Each summing node carries the full input current, so a DAC of 31.25 nA units
       spans only ±0.98 uA at the input. A sample with +1.3 uA of untrimmed offset
       stops at code 63 and keeps 0.32 uA.
     - serious
     - 63 units of 62.5 nA in binary groups, with a matched 1.97 uA common-mode
       return into each node.
     - Project rows ``dac_span`` and ``dac_step`` (bench ``dac``) at every corner;
       ``offset`` row over 16 samples. The model's calibration record over the whole
       trim range is not built yet.
   * - 2
     - Sinks of 50 um² give σ(Δgm/gm) of 0.73 to 0.8 %, so CMRR at 1.62 V and
       icm 10 uA holds in all 16 samples only a few percent of the time.
     - serious
     - Sinks sized from the kit's threshold mismatch constant, as four separate unit
       instances each, and a low-impedance level shifter for the sink gate load.
     - ``cmrr`` row at icm 10 and 30 uA over 16 samples; ``pm_separation`` row.
   * - 3
     - Common-gate stages with their gates on K set their current by the difference of a
       PMOS and an NMOS threshold, 1 to 16 uA over the corners, which clips ±4 uA at
       ff_hot and pushes MN1 out of saturation at ss_cold.
     - serious
     - Gates on G, a replica shift of K that carries Iq from the bias cell.
     - Project row ``cg_quiescent`` (bench ``buffer``) at every corner and both icm;
       ``transimpedance`` and ``bandwidth`` rows.
   * - 4
     - A trial and a strobe on the same rising edge use the previous decision, so a
       correct code of 40 ends at 48.
     - serious
     - Strobe on the falling edge, decision and next trial on the rising edge, reset
       to mid code, 0.5 us of settling a bit.
     - ``logic_bench`` row: every final code 0 to 63 (code 40 among them), offsets
       beyond the span; ``calibration_time`` and ``offset`` rows.
   * - 5
     - A supply ramp with en high leaves the logic unreset, and a 0.3 us low pulse on
       en between clock edges is missed by the synchroniser.
     - serious
     - Asynchronous reset while en or power-good is low, released through two
       flip-flops.
     - ``logic_bench`` and ``logic_reset`` rows (power-good held low with en high,
       a 0.3 us en pulse, power-good dropping after done); project row
       ``ramp_calibration`` (bench ``startup``, power cycle with en high, whole
       circuit with the logic).
   * - 6
     - At ss_cold and icm 10 uA the input pole sits at 1.5 to 2.3 MHz, so the
       bandwidth falls near 1.1 MHz.
     - minor
     - Bandwidth budgeted from three poles, MN near gm/ID of 20, input capacitance
       just large enough for the separation loop.
     - ``bandwidth`` row; settling in the ``whole`` bench.
   * - 7
     - The sinks' flicker noise at 100 kHz equals their thermal noise, 4.9 to
       5.4 pA/√Hz at ss_cold.
     - minor
     - Larger sinks (finding 2), flicker line in the noise budget.
     - ``noise`` row (stretch).
   * - 8
     - A plain binary search can leave a whole LSB, so the offset budget was short by
       31 nA.
     - minor
     - One LSB in the budget, comparator σ at most 3 mV, 149 nA in all.
     - ``offset`` row.
   * - 9
     - Headroom of the pair's tail at ss_cold holds only with the pair's n-well on K.
     - minor
     - N-well of M1 and M2 on K.
     - ``startup`` and ``transimpedance`` rows at ss_cold.
   * - 10
     - The binding rows are meant for the extracted core, but until the core is drawn
       every bench simulates its schematic. Routing capacitance on K, KK and G could
       take the separation loop below 55 degrees unseen.
     - serious
     - When the core is drawn, its extracted netlist replaces the schematic in every
       bench of the configuration, the loop benches too, because they break the loop
       in whatever netlist the run supplies.
     - Done: ``ciia.toml`` gives the buffer its layout, so every bench that holds the
       buffer simulates the extracted core (capacitance only). At tt the extracted core
       moved the level shifter's margin from 90.2 to 87.6 degrees and the separation
       margin at 0 pF from 101.3 to 102.8 degrees (``signoff sim``, loop benches).
   * - 11
     - A slow supply ramp with en high lets power-good rise near 0.9 V, so the search
       runs and holds a code at a supply where the amplifier does not work.
     - serious
     - Power-good also waits for a supply detector in the bias cell.
     - Project row ``ramp_calibration`` in CI (5 us ramp); a 1 ms ramp of the whole
       circuit run outside CI (``make ramp-slow``), recorded in the failure notes.
   * - 12
     - Calibration nulls any bridge imbalance present at enable, so a real signal of
       +1 uA at enable becomes a held error of 1 uA.
     - minor
     - The pin table and datasheet state that the differential bridge current must be
       zero from en rising until done.
     - Documentation (README, pins).
   * - 13
     - With en tied to the supply, power-good rose at 1.05 V at ff_hot, where the
       common-gate stages carry 0.04 uA. After a 1 ms ramp to 1.62 V the search ended
       at 1.05 V, and one of two mismatch samples held 292 nA of offset.
     - serious
     - Power-good also waits for a supply detector (a low-density nfet stack, an lvt
       diode and a current comparator, with hysteresis) that trips between 1.43 and
       1.59 V at every corner from -20 to 85 C, above the supply where the tightest
       headroom path of the amplifier leaves saturation.
     - Project row ``pg_supply_level`` (bench ``bias_ramp``, 1.4 to 1.6 V) at every
       corner; ``make ramp-slow`` at ff_hot on two samples (37 and 39 nA after the ramp, 292 and 124 nA before), recorded in the failure notes.
   * - 14
     - The loop break at kk leaves the level shifter's own loop closed. Broken at its
       shunt gate (net D), that loop had 32 to 51 degrees of phase margin, and a 2 uA
       common-mode step overshot kk by 17 % at ss_cold.
     - serious
     - Level shifter current from 8 to 12 uA, RZ from 93 to 21 kOhm, CZ from 0.5 to
       3 pF. The margin at D is now 64 to 86 degrees. kk overshoots 11 % on the step,
       and what remains comes from the separation loop itself.
     - Project row ``pm_level_shifter`` (bench ``loop_fvf``, break at D) at every corner
       and both icm; ``pm_separation`` row.
   * - 15
     - With en low the pins float up, but the sensor still draws 1.3 uA a pin at ff_hot
       with icm set to 10 uA, while the user guide said that it draws none.
     - minor
     - The user guide gives the current that still flows.
     - Documentation (README, pins).
   * - 16
     - At ff, 1.98 V, -20 C power-good never rose: the weak pull-up of the
       reference-good detector and its mirror both carried 1.05 uA, so the logic stayed
       in reset and done never rose. The pull-up was nearly flat in temperature, so
       ff_hot passed by about 2 %.
     - serious
     - The pull-up is now a 0.5 uA copy of the same reference (MPREFOK), with a leak of
       eight long pfet_01v8 in series that holds power-good low without ibias.
       Power-good now falls at 0.55 to 1.63 uA of ibias at every corner from -20 to
       85 C, and stays high at 5 uA.
     - Project rows ``pg_reference`` (bench ``bias_ramp``) and
       ``calibration_temperature`` (bench ``whole``) at every corner and at -20, 27 and
       85 C. Both gave no value on the old cell at ff_hot and -20 C.
   * - 17
     - The transimpedance reached 244.6 kOhm at ff, 1.98 V, 85 C with the resistors
       high, and 167.2 kOhm at ss, 1.62 V, -20 C with the resistors low.
     - serious
     - The current gain was flat over the corners, so Rf alone was shortened to centre
       Rt on the geometric mean of its extremes (99.6 kOhm, 162.0 to 236.9 kOhm).
     - Locked corners ``ff_hot_res_high`` and ``ss_cold_res_low`` in the
       ``transimpedance`` and ``function_corners`` rows.
   * - 18
     - The offset was printed as the held output over Rt minus the pin current at
       balance. That current comes from the pins' voltage offset through the bridge
       arms and is already nulled by the trim, so the figure read 117 nA where the
       output was 70 nA off, and it would read low with equal signs.
     - serious
     - ``offset_na`` is the held output at balance over the transimpedance. The pin
       current at balance is printed apart as ``id_zero_na``.
     - ``offset`` and ``offset_corners`` rows (bench ``whole``).
   * - 19
     - The search left its residual on one side, between one step below zero and
       zero, so the worst samples held about one whole 62.5 nA step.
     - minor
     - A half-size trim element feeds sum_n while the search runs and is dumped to vss
       when the logic holds the code. Over 16 samples at ss_cold the held output went
       from -14.8 to -0.45 mV to -8.05 to +7.33 mV, and the worst offset from 67.5 to
       37.4 nA.
     - ``offset`` and ``offset_corners`` rows; the ``dac`` bench prints the element's
       size (``half_na``, -31.24 to -31.28 nA at the input).
   * - 20
     - Mismatch ran at tt only. With other draws the worst CMRR was 44.4 dB at
       ss_cold, icm 10 uA.
     - minor
     - Mismatch rows at every corner.
     - Project rows ``cmrr_corners`` and ``offset_corners``, 16 fixed-seed samples at
       1.62 V at the four corners other than tt.
   * - 21
     - The separation loop was stable only through the testbench's 2 pF of sensor
       wiring. At 0 pF it had 16.6 degrees and the level shifter's loop 17.2 degrees
       (ss_cold, icm 30 uA), and the input common mode rang at 40 MHz.
     - serious
     - A lag network (about 60 kOhm in parallel with 1.7 pF) between the follower and
       the sink gates, which acts on the common mode alone. The pin table gives 0 to
       10 pF per input.
     - Project rows ``pm_separation_source`` and ``pm_level_shifter_source`` at 0 and
       10 pF and both icm, every corner (16.6 and 17.2 degrees on the old design).
   * - 22
     - Pin capacitance for stability costs bandwidth at ff_hot_res_high, where Rf·Cf is
       largest: 1.23 MHz at 10 pF, below the 1.35 MHz that the search needs to settle.
     - serious
     - The lag network acts on the common mode alone, and Cf went from 0.7 to 0.45 pF.
     - Project row ``bandwidth_source`` (at least 1.35 MHz) at 0 and 10 pF and both
       icm; ``offset_source`` and ``calibration_time_source`` calibrate the whole
       circuit at 0 and 10 pF.
   * - 23
     - The schematics had no wires: each device sat in one column with a net label on
       every pin.
     - minor
     - Every leaf cell is redrawn as a circuit by its own drawing script, with the
       same netlist.
     - Each netlist was compared with the one before its redraw, device lines sorted,
       and all five are byte-identical. LVS matches the buffer against the drawn core.
   * - 24
     - With a 1 ms supply ramp and en high at tt or ff and -20 C, the supply detector
       tripped near 1.4 V, where the DAC's pfet_01v8 reference units needed about
       1.3 V of Vsg, so the trim units ran below nominal during the search.
     - serious
     - DAC units on pfet_01v8_lvt (Vsg at ss and -20 C from 1.21 to 0.90 V), a wider
       cascode bias diode, and the supply detector's trip taken from the tightest
       headroom path. At the trip every DAC path keeps at least 56 mV. At ff_hot and
       85 C the buffer's Iq source MPQ was then still 12 mV short of saturation at the
       trip. The sensing pair and its replica went from W 40 to W 10 and MPQ to W 46.2,
       which lowers the pins and G by about 110 mV, and every path is now saturated at
       every trip (case 29).
     - ``headroom`` bench run by hand at every corner; ``make ramp-slow`` recorded in
       the failure notes (ss_cold with two samples of about 0.5 uA untrimmed offset,
       tt, ff_hot and ff_hot_res_high; ss_cold_res_low was not run).
   * - 25
     - At fs, 1.62 V, -20 C the supply detector trips at 1.599 V without mismatch and
       at 1.591 to 1.639 V over 16 samples. Three samples trip above 1.62 V, and five of
       16 whole-circuit samples never finish calibration at 1.62 V (one holds 340 nA
       untrimmed). The trip also follows ibias (1.529 V at 3.5 uA, 1.681 V at 6.5 uA),
       and power-good falls again at 1.573 V, only about 50 mV below the lowest supply.
     - serious
     - Out of reach with this detector after three recorded attempts (failure notes,
       skewed process at the lowest supply). A detector mirror of four times the area
       narrowed the spread (1.570 to 1.613 V) but lowered the trip at every corner, to
       where MPQ leaves saturation at ff_hot and 85 C. The detector's trip spans 215 mV
       over process and temperature against a window of about 180 mV, so the threshold
       needs a reference with less spread than MOS thresholds (a bandgap).
     - Not covered in CI: fs is not among the locked corners. Listed in
       ``signoff/pending`` (``crossing_fs_low_supply``).
   * - 26
     - At fs, 1.62 V and icm 30 uA the pins rise to 0.87 to 0.96 V and the Iq source MPQ
       leaves saturation (it needs 1.74 V). The common-gate current falls to 1.8 to
       2.5 uA, the bandwidth with 10 pF to 0.85 MHz at 85 C, and CMRR to 39.4 dB in one of
       16 samples. The whole circuit still calibrates (14.25 us, 32 nA), but its 4.5 uA of
       imbalance reaches the pins as only ±1.98 uA.
     - serious
     - Partly mended, and out of reach after three recorded attempts (failure notes,
       skewed process at the lowest supply). A narrower sensing pair lowers the pins,
       but below W 20 its replica stops tracking and the common-gate current leaves the
       4 to 8 uA row at the locked corners (8.04 uA at W 10, 9.93 uA at W 5) unless MPQ is
       re-centred. With the pair at W 10 and MPQ at W 46.2 the pins sit at 0.85 V, and
       the common-gate current is 3.37 uA and the bandwidth with 10 pF 1.21 MHz at 85 C.
     - Not covered in CI. Listed in ``signoff/pending`` (``crossing_fs_low_supply``)
       with the best figures.
   * - 27
     - The headroom bench reads device values by their schematic names, so it stops on
       the extracted buffer, where devices are renumbered.
     - minor
     - Run it with ``--schematic``. Its figures are schematic figures.
     - The README gives the command.
   * - 28
     - The pins leave the stated range of 0.56 to 0.81 V at the skewed corners: 0.43 V at
       sf, 1.62 V, -20 C, icm 10 uA, and 0.96 V at fs, 1.62 V, 85 C, icm 30 uA.
     - minor
     - The pin table states the range over the process corners. With the pair at W 10
       it is 0.35 V (sf, 1.62 V, -20 C, icm 10 uA) to 0.85 V (fs, 1.62 V, 85 C, icm
       30 uA).
     - Figures from ``signoff sim`` of the buffer bench at those crossings (extracted
       core).
   * - 29
     - At ff_hot, 85 C and icm 30 uA the supply detector trips at 1.4125 V, where the
       Iq source MPQ is 40.9 mV short of saturation with the pair at W 20 (74.6 mV at
       W 40), and the common-gate current at 1.42 V is 3.57 uA, below the 4 uA of the
       ``cg_quiescent`` row. The earlier check had run at the corner's own 10 uA only.
     - serious
     - Pair and replica at W 10, MPQ at W 46.2 so that the common-gate current stays
       centred (5.07 to 6.52 uA). MPQ now has 13.0 mV at that trip, and every path is
       saturated at every trip at icm 10 and 30 uA (lowest 12.7 mV).
     - ``headroom`` bench by hand at each corner, -20, 27 and 85 C, icm 10 and 30 uA
       (failure notes, calibration at a supply where the amplifier does not work). It
       is not a CI row, because it reads devices by their schematic names.
   * - 30
     - The pending row on the detector margin still gave the 12 mV of the first check.
     - minor
     - The row is removed, as the margin is met (case 29).
     - ``signoff/pending``.
   * - 31
     - The datasheet's transimpedance curve divided Vod by the current through the sense
       sources, with the wiring on the bridge's side, so the current that the wiring
       takes was divided out. At tt its -3 dB point read 3.516 MHz at 0, 2 and 10 pF,
       against 3.51, 3.23 and 1.93 MHz in the bandwidth figure.
     - minor
     - The ac bench puts the wiring on the amplifier's side of the sense sources. The
       curve then reads 3.55, 3.35 and 1.88 MHz. The rest of the difference is the
       share of the injected current that the bridge arms take, which the bandwidth
       figure counts and the curve does not. The bandwidth figure is unchanged.
     - ``make datasheet``; ``signoff sim`` of ac at tt with curves=1.
   * - 32
     - The DAC fit of the model accepted a dead DAC (all weights 0, DNL not a number) and
       one with bits 4 and 5 swapped (DNL 32 LSB), and the model rows still passed.
     - minor
     - The fit refuses any bit weight outside half to twice its nominal 62.5 nA times
       2 to the bit, so the model bench fails on such a DAC.
     - ``tests/test_fit.py`` (dead and swapped DAC tables).
   * - 33
     - signoff labels the model bench's rows "on the schematic", although model_rt comes
       from the Verilog-A model.
     - minor
     - A tool fault. The pending row ``netlist_label`` says so, and the README and the
       datasheet mark the figures by their source.
     - ``signoff/pending``.
   * - 34
     - CMRR with other mismatch draws: seed 777 gave 41.4 dB at ss_cold and icm 10 uA
       against 43.0 dB for the project's seed, and 15 of 224 sample runs over two other
       seeds were under the 46 dB aim. A wider sink gains nothing, because σVth falls
       as 1/√W while gm/ID rises as √W.
     - serious
     - Sinks from 9.4/8 to 14.1/12, 2.25 times the area at the same W/L and gm/ID. On
       the schematics at ss_cold, 1.62 V, icm 10 uA the worst of 16 samples went from
       43.05 to 45.25 dB with the project's seed, from 46.15 to 46.79 dB with seed 777,
       and reads 45.47 dB with seed 4242. Both loop margins stay above 64 degrees at 0
       and 10 pF. The 46 dB aim is not reached in every draw.
     - ``cmrr`` and ``cmrr_corners`` rows; stretch row ``cmrr_aim`` (46 dB, 16 samples at tt, 51.9 dB in the
       CI run), which the old design missed (44.1 dB at tt); the seeds above, recorded in the
       failure notes.
   * - 35
     - With mismatch the transimpedance leaves its limits at the resistor corners:
       157.55 kOhm with the project's seed and 158.81 kOhm with seed 777 at
       ss_cold_res_low (6 and 3 of 32 runs under 160).
     - serious
     - Not mended. The PMOS output mirrors (pfet_01v8_lvt, whose threshold mismatch is
       twice the NMOS one) give 1.0 % of the 1.07 % sigma, and shrinking it to 0.55 %
       takes four times their area, whose capacitance costs the bandwidth at 10 pF
       (failure notes, transimpedance with mismatch at the resistor corners).
     - Project row ``transimpedance_mismatch`` (16 samples at ff_hot_res_high and
       ss_cold_res_low), listed in ``signoff/pending``.
   * - 36
     - At fs, 1.62 V, 85 C and icm 30 uA the pins sat at 0.85 V, the Iq source MPQ left
       saturation and the common-gate stages carried 3.37 uA; at fs and -20 C the
       supply detector trips at 1.622 V on a slow ramp, so the part never calibrates
       at 1.62 V. The crossings record named fs fast NMOS and slow PMOS, the reverse of
       the kit's parameters.
     - serious
     - Partly mended. The pair and replica at 10/4 lower the pins by 0.11 V at every
       corner, and MPQ re-centred at 45.24 um holds the common-gate current at 4.14 to
       7.96 uA over the locked and skewed corners. The detector is unchanged: its trip
       falls 160 mV from -20 to 85 C, against about 60 mV for the paths it guards,
       which leaves no window at the cold corners (failure notes, skewed process at the
       lowest supply, second round). A PMOS drop in the K to kk shifter, as the review
       proposed, moves the PMOS spread onto the tail at sf (K at 1.55 V).
     - Configuration ``signoff/ciia_skew.toml``: fs and sf at 1.62 and 1.98 V, -20 and
       85 C; common-gate current, bandwidth at 10 pF and four loop margins at every
       skewed corner; calibration and offset over 16 samples at fs, 1.62 V, icm 30 uA.
       The calibration and offset rows are listed in ``signoff/pending``.
   * - 37
     - The model's -3 dB bandwidth was 13 to 17 % above the ac bench's, because the
       TIA's pole was fitted with a fixed 1 pF on its summing nodes; it has no
       common-mode path at 100 kHz.
     - minor
     - The TIA's pole is fitted from an AC run with the buffer and the DAC on its
       summing nodes, by a least-squares one-pole fit. The user guide says what the
       model does not carry.
     - Project row ``model_bandwidth`` (5 % at most) at every corner;
       ``tests/test_fit.py`` (known pole, second-order response, bad tables).
   * - 38
     - ``make`` ran six whole-circuit runs for about 6 minutes on one core with no
       progress, its table named rows by description, and the README said that done
       rises about 13 us after en (14.25 us in every run).
     - minor
     - One whole run at tt, 27 C and 2 pF with a progress line, the rows printed by
       name, the text corrected. The user guide gains the supply rejection, the output
       swing, the least en low time and the delay of done by missed clock cycles, each
       from a bench.
     - ``make`` on a clean clone; benches ``psrr``, ``swing``, ``en_pulse``.
   * - 39
     - A script wrote each schematic, and each sheet told the reader to change the
       script.
     - minor
     - The scripts are removed and the sheets are the sources, edited in xschem.
     - The five netlists were byte-identical before and after (``cmp``).
   * - 40
     - The model bench appended its own 17-point transfer sweep to the rt deck, while
       the rt deck wrote the same sweep for the datasheet.
     - minor
     - The model bench runs the rt deck with curves=1 and reads its sweep, which the
       linearity record and the plot share.
     - ``tests/test_transfer.py``; the model bench at every corner.
   * - 41
     - With the TIA drawn, its sense node carries about 20 fF more wiring and coupling,
       and the CMFB loop's margin fell from 60.7 to 52.9 degrees at ff_hot and
       ss_cold_res_low (capacitors low).
     - serious
     - The sense capacitors went from 5 to 9.5 um (50 to 180 fF), so the loop's lead
       outweighs the drawn node: 60.2 and 60.5 degrees there.
     - Locked row ``pm_cmfb`` on the extracted TIA at every corner; skew row
       ``skew_pm_cmfb``.
   * - 42
     - With the TIA drawn, a slip in its schematic no longer reaches the benches, which
       simulate the extracted layout, so the planted Rf fault in the schematic would go
       uncaught.
     - minor
     - The Rf fault is a patch of the TIA's layout script that draws every Rf segment
       at half length.
     - The two Rf faults of ``signoff/ciia.toml`` (transimpedance and model rows).
   * - 43
     - The headroom bench stops with an ngspice error, because the TIA's input pair is now a
       bus instance (M1P[3:0]) whose units ngspice cannot name in a device probe.
     - serious
     - Not mended yet: the units need plain names in the TIA's sheet.
     - ``signoff sim signoff/ciia_skew.toml headroom --schematic --corner sf_low_cold``
       (error); listed in ``signoff/pending``.
   * - 44
     - With mismatch the common-gate current leaves 4 to 8 uA: 3.11 to 10.97 uA over 16
       samples at fs_low_hot, fs_high_hot, fs_high_cold and sf_high_cold (29 of 128 runs
       outside), and 3.67 to 9.65 uA at tt, ss_cold and ff_hot (6 of 96). On the
       schematics at tt and ss_cold the same seeds gave 4.34 to 8.11 uA before the pair
       went to 10/4 and 3.74 to 8.57 uA after. The ``cg_quiescent`` rows run without
       mismatch and hide it.
     - serious
     - Not mended. The current follows a small Vsg difference between M1 and MR1 and the
       Vgs of MN1 against MNR, so those pairs need more area and a common centroid,
       rather than a re-centred MPQ.
     - Review runs with 16 samples of the buffer bench; listed in ``signoff/pending``.
   * - 45
     - With mismatch the bandwidth at 10 pF falls to 1.331 MHz at fs_high_hot (2 of 64
       runs below 1.35 MHz); 1.482 MHz without mismatch.
     - minor
     - Not mended; it follows the low common-gate current of case 44.
     - Review runs of the ac bench with 16 samples; listed in ``signoff/pending``.
   * - 46
     - At fs, 1.62 V, 85 C the supply detector trips at 1.4475 V, where MPQ is 48 mV and
       the buffer's tail 21 mV short of saturation, so on a slow ramp with en tied high
       the search can run with MPQ in triode. The README said that the search never
       runs below the tightest path.
     - minor
     - The README states where it holds and where it does not. The detector is to be
       redesigned with case 36.
     - Headroom bench at fs_low_hot (with the TIA pair probe removed); case 36.
   * - 47
     - ``skew_cg_quiescent`` reads met at 4.21 uA while the design's aim at fs, 1.62 V,
       85 C is 5 uA (4.36 uA there).
     - minor
     - The row keeps the 4 to 8 uA of ``cg_quiescent``; the aim is stated as unmet here
       and in the failure notes.
     - ``skew_cg_quiescent``.
   * - 48
     - With 5 pF on each output, as an ADC's sampling input can present, the differential
       and CMFB loops kept 47.5 and 45.3 degrees at ff_hot (crossovers 9.6 and 7.3 MHz,
       icm 10 and 30 uA), and 55 degrees held only to about 2.9 pF. The outputs were
       stated for 2 pF, and no row ran another load.
     - serious
     - The second stage carries 50 uA a side (from 35), the Miller capacitors are 1.8 pF
       (from 1.4) and Cf is 0.42 pF (from 0.45) to keep the bandwidth. The outputs are
       stated for 0 to 6 pF; the margins fall below 55 degrees between 6.5 and 7 pF.
     - Project rows ``pm_differential_load`` and ``pm_cmfb_load`` (6 pF, icm 10 and 30 uA)
       and ``skew_pm_differential_load`` and ``skew_pm_cmfb_load``; ``signoff sim`` runs of
       loop_dm and loop_cmfb at 0 pF.
   * - 49
     - The model's bandwidth missed the 5 % of ``model_bandwidth`` at conditions that the
       model bench did not use: +5.76 % at tt with 10 pF of wiring and icm 30 uA, and
       7.71 % at ss_cold with 10 pF and icm 10 uA (model bench widened to those conditions,
       model unchanged, commit 551f064). The model's input was a fixed resistance, so its
       pole did not move with the wiring or with the common-gate current.
     - serious
     - Pin capacitance, a common-gate conductance that falls with icm and a first pole
       that follows the common-gate current, fitted from buffer block runs at icm 10 and
       30 uA with the bias cell's own ib_buf current. Worst error 0.54 to 1.01 % at the five
       corners (README, Model).
     - ``model_bandwidth``, now the worst over 0, 2 and 10 pF and icm 10, 30 uA and the
       corner's own, in one model bench run a corner.
   * - 50
     - ``make`` took 4 min 26 s in a fresh clone of commit 3532b51 while the README said
       about a minute, printed nothing during its whole-circuit run, and printed its rows
       twice under names (``function_typical``, ``calibration_temperature``) that do not
       say what they hold.
     - minor
     - The whole bench's step cap and solver (``doc/step_cap.md``), a progress line for
       each step, and each row printed once with its limit and a plain description. 51 s
       in a fresh clone of commit ba17b57, and 62 s with 19 lines of output on commit
       58bfbaf, after the TIA's second stage was made stiffer.
     - Fresh-clone runs of ``make`` on both commits, recorded here.
   * - 51
     - signoff labelled the ``dac_span`` and ``dac_step`` rows "met" and every other row
       "on the schematic", and the pending row ``netlist_label`` blamed the tool for it.
       The label was true: those runs held the kit's standard cells ``buf_2`` and
       ``nor2_1`` and the bias cell as netlists.
     - minor
     - The standard cells are simulated from the kit's layout, extracted with
       capacitance only. Only the bias cell's schematic remains in the benches that hold
       it, and ``netlist_label`` now names only the model bench's rows, whose model
       figures signoff has no label for.
     - Every row of ``signoff/ciia.toml`` (the run's note names ``ciia_bias`` alone);
       ``signoff/pending``.
   * - 52
     - CI took 69 minutes on 8 cores for a 30-minute aim. The whole-circuit transients ran
       at ngspice's default step cap of TSTEP (2 ns) for 28 us, with the default sparse
       solver, and the six configurations ran one after another.
     - serious
     - TMAX set in every transient bench from what its figures need, KLU in the decks
       that hold the whole amplifier, the whole bench shortened to 23 us and the startup
       bench to 32 us, and the configurations run side by side. No row, corner, sample
       or fault was removed.
     - ``doc/step_cap.md`` (figures before and after at tt and ss_cold); the clean-clone
       CI run of commit 8c41ec4, 25.7 minutes and about 183 CPU-minutes (README, Results).
   * - 53
     - In a copy of the whole bench whose clock misses two cycles during the search, done
       rose at 17.25 us (a calibration time of 16.25 us, legal) and the bench quit with an
       error, so the calibration rows lost their figure too. Mismatch sample 1 at
       ss_cold_res_low and 1.62 V already finishes at 16.254 us.
     - minor
     - The bench prints the calibration time and the power-down current first. A done
       later than 16.3 us leaves the held figures unprinted, so only the offset,
       transimpedance and power rows fail there, as not measured.
     - A scratch copy of the whole bench with the limit at 10 us: the calibration row met
       at 14.25 us, the offset row not measured (``doc/step_cap.md``).
   * - 54
     - The startup bench stopped at 32 us, so it could measure a calibration after the
       supply ramp of at most 15 us against the row's 20 us. At fs_low_cold done came at
       31.254 us, 0.75 us before the stop.
     - minor
     - The bench runs to 37.5 us.
     - ``ramp_calibration``.
   * - 55
     - ``make`` printed 118 lines in a fresh clone: its 12 step lines among the echoed
       xschem, iverilog and Magic commands and 84 lines of the Magic logs.
     - minor
     - The tool commands are no longer echoed, and the Magic logs stay in
       ``build/layout``.
     - A fresh-clone run of ``make``.
   * - 56
     - The datasheet named no ibias maximum, source resistance or current for Rt; more
       of either fails calibration or separation margin, and a bridge reads below Rt.
     - minor
     - Stated in the documents.
     - Pin resistance: model bench, five corners; the rest not rerun.
