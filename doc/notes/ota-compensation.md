# Resonator1's OTA: current against phase margin

Resonator1's OTA takes 1.5 times the first loop's current (300 uA tail, 165 uA in each output
branch) so that the slow and hot transfer completes. With the first loop's compensation (two
7.75 um MIM squares across the outputs) the extra bandwidth cost phase margin: ota_ac at 0.5 pF read
53.2 deg at ss_hot and 47.4 deg at ff_cold. The locked row asks 60 deg at ss_hot, and the project's
own row 60 deg at every corner.

The compensation capacitor also loads the delay cell, so the ss_hot impulse error grows with it.
Each attempt below was run with `signoff sim` on the schematic (ota_ac at the named corners, impulse
at ss_hot with the boosted switches and the stand-in booster of the time):

| Change | PM ss_hot | PM ff_cold | impulse ss_hot |
|---|---|---|---|
| 7.75 um squares | 53.2 deg | 47.4 deg | 1.15 % |
| 10 um squares | 60.5 deg | 54.9 deg | 1.39 % |
| 11 um squares | 63.4 deg | 57.9 deg | 1.56 % |
| 12 um squares | 65.9 deg | 60.7 deg | 1.80 % |
| 14 um squares | | 65.5 deg | 2.55 % |
| 7.75 um, PMOS cascode L = 0.25 um | 65.0 deg | 62.1 deg | 1.93 % (gain 62.6 dB) |
| 7.75 um, PMOS cascode L = 0.35 um | 60.8 deg | 56.6 deg | 1.52 % |
| 7.75 um, PMOS cascode half as wide | 54.0 deg | 48.1 deg | 1.56 % |
| 13 um squares with 1.1 um of res_high_po in series | | 78.5 deg | 2.61 % |
| twice the first loop's current, 14 um squares | | | 1.12 % |

A shorter cascode buys margin with gain, and the gain error then shows in the impulse. A series
resistor makes the capacitor a lead network and the margin ample, but the loaded cell settles worse.
Twice the current meets both, but adds about 0.76 mW over the 3.4 mW power target.

Kept: 13 um squares, with the input pair widened to 140 um and the PMOS cascodes to 192 um for the
headroom row (100 mV over Vdsat at ss_cold). On the schematic ota_ac reads 64.1 deg at ss_hot,
61.3 deg at ff_cold and 61.4 deg at tt, and the impulse error at ss_hot is 1.98 % against 2 %.

The drawn OTA (layout/resonator1.tcl) carries about 174 fF on each fold node against the
schematic's 5 fF estimate, most of it from the 63 fingers of M4 and M5. Extracted, ota_ac reads
64.6 deg at ss_hot and 58.5 deg at ff_cold, so the project's own margin row misses at ff_cold on the
drawn OTA. A fold node with less capacitance (fewer, wider fingers on M4 and M5) is the next thing
to try.
