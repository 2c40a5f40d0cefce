Design failures
===============

Each note gives a failure met while the amplifier was built, its cause and its fix.
Where a limit of the specification was missed, the attempts at it are listed in
order, so that three recorded attempts can be shown for any row that stays unmet.

Double clock edges in the calibration logic
-------------------------------------------

After a power cycle with en high, the whole circuit skipped trim bit 3 and held
code 010111, which left Vod at -109 mV (about 0.5 uA at the input). A trace of
the logic showed two rising clock edges at one instant. The analog-to-logic
bridges had a 20 mV band between their low and high thresholds, and a clock edge
that landed in that band passed through the unknown state. Verilog counts both
0 to x and x to 1 as rising edges. The bridges now have a single threshold at
half the supply, and the startup bench's power-cycle case calibrates correctly.

Latch-up of the transimpedance amplifier at its operating point
---------------------------------------------------------------

The first cut of the TIA found a DC operating point with both outputs, both
summing nodes and the input pair off. The common-mode path through Rf is a
positive feedback loop that holds that state. A 2.5 uA bleed sink on each
first-stage output removes it, and the block recovers from the forced state in
1 to 1.7 us at every corner.

Comparator offset that followed its last decision
-------------------------------------------------

With the SR latch hung directly on the StrongARM outputs, the latch's input load
depended on the held state and gave about 1 mV of state-dependent offset at
ff_hot. Two inverters on each side now buffer the latch.

A model bin with negative mobility
----------------------------------

pfet_01v8 at L of 0.5 to 1 um and W of 3 to 5 um has a negative mobility at ss
and -20 C. Plain ngspice stops on it, while the sign-off runs in compatibility
mode went on and gave a DNL of 0.117 LSB at ss_cold. Every device of the trim DAC
now avoids that bin.

Level shifter loop below its phase margin
-----------------------------------------

The break at kk, where the separation loop is judged, leaves the level shifter's own
loop (MLA, node D, shunt MLB) closed. Broken at D, that loop had 32 to 51 degrees of
margin, lowest at ss_cold with icm 30 uA, and a 2 uA common-mode step overshot kk by
17 %. The parasitics on D made a pole with the 93 kOhm damping resistor right at the
33 MHz crossover. The level shifter now runs at 12 uA (from 8), RZ is 21 kOhm and CZ
3 pF, which gives 64 to 86 degrees at D and keeps 66 degrees or more at kk. A Miller
capacitor from D to kk was tried first and made the margin worse.

Calibration at a supply where the amplifier does not work
---------------------------------------------------------

A slow supply ramp with en high must not let the search run before the amplifier
works. Each attempt was checked with ``make ramp-slow`` (a 1 ms ramp to 1.62 V,
then the offset) and the bias cell's ramp bench.

1. Power-good from the reference current alone rises near 0.9 V, which the plan's
   second reading showed on paper.
2. A supply detector made of a stack of thresholds tripped at 1.05 V at ff_hot,
   1.31 V at tt and 1.55 V at ss_cold. At ff_hot the search ended at 1.05 V, where the
   common-gate stages carry 0.04 uA, and mismatch sample 1 held 292 nA of offset
   after the ramp (sample 2, 124 nA).
3. A detector of stacked long nfet_01v8 devices at a near zero-temperature-coefficient
   current, with a res_high_po margin and a current comparator, now trips between
   1.41 and 1.57 V at every corner and crossing that was run, with 26 to 57 mV of
   hysteresis. The project row ``pg_supply_level`` holds it between 1.4 and 1.6 V.

   After the change, ``make ramp-slow`` at ff_hot on the same two mismatch samples
   ended the search at 1.47 and 1.45 V, and held 37 and 39 nA of offset (292 and
   124 nA before). The ramp was not run again at tt or ss_cold.

Transimpedance above 240 kOhm with the resistors high and hot
--------------------------------------------------------------

With Rf at 103 kOhm, the rt bench read 244.6 kOhm at ff_hot_res_high (icm 10 uA) and
167.2 kOhm at ss_cold_res_low (icm 30 uA). The current gain of the buffer and the TIA
loop was found flat to 0.1 % over the corners (Rt over 2·Rf was 0.994 at tt, 0.994 at
ff_hot_res_high and 0.994 at ss_cold_res_low), so the whole spread came from Rf itself,
which moves by +19.6 % and -17.9 % from tt at those two corners. That leaves room only
if Rt is centred on the geometric mean of its extremes. Rf is now 210.5 um long (99.6 kOhm
at tt). The rt bench at every corner and icm of 10 and 30 uA then read 162.0 to
236.9 kOhm, with 1.3 % of margin at each end (``signoff sim`` of the rt bench on the
schematic, before the buffer was drawn).

