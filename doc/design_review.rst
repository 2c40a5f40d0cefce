Design review findings
======================

The plan of the amplifier was reviewed before design work by reviewers who had no
part in it, working from the requirements and the plan alone. A second reading of
the plan and the specification added cases 10 to 12. A review of the first built circuit,
by a reviewer who had no part in it, added cases 13 to 15. Each row gives the failing case,
its severity, the fix, and the bench or run of this project that covers it. Where
the covering part is not built yet, the row says so and the item stands in the
pending list (``signoff/pending``).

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
     - Not built yet: the layout of the core is listed as pending, and so is the
       judgement of these rows on the extracted core.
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
     - Power-good also waits for a supply detector (stacked long nfet_01v8 devices and a
       current comparator, with hysteresis) that trips between 1.41 and 1.57 V at every
       corner and crossing that was run.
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
