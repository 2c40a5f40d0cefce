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