Separation loop unstable without sensor wiring
----------------------------------------------

The separation loop was stable only through the testbench's 2 pF of sensor wiring on
each input. With 0 pF, loop_sep had 16.6 degrees and the level shifter's own loop
17.2 degrees of phase margin (ss_cold, icm 30 uA), and the input common mode rang at
40 MHz. The loop then crossed at 35 to 44 MHz, where kk lagged K by about 70 degrees,
because the follower had its own compensation and 3.4 pF of sink gates to drive. A
faster follower would have needed about 2.6 mS into 3.4 pF, far over the power budget,
and a fixed pin capacitance of about 1.3 pF more per pin would have cost about 10 % of
bandwidth at 10 pF. Both were worked out and not simulated.

A lag network now sits between the follower output (kfvf) and the sink gates (kk): a
resistor in parallel with a MIM capacitor, which against the sink gates divides the
common-mode loop gain by three above about 1.5 MHz. It acts on the common mode alone.
The values were tried with ideal elements at ss_cold:

1. 240 kOhm with 1.7 pF gave 91.9 degrees at 10 pF and 66.1 degrees for the shifter at
   0 pF, but the doublet near 0.13 MHz settles too slowly.
2. 120 kOhm with 1 pF gave 69.5 and 76.9 degrees.
3. 60 kOhm with 3 pF dropped the shifter to 53.3 degrees at 0 pF, because the
   feed-forward loads the follower.
4. 30 kOhm with 1.7 pF gave 68.1 and 68.2 degrees.
5. 60 kOhm with 1.7 pF gave 72.6 and 67.0 degrees and was kept. With the kit's
   res_high_po and MIM devices the worst over the five corners, both icm and 0, 2 and
   10 pF were 69.1 degrees for loop_sep and 64.1 degrees for loop_fvf.

Cf went from 0.7 to 0.45 pF to keep the bandwidth at 10 pF. At ff_hot_res_high it was
1.23 MHz before and 1.56 MHz after, with loop_dm at 68.5 degrees or more. These figures
come from ``signoff sim`` of the loop and ac benches on the schematics, before the
buffer was drawn.
4. The headroom bench (``benches/headroom.sp``) sweeps the supply up in the search
   state and prints, for one device of each path, Vds less Vdsat at the supply where
   power-good rises. With detector 3, the buffer's tail MPT was 24 mV short at ss_cold
   and 81 mV short at ss_cold_res_low, where the fixed margin resistor of the detector
   follows the resistor corner down (trip 1.46 and 1.39 V, while the buffer needs 1.49 V).
   The detector was rebuilt from a low-density nfet stack (four W 3 L 8) and an lvt
   diode (W 32 L 4) in weak inversion, with 28 um of res_high_po left. Its trip no
   longer follows the resistor corner and falls with temperature. A trip that rises with
   temperature, as the headroom does, was not found with MOS devices alone. The level is
   bounded above by the ``pg_supply_level`` row at ss_cold (1.591 V against 1.6 V on the
   ramp bench), so no margin can be added at the hot corners.

   Margin of the tightest path at the detector's trip (DC sweep up, search state), with
   the sensing pair at W 40:

   ============================  ======  ==========  ===============================
   Corner and temperature        Trip V  Margin mV   Tightest path
   ============================  ======  ==========  ===============================
   ss_cold, -20 C                1.5725  38          CMFB tail of the TIA (MCTAIL)
   ss_cold_res_low, -20 C        1.5625  33          CMFB tail
   ss_cold, 85 C                 1.5125  17          CMFB tail
   tt, -20 C                     1.5425  45          CMFB tail
   tt, 27 C                      1.5125  35          CMFB tail
   tt, 85 C                      1.4725  8           buffer Iq source (MPQ)
   ff_hot, -20 C                 1.5175  54          CMFB tail
   ff_hot_res_high, 27 C         1.4925  47          CMFB tail
   ff_hot, 85 C                  1.4125  -12         buffer Iq source (MPQ)
   ============================  ======  ==========  ===============================

   The detector tripped 12 mV of Vds early for MPQ at ff_hot, at the corner's 10 uA of
   common-mode current, and a later review found it 74.6 mV short at 30 uA (MPQ saturates
   at 1.522 V there, against a trip of 1.4125 V). The supply at which MPQ saturates is set
   by the common-gate node G, which sits a Vgs of MN (with its body effect) above the input
   pins, so the fix lowers the pins. The pins sit a Vsg of the sensing pair below K, and K
   is fixed by the sinks and the level shifter, so a narrower pair (and its replica MR1,
   which must keep the same current density) moves the pins down without touching the
   tail's headroom. MPQ's margin at the trip at ff_hot and 85 C, and the common-gate
   current (``cg_quiescent`` row, 4 to 8 uA) over the locked corners, were:

   ======================  ===============  ===============  ======================
   Pair and replica        MPQ, icm 10 uA   MPQ, icm 30 uA   Common-gate current
   ======================  ===============  ===============  ======================
   W 40                    -12.3 mV         -74.6 mV         5.71 to 6.59 uA
   W 20                    +27.3 mV         -40.9 mV         5.97 to 7.07 uA
   W 10                    +80.0 mV         +4.1 mV          6.36 to 8.04 uA
   W 5                     +163 mV          +72.9 mV         7.1 to 9.93 uA
   W 10, MPQ at W 46.2     +97.6 mV         +13.0 mV         5.07 to 6.52 uA
   ======================  ===============  ===============  ======================

   Below W 20 the replica no longer tracks the pair, and the common-gate current rises
   over the row at ss_cold. It follows the ratio of MPQ to MNS about five times over
   (MPQ 6 % narrower took it down by 30 %), so MPQ at W 46.2 instead of 48 centres it
   again. That design is kept. Every path is saturated at every trip, at each corner, at
   -20, 27 and 85 C and at icm 10 and 30 uA (30 runs of ``signoff sim ... headroom
   --schematic``, DC sweep up in the search state):

   ============================  ======  ==========  ===============================
   Corner, temperature, icm      Trip V  Margin mV   Tightest path (MPQ's margin)
   ============================  ======  ==========  ===============================
   ss_cold, -20 C, 30 uA         1.5725  38.1        CMFB tail (259.0)
   ss_cold, 85 C, 30 uA          1.5125  17.0        CMFB tail (138.0)
   ss_cold_res_low, 85 C, 30 uA  1.5025  12.7        CMFB tail (125.3)
   tt, 85 C, 30 uA               1.4725  20.5        CMFB tail (83.3)
   ff_hot, 85 C, 10 uA           1.4125  16.0        CMFB tail (97.6)
   ff_hot, 85 C, 30 uA           1.4125  13.0        MPQ
   ff_hot_res_high, 85 C, 30 uA  1.4225  20.2        CMFB tail (23.2)
   ============================  ======  ==========  ===============================

   The other 23 trips have more margin, and the DAC paths keep 56 mV or more at every
   trip. The margins come from the headroom bench, which reads devices by their schematic
   names and so runs on the schematic. The common-gate currents come from the buffer bench
   on the extracted core at icm 10 and 30 uA (four or five locked corners).

Power-good that never rose at ff and -20 C
------------------------------------------

The reference-good flag compared a 1 uA copy of ibias (MNREFOK) with a weak pull-up
(pfet_01v8, W 0.5 L 20, gate on vss). The pull-up carries what its Vsg of vdd allows,
1.06 uA at ff, 1.98 V and -20 C, so power-good never rose there and the logic stayed in
reset. At ff and 27 C, power-good fell once ibias dropped to 4.85 uA.

The pull-up is now half a copy of the same reference (MPREFOK, 0.5 uA from the pmos
diode), so both sides follow ibias, with a leak of eight pfet_01v8 W 0.5 L 20 in series
(40 to 130 nA) that holds the flag low without ibias. Power-good now falls at 0.55 to
1.63 uA of ibias over every corner at -20, 27 and 85 C. The project row ``pg_reference``
holds this between 0.25 and 3.5 uA, and ``calibration_temperature`` holds the whole
circuit's calibration time at the three temperatures. Both failed on the old cell at
ff_hot and -20 C, where neither run gave a value.

Trim DAC reference out of headroom during the search
----------------------------------------------------

The DAC units were pfet_01v8 W 0.5 L 16 at 62.5 nA, with a Vsg of 1.2 V at -20 C. When
the search ran on a slow ramp at 1.37 to 1.42 V (tt and ff at -20 C, found by calculation), the reference sink MNDAC in the bias
cell had only 0.2 V and ran in triode, so the units carried 0.7 to 0.8 of their current
and the held code over-corrected once the supply settled. The units are now
pfet_01v8_lvt of the same size (Vsg 0.9 V at ss and -20 C). Their mismatch rises from
1.4 to 2.1 % a unit.

The cascode bias diode of the DAC (MPB1 and MPB2, W 0.42 L 16 in series) then ran in
strong inversion with a Vsg of 1.41 V at ss_cold, which left the cascodes in triode below
1.5 V. Both are W 1.2 now. At the detector's trip the reference sink keeps 0.51 V or more,
the units 0.18 V and the cascodes 0.056 V or more.

Residual of the search on one side
----------------------------------

The search keeps a trial bit whenever the output stays negative, so the held output lay
between one step below zero and zero. At ss_cold over 16 samples, every held output was
negative (-0.45 to -14.8 mV), and the worst offset was 67.5 nA. The DAC now adds one more
62.5 nA unit into sum_n while hold is low, half a step at the input, and dumps it to
vss once the code is held. Over 16 samples at ss_cold the held outputs lie between -8.0
and +7.3 mV, and the worst offset is 37.4 nA (sample 12). At the five corners without
mismatch the offset is 31 to 33 nA, because the codes 31 and 32 sit half a step either
side of zero.

Slow ramp record
----------------

Each run is ``make ramp-slow`` (``benches/ramp_slow.sp``, a 1 ms ramp to 1.62 V with en
high, then the offset at 1.62 V). The last column is the same sample after an en step at
1.62 V in the whole-circuit bench. Samples 9 and 6 were picked from the rt bench at
ss_cold and 1.62 V, where they end at codes 22 and 24, so each carries about 0.5 uA of
untrimmed offset. The sample runs were made as plain ngspice runs of the generated deck
with the seed of that sample, because ``signoff sim`` runs samples from 1 upwards. The
run at ss_cold_res_low was not made.

==================  ===========  =========================  ===========  =============  ==============
Design              Corner       Sample                     Supply at    Offset after   Offset after
                                                            done (V)     the ramp (nA)  an en step (nA)
==================  ===========  =========================  ===========  =============  ==============
detector 3          ss_cold      none                       1.488        31.4           31.4
detector 4          ss_cold      none                       1.595        31.4           31.4
detector 4          ss_cold      9 (code 22)                1.601        15.4           15.4
detector 4          ss_cold      6 (code 24)                1.594        7.8            7.8
detector 4          tt           none                       1.536        32.0           32.0
detector 4          ff_hot       none                       1.436        32.5           32.5
detector 4          ff_hot_res_  none                       1.447        32.5           32.5
                    high
==================  ===========  =========================  ===========  =============  ==============

Drawn core: tap distance, a short and margin lost to wiring
-----------------------------------------------------------

The first drawing of the buffer failed Magic's latch-up rules (LU.2 and LU.3, diffusion
within 15 um of a tap) in groups with tall track channels. Rungs of the guard rings
between rows alone left the middle of the PMOS cascode row 15.07 um from a tap. A
tap strip on local interconnect under each row, which the metal1 stubs cross, made DRC
clean.

Once the lag network was added, LVS merged D and kfvf, because a metal2 wire from RZ
crossed the kfvf trunk at the height of the level shifter's via. The compensation is now
wired on metal4, and LVS matches.

With the first floor plan (groups in schematic order, capacitors at the bottom), the
level shifter's margin at ss_cold and icm 30 uA fell from 64.3 degrees on the schematic
to 59.9 degrees extracted, and D carried 88 fF. The groups were reordered by the nets
they share and the compensation placed beside the sinks, which took D to 45 fF and the
margin to 60.2 degrees. With the lag network the margin is 87.6 degrees extracted
against 90.2 on the schematic (``signoff sim`` of loop_fvf at ss_cold).

Skewed process at the lowest supply (open, three attempts)
----------------------------------------------------------

A review run at fs and 1.62 V found two failures that the locked corners do not reach.
At 85 C and icm 30 uA the pins rose to 0.96 V, and the buffer's Iq source MPQ, which
needed 1.74 V there, left saturation. The common-gate stages then carried 1.8 to 2.5 uA
instead of 6 uA, the bandwidth with 10 pF of wiring fell to 0.85 MHz, and one of 16
mismatch samples had 39.4 dB of CMRR. At -20 C the supply detector trips at 1.599 V
without mismatch and above 1.62 V in three of 16 samples, so five whole-circuit samples
at 1.62 V never finish calibration. The two pull against each other, because the
detector must trip above the buffer's dropout and below the lowest supply. The runs go
through a configuration that adds an fs corner at 1.62 V with the resistors high
(``fs_low``, written under build/ and including ``signoff/ciia.toml``), on the extracted
core unless marked.

1. Sensing pair and replica at W 10. At fs, 85 C, icm 30 uA the pins fell to 0.85 V,
   the common-gate current rose to 3.97 uA and the bandwidth at 10 pF to 1.31 MHz. At
   ff_hot and 85 C MPQ's margin at the trip went from -12 to +80 mV (schematic). But
   the replica MR1 no longer tracks the pair over the corners, and at ss_cold, icm
   10 uA, the common-gate current is 8.04 uA, over the 8 uA of the ``cg_quiescent`` row
   (6.36 to 8.04 uA at the locked corners). Not kept.
2. Sensing pair and replica at W 5. At fs and 85 C the common-gate current is 5.96 uA and
   the bandwidth at 10 pF 1.59 MHz, which mends that half. At the locked corners the
   common-gate current spreads to 7.1 to 9.93 uA (ss_cold, icm 10 uA), further over the
   row. Not kept.
3. With the pair at W 20, which mended the detector margin at ff_hot at the time, the
   mirror pair of the detector that sets its trip (MPMON, MPCMP) was drawn at four
   times the area (L 8) to narrow the trip's spread at fs and -20 C. The
   ``bias_ramp`` bench there (schematic, 16 samples) gave 1.588 V without mismatch and
   1.570 to 1.613 V with it (sigma 10 mV), against 1.627 V and 1.613 to 1.655 V (sigma
   12 mV) before. The trip fell at every corner, though, and at ff_hot and 85 C it came
   to 1.3825 V, where MPQ is 4.6 mV short of saturation and the CMFB tail has 4.5 mV
   (headroom bench, schematic). Not kept.

The design that is kept has the pair at W 10 and MPQ at W 46.2 (note on calibration at
a supply where the amplifier does not work). At fs, 85 C and icm 30 uA the pins sit at
0.85 V, the common-gate current is 3.37 uA (1.77 uA at W 40, 2.70 uA at W 20) and the
bandwidth at 10 pF is 1.21 MHz (0.85 and 1.06 MHz). At fs and -20 C the detector is
unchanged. These are the best figures. The attempts show why the row is out of reach
with this detector. Its trip spans about 1.41 V (ff, 85 C, DC sweep) to
1.63 V (fs, -20 C, slow ramp) over process and temperature, 215 mV. With three sigma
of mismatch it must stay below 1.62 V at fs and cold, while the amplifier needs up to
1.40 V at ff and hot, a window of about 180 mV. A trip that fits needs a reference with
less process and temperature spread than MOS thresholds give (a bandgap), which the
architecture does not have.

Skewed process at the lowest supply, second round
------------------------------------------------

The skewed corners now have a configuration of their own (``signoff/ciia_skew.toml``),
with fs and sf at 1.62 and 1.98 V and at -20 and 85 C. On the design above, its
buffer bench gave a common-gate current of 3.37 uA at fs, 1.62 V, 85 C and icm 30 uA,
and its ``bias_ramp`` bench a power-good trip of 1.622 V at fs and -20 C. The figures
below are from ``signoff sim`` of the named bench on the schematics.

1. A PMOS drop at M1's current density in the K to kk shifter, so that the pins follow
   the NMOS alone, was worked through first. With the native follower that it needs
   (an lvt follower puts the pins at Vgs(M3) + Vgs(MLA), near 1.1 V), the pins sit at
   Vgs(M3) plus a small shift, and the pair's Vsg moves from the pins to K. K then
   reads Vgs(M3) + Vsg(M1), 0.63 + 0.91 V at sf, 1.62 V, -20 C (Vsg of a 10/2 lvt
   PMOS at 8 uA), which leaves the tail source MPT 70 mV. The PMOS spread of about
   0.4 V from fs to sf moves from one path to another and does not go away. Not built.
2. Native common-gate stages (nfet_03v3_nvt, 20/0.9) to lower G by about 0.4 V. The
   replica MNR is a diode, and at a Vgs near zero its Vds is below the 0.1 V that weak
   inversion needs, so it carries less than MN1: the common-gate current read 6.7 to
   25.9 uA over the thirteen corners (buffer bench). Not kept.
3. Sensing pair and replica at 10/4 instead of 10/2, which raises their Vsg and lowers
   the pins by 0.11 to 0.12 V at every corner (0.727 V at fs, 1.62 V, 85 C, icm 30 uA),
   and the Iq source MPQ re-centred from 46.2 to 45.24 um. A 2.5/8 pair lowered the pins
   by 0.45 V and a 5/4 pair by 0.22 V, with common-gate currents of 12 to 37 uA and 6.5
   to 11.5 uA, outside the 4 to 8 uA row. The current still follows the small Vsg
   difference between M1 and MR1 steeply (about sevenfold in MPQ's share of MNS), so
   MPQ was set to 45.24 um for 4.14 to 7.96 uA over the thirteen corners and both icm
   (4.14 uA at fs, 1.98 V, -20 C, icm 30 uA). Kept. At fs, 85 C and icm 32 uA MPQ now
   enters saturation near 1.50 V instead of 1.55 V (headroom bench).

The supply detector is unchanged, and it still trips at 1.62 V at fs and -20 C on a
slow ramp, so the whole circuit does not calibrate there at 1.62 V. Its trip falls by
about 160 mV from -20 to 85 C at fs, while the paths it guards need about 1.53 to
1.56 V cold and 1.41 to 1.50 V hot (headroom bench at icm 32 uA: the TIA's CMFB tail,
the buffer's tail and MPQ). With 13 mV of margin and three sigma of the trip's
mismatch (about 10 mV) on each side, the window at the cold corners is 1.575 to
1.59 V, narrower than the detector's spread over fs and ss. A detector with the
amplifier's own temperature slope, or a bandgap reference, is needed. The rows
``skew_calibration`` and ``skew_offset`` stand in the pending list until then.

CMFB margin lost to the drawn TIA
---------------------------------

Once the TIA was drawn and its extracted netlist simulated, the CMFB loop's phase margin
fell from 60.7 to 52.9 degrees at ff_hot and ss_cold_res_low, where the capacitors are
low (loop_cmfb, icm 10 uA). The sense node picks up wiring to ground and about 10 fF of
coupling to each output, which moves the pole of the sense network towards the lead
zero that CSP and CSN give. The sense capacitors went from 5 to 7 um (57.1 degrees) and
then to 9.5 um, about 180 fF, which holds 60.2 and 60.5 degrees there and 73.9 degrees at
ss_cold (``signoff sim`` of loop_cmfb on the extracted TIA). Widening the CMFB pair ME1,
ME2 from 4 to 12 um, tried for the supply detector's headroom, took 6.6 degrees off again
on the schematics and was not kept.

Loop margins with more than 2 pF on the outputs
-----------------------------------------------

With 5 pF on each output instead of the testbenches' 2 pF, the drawn TIA kept only 47.5
degrees in the differential loop and 45.3 degrees in the CMFB loop at ff_hot (crossovers
9.6 and 7.3 MHz, icm 10 and 30 uA alike). At 4 pF it kept 52.0 and 49.4 degrees and at
3 pF 57.7 and 54.3 degrees, so 55 degrees held only to about 2.9 pF. The second stage's
0.41 mS then set its output pole close to both crossovers. The attempts below ran at
ff_hot and 5 pF on the schematics of every cell, which read about 2 degrees high for the
differential loop and 5.5 degrees high for the CMFB loop against the extracted cells.

1. RZP and RZN from 9.5 to 14 um gave 58.4 and 57.0 degrees, too little to survive
   extraction.
2. RZ at 19 um gave 67.4 and 63.6 degrees. With no load, the differential loop gain then
   flattened above the nulling zero and stayed above unity up to 42 MHz at ff_hot and
   72 MHz at ss_cold_res_low, and with RZ at 24 um up to 184 and 217 MHz (81 and 71 degrees).
   A crossing that far out depends on parasitics that the extraction does not hold well,
   so RZ alone was not kept.
3. M2P, M2N, MSINKP and MSINKN from 7 to 10 units (35 to 50 uA a side) gave 60.5 and
   60.1 degrees.
4. Nine units with RZ at 16 um and Cf at 14.5 um gave 70.1 and 66.7 degrees, but with no
   load at ss_cold the loop gain stayed near +2.5 dB from 20 to 100 MHz and crossed at
   224 MHz (66 degrees).
5. Nine units with CCP and CCN at 30 um gave 62.8 and 63.6 degrees, which would have left
   about 58 degrees in the CMFB loop once extracted.

Ten units with CCP and CCN at 30 um (1.8 pF) and RZ unchanged gave 66.2 and 66.2 degrees,
and with no load both loops cross below 20 MHz. A better damped loop peaks less, so every
attempt lowered the bandwidth at 10 pF of wiring a little (1.458 to 1.451 MHz at
ff_hot_res_high with ten units alone). Cf therefore went from 15 to 14.5 um (0.45 to
0.42 pF), which gave 1.485 MHz. This design was kept and drawn. On the extracted cells
(commit 32ad48b, ``signoff sim`` of loop_dm and loop_cmfb at the five corners, icm 10 and
30 uA) the lowest margins are 61.8 and 60.1 degrees at 5 pF, 57.9 and 56.9 degrees at
6 pF, 56.2 and 55.5 degrees at 6.5 pF and 54.5 and 54.1 degrees at 7 pF, all at ff_hot,
so the outputs are stated for up to 6 pF. The eight skewed corners keep 61.8 degrees or
more at 6 pF. The worst bandwidth rose from 2.33 to 2.41 MHz and at 10 pF of wiring from
1.44 to 1.48 MHz, the noise stayed at 4.95 pA/√Hz (ss_cold_res_low), and the power at tt
rose from 376.8 to 433.6 uW (whole bench). The TIA grew from 14,025 to 16,213 um².

CMRR in other mismatch draws
----------------------------

The project's fixed draw of 16 samples gave at least 43.0 dB of CMRR, but seed 777 gave
41.4 dB at ss_cold and icm 10 uA, below the 46 dB that the design aims at. The sinks
split the common-mode current by (gm/ID)·σVth, so a wider sink at the same current and
length gains nothing. They went from 9.4/8 to 14.1/12, 2.25 times the area at the same
W/L. The worst of 16 samples at ss_cold, 1.62 V, icm 10 uA (``signoff sim`` of cmrr on
the schematics, with ``--seed``):

==========  =============  =============
Seed        Sinks 9.4/8    Sinks 14.1/12
==========  =============  =============
project     43.05 dB       45.25 dB
777         46.15 dB       46.79 dB
4242        not run        45.47 dB
==========  =============  =============

The separation loop keeps at least 64.6 degrees at 0 and 10 pF (ss_cold, ff_hot and tt,
icm 10 and 30 uA) and the noise estimate at ss_cold_res_low is 4.95 pA/rtHz. The gain
did not reach the 3.5 dB that the sinks alone would give, and what remains has not been
traced. The separation loop's gain is only 16 to 18 dB at 10 Hz (loop_sep), so mismatch
after the sinks may add to it. The 46 dB aim is not reached in every draw, and the
stretch row ``cmrr_aim`` prints it.

Transimpedance with mismatch at the resistor corners (open)
-----------------------------------------------------------

With 16 fixed-seed samples the transimpedance reads 157.55 to 165.51 kOhm at
ss_cold_res_low (6 of 32 runs below 160, icm 10 and 30 uA) and up to 239.54 kOhm at
ff_hot_res_high (``signoff sim`` of rt on the schematics, project row
``transimpedance_mismatch``; seed 777 gives 158.81 kOhm and 3 runs below). A threshold
step of 1 mV on each device of the buffer, one at a time, moves the transimpedance by
0.367 % for each PMOS mirror diode (MP1A, MP2A), 0.183 % for each PMOS output
(MP1B, MP1C, MP2B, MP2C) and 0.228 % for each NMOS folding device, and by less than
0.005 % for the common-gate stages, cascodes and sinks (ss_cold_res_low, icm 10 uA).
With the kit's threshold mismatch of 10.89 mV·um for pfet_01v8_lvt and 5.456 mV·um
for nfet_01v8_lvt, the 24/2 PMOS mirror gives 1.0 % (sigma), the 12/4 NMOS mirror
0.36 % and Rf 0.12 %, 1.07 % in all, as the samples show. The resistor corners and Rf's
temperature coefficient take a ratio of 1.463 between the extremes without mismatch
(161.85 and 236.75 kOhm), against 1.5 allowed, which leaves about ±1.25 % for 16
samples, so the sigma must come below about 0.55 %. Four
times the area of the PMOS mirror would do it, but it puts about 3 pF on d1 and d2,
where the mirror's pole falls from about 19 to 5 MHz, below what the bandwidth row at
10 pF allows. The attempts so far:

1. The analysis above.
2. PMOS mirrors at 48/4 (four times the area at the same W/L) and NMOS folding mirrors
   at 12/8. At ss_cold_res_low the worst of 16 samples rose to 159.90 kOhm (1 of 32
   runs below 160), but the bandwidth with 10 pF of wiring at ff_hot_res_high fell to
   1.29 to 1.33 MHz, below the 1.35 MHz of the ``bandwidth_source`` row (``signoff
   sim`` of rt and ac on the schematics). Not kept.

The row stands in the pending list.

Offset figure that mixed in the pin current
-------------------------------------------

The whole-circuit bench printed the offset as the held output over Rt minus the pin
current at balance. That current flows because the pins' voltage offset drives the
bridge arms, and the trim has already nulled the output with it flowing, so subtracting
it was wrong: with vod_zero at -15.5 mV and id_zero at +46 nA the figure read 117 nA,
while the output was 70 nA off. The bench now prints ``offset_na`` as the held output at
balance over Rt, and the pin current apart as ``id_zero_na``.

Start-up settling read across the half step
-------------------------------------------

The startup bench judged the ramp case settled against the outputs at 0.4 us after hold
fell. Once the half step entered at that same edge, the bench read the intended step as
unsettled, and the ramp case missed its 6 us at every corner (6.29 to 7.29 us). The
reference point is now 0.05 us before hold falls, which is earlier, so the settling
window is shorter than before and the row is not eased. The row then read 2.65 to
3.23 us over the five corners in the clean-clone run.

Output swing read past the TIA's turn-back
------------------------------------------

The model bench reads each output's swing from a DC sweep of the TIA alone, driven
past its limits. With the planted Rf fault (half length), a sweep to 16 uA ended before
the outputs reached their rails, and a sweep to 40 uA drove them to the rail and then
back again: beyond about 30 uA the outputs turn round (outp fell from 1.77 V to 0.38 V
at tt). Once the outputs sit at their rails, the bench's ideal current source carries
the summing nodes with it through Rf, and sum_n reaches 0 V near 32 uA, where the input
pair cuts off (sum_n is at -1.6 V at 40 uA). The buffer's mirrors in the whole circuit
cannot pull a summing node below ground, so the turn-back comes from the block bench's
drive. The fit first took the value at the end of the sweep and raised, so the bench
gave no figure and the fault could not be caught. The sweep now ends at 30 uA, and
the fit takes each output's extreme, which must be a turning point inside the sweep or
a plateau at its end. A plateau test at every extreme was tried first and raised on the
faulted circuit at ff_hot, where outn bottoms out at 0.093 V at 21 uA and rises again
at once. With the clean circuit at tt,
outp stays within 10 mV of 1.77 V from 9 to 30 uA, while outn creeps up from 0.035 V
to 0.21 V.

Comparator offset lost in time-step noise
-----------------------------------------

The comparator's offset for the model comes from a slow ramp of its input, up and
down, under the strobe. With a 10 ns maximum time step the decisions within 0.2 mV of
zero came out in no order (high at -0.1 mV, low at 0 and +0.1 mV on the way up at
ss_cold), which is the integration error of the regeneration and not the circuit. With
a 2 ns step and 0.2 mV a strobe the decisions are monotonic both ways, and the fit raises
if the decisions against the ramp spread over more than 1 mV.

Model bandwidth away from the wiring and icm it was fitted at
-------------------------------------------------------------

The model's input was a pure resistance, fitted at the corner's own icm and 2 pF of
wiring. The model bench, changed to compare the bandwidth at 0, 2 and 10 pF and at icm
of 10 and 30 uA as well (commit 551f064, model still unchanged), read 5.76 % at tt
(10 pF, 30 uA) and 7.71 % at ss_cold (10 pF, 10 uA). With 10 pF the model's bandwidth at
tt rose with icm (1.70 to 1.85 MHz) while the transistors' fell (1.78 to 1.75 MHz),
because the pins' conductance follows the common-gate current, which falls as icm raises
the pins, and the model held it fixed. Three causes were found and fixed in turn, each
checked with the model bench.

1. The pins now have their own capacitance (0.70 to 0.79 pF) and a conductance that
   falls with the common-mode current, fitted from buffer runs at three icm, and the first
   pole is fitted on the transadmittance from the pin voltage. The worst errors fell to
   3.31 % at tt and 1.60 % at ss_cold, both at 10 pF, with the model low by about 3 %.
2. In the whole circuit the pins' conductance was 3.9 % above the buffer block's at tt
   (130.6 against 125.7 uS), because the bias cell sinks 5.19 uA from ib_buf and not the
   block's ideal 5 uA. The bias cell now runs first and the buffer's block runs draw its
   current. The worst error fell to 1.03 % at tt, but ff_hot read 3.76 % at 0 pF and
   30 uA, where its transistors' bandwidth fell 3.2 % from 10 to 30 uA.
3. The first pole now follows a fitted power of the common-gate current (0.60 to 0.82).
   The worst error over the conditions is 0.54 to 1.01 % at the five corners (README,
   Model).
