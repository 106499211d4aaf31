# Resonator2 settling

Resonator2's two delay cells (delay_sum_r2, delay_unit_r2) run on ota_small. Every half clock a
cell's output starts again from near vcm. In ph2, c2 joins the output with no charge, and in ph1
the c2 to c3 hand-over does the same with c3, while the next cell's sampling capacitors come in
from the common mode that their ph2 short left them at. So ota_small has to rebuild the whole output
in each phase, into about 1.3 pF per side (12 units of the next cell plus c3 in series), at a
feedback factor near 0.45.

## Failing case

The impulse bench (one DAC packet into each resonator) had read resonator2's impulse_err_pct at
2.74 % at tt and up to 10.7 % at ss_hot (that one with resonator1 extracted), against the 2 % of
resonator_impulse. On the landed schematic, `signoff sim signoff/modulator.toml impulse --corner
ss_hot` read 7.88 % for resonator2 (impulse2_r2 0.958, impulse2_r4 -0.921) and 2.65 % for
resonator1.

## Cause

To get through variants quickly we used a copy of the impulse bench with only the two resonator2
rings, their dac and comparators, which also saves the virtual grounds and the input pair currents.
On the landed cells it reads 7.71 % at ss_hot, close to the full bench. Reading the copies'
difference at the end of every phase at ss_hot gave this:

| Phase | delay_sum_r2 | delay_unit_r2 |
|---|---|---|
| ph2 transfer | 248.2 mV for 250 mV (-0.7 %) | -0.45 % |
| ph1 hand-over | a further -1.0 % | a further -0.93 % |

The ph1 hand-over loses more than the ph2 transfer. At the end of ph1 the virtual ground still
sits 1.3 to 1.5 mV off, and at the end of ph2 delay_sum_r2's output still moves 0.36 mV in the last
2 ns. The input pair is never fully steered (at most 0.4 to 0.8 of its tail current goes to one
side), so the loss is small-signal settling, and its rate is set by the input pair's gm, 0.67 mS at
ss_hot for 32/0.5 at 39 uA (gm/Id of 17).

The switches were not the cause on the landed OTA. With every r2 switch at resonator1's sizes
(tgate_r1, bswitch_r1) the error rose to 10.2 %. On the reworked OTA the two switch types pull in
opposite directions, and the rise came from the transmission gates (see Switch sizes below). More
DC gain on the NMOS side (sinks at L = 2 um) also did nothing, from 2.47 % to 2.43 % on a faster OTA.

Note that about 0.3 % of the error is not the cell's. The bench feeds vrefp and vrefn through 10 ohm,
which drops 0.75 mV on each with the vcm divider's current, so the packet is 0.3 % small in both
resonators.

What limits the fix is the project's phase-margin row. ota_ac loads each output with 0.5 pF and no
feedback factor, so it sees the fold-node pole far more than the loaded cell does. A wider or
faster input pair, with the landed cascodes, pushed the margin down to 46 deg at ff_cold. The fold
node carries the cascode's gate capacitance, the current source's drain and the input pair's drain,
and each of these had to shrink or be paid for.

## Fix

ota_small now takes more tail current and spends it in weak inversion, with a lighter fold node
and a small capacitor across the outputs for the margin row.

| Device | Was | Now |
|---|---|---|
| M1, M2 (LVT input pair) | 32/0.5 | 96/0.25 |
| M3 (tail) | 16/1, 80 uA | 28/1, 140 uA |
| M4, M5 (PMOS sources) | 144/1, 90 uA | 130/0.75, 120 uA at tt |
| M6, M7 (PMOS cascodes) | 50/0.5 | 44/0.4 |
| C6, C7 (MIM across the outputs) | none | 5.5 x 5.5 um each (5.2 um in the runs of the table below) |

The sinks (M8 to M13) and the r2 switches were left as they were in this step. ota_small now draws 239 uA at tt against
179 uA (M4 and M5 in an operating point at tt), so the two resonator2 OTAs add 120 uA, or about
0.22 mW from vdda. The whole modulator's 3.37 mW at tt becomes about 3.59 mW, inside the 4 mW limit
but over the 3.4 mW power target. The chain in a clean-clone CI run then measured 3.57 mW at tt.

Note that the L = 0.75 um sources do not follow the bias cell's 8/1 fingers by W/L. 130/0.75 carries
120 uA at tt, where W/L alone would give 108 uA.

The input pair cannot be much narrower at 140 uA, because the tail's drain then falls under 100 mV
above its saturation voltage at ss_cold (85 mV with 48/0.25 at 120 uA). The cascodes cannot be
shorter than 0.4 um, because M7 then misses 100 mV at ss_cold (97 mV at 0.35 um, 79 mV at 0.3 um).

## Results

Each impulse figure comes from `signoff sim signoff/modulator.toml impulse --corner C`, and the
ota_ac figures from the same command with ota_ac. The landed ota_small's ota_ac figures were taken
with the same deck and the old sizes.

| Figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| impulse, resonator2, landed | | 7.88 % | | |
| impulse, resonator2 | 1.45 % | 1.81 % | 1.06 % | 1.38 % |
| impulse, resonator1 | 1.41 % | 2.64 % | 1.12 % | 1.16 % |
| ota_small DC gain, landed | 69.0 dB | 66.7 dB | 68.8 dB | 69.9 dB |
| ota_small DC gain | 67.4 dB | 65.1 dB | 68.5 dB | 68.5 dB |
| ota_small unity gain, landed | 211 MHz | 185 MHz | 237 MHz | 246 MHz |
| ota_small unity gain | 289 MHz | 238 MHz | 317 MHz | 360 MHz |
| ota_small phase margin, landed | 66.3 deg | 66.9 deg | 64.7 deg | 65.7 deg |
| ota_small phase margin | 62.5 deg | 64.5 deg | 60.2 deg | 60.2 deg |

Resonator2 now meets 2 % at every corner. Resonator1 reads 2.64 % at ss_hot in the same run, as it
did before the change (2.65 %), so the row's ss_hot figure is resonator1's own and is not moved by
ota_small. The phase margin holds 60 deg with only 0.2 deg to spare at ss_cold and ff_cold.

delay_step at ss_hot shows the same per cell. Resonator2's cells now settle within 0.30 % in ph2
and 0.16 % in ph1, against up to 0.94 % and 1.28 % with the landed ota_small (a run of the deck as
it stood before its latest edit), and their output common mode sits 13.2 mV from vcm. At ff_cold
the cm_stability row reads 0 %.

Headroom was checked with a copy of the headroom deck on ota_small (outputs 0.28 V either side of
vcm, ss_cold). The smallest margin above Vdsat is now 103.4 mV, on the tail (M3), with the sources
at 106 mV and the cascodes at 105 mV. The landed ota_small read 97.3 mV there, on M5.

## Attempts

Each line is the resonator2-only copy of the impulse bench at ss_hot, and ota_ac's margin for
ota_small at ff_cold where it was run. Currents are the design values of one OTA.

| Change to ota_small | impulse, resonator2 | ota_ac margin at ff_cold |
|---|---|---|
| landed | 7.71 % | 65.7 deg |
| every r2 switch at resonator1's sizes | 10.22 % | |
| every width and current 1.5 times | 2.06 % | |
| input pair 64/0.25 | 5.14 % | |
| input pair 128/0.25, tail 90 uA, same total | 3.41 % | |
| input pair 128/0.25, tail 100 uA, sources 100 uA | 2.47 % | |
| the line above with sinks at L = 2 um | 2.43 % | |
| input pair 128/0.25, tail 100 uA, same total | 2.44 % | 45.9 deg |
| input pair 64/0.25, tail 100 uA, cascodes 40/0.35 | 2.96 % (1.30 % at ss_cold) | 61.3 deg, M7 at 97 mV |
| input pair 64/0.5, tail 100 uA, cascodes 40/0.35 | 3.42 % | |
| the line above with sources at 100 uA | 3.40 % | |
| input pair 64/0.25, tail 100 uA, cascodes 40/0.4 | 2.82 % | 59.0 deg |
| the line above with tail 120 uA, sources 105 uA | 1.82 % | 55.9 deg |
| input pair 80/0.25, tail 120 uA, sources 118/0.75, cascodes 44/0.4, 3.4 um squares | 2.14 % (1.00 % at ss_cold) | 61.2 deg |
| input pair 88/0.25, tail 130 uA, sources 126/0.75, 4.3 um squares | 1.93 % | 61.0 deg |
| kept: input pair 96/0.25, tail 140 uA, sources 130/0.75, 5.2 um squares | 1.80 % | 60.2 deg |
| input pair 96/0.25, tail 140 uA, sources 120/0.75 (111 uA), NMOS cascodes 8/0.5, feedback sinks 4.5/1, 6 um squares, in a scratch copy | 1.85 % (1.43 % tt, 1.02 % ss_cold, 1.35 % ff_cold) | 60.3 deg, 221 uA a OTA at tt |

More tail current bought settling in every run. Current in the cascodes alone did not (3.42 % against
3.40 %), and it only helps the margin row. The last line of the table, with the sources at
111 uA and 6 um squares, meets the same rows for about 0.07 mW less, but was run only at the four
corners (not at the crossings, and ss_cold with 4/1 feedback sinks); it is the next step toward the
power target.

## Follow-on runs
The startup bench checks each bias branch against its design ratio to iref, and still expected 9
(180 uA) for ota_small. It now expects 12 (240 uA), and bias_startup meets 0.39 to 0.51 us at every
corner and at 1.62 and 1.98 V, -40 and 85 C on each corner's process (`signoff sim` startup at the
four corners with the crossing row). The phase margin at the crossings is short: ota_small keeps
59.86 deg on the ff process at -40 C and 1.62 V and 59.89 deg on tt there (`signoff sim` ota_ac at
ff_cold and tt), so the two output capacitors went from 5.2 to 5.5 um squares. ota_ac then reads at least
60.6 deg over the four corners and their crossings (61.1 deg on ss at -40 C, 60.6 and 60.7 deg on ff
and tt at -40 C and 1.62 V), and resonator2's impulse 1.45, 1.85, 1.05 and 1.43 % at tt, ss_hot,
ss_cold and ff_cold (`signoff sim` ota_ac and impulse at each corner). Over ten mismatch samples at
tt, impulse reads 1.40 to 1.58 % (1.43 to 1.56 % with the 5.2 um squares), from `signoff sim`
impulse with `--samples 10`.

## Switch sizes

With resonator1 simulated from its extraction, `signoff sim signoff/modulator.toml impulse --corner
ss_hot` read 2.02 % for resonator2 (impulse2_r2 0.988, impulse2_r4 -0.980) against 1.85 % with
resonator1 on its schematic, and 1.57 % for resonator1. The row takes the larger of the two, so
resonator2 set it. The clock generator revision that came into the work tree during these runs moved
resonator2 to 2.08 % on the same cells.

### Cause

ota_small has no room left under the margin row. Every change that bought DC gain or speed cost
phase margin in ota_ac, and the larger output capacitors needed to win it back cost more than the
change gave (table below). Cascodes at 55/0.5 raise the DC gain at ss_hot from 65.1 to 67.4 dB and
bring the error to 1.74 %, but leave 55.5 deg at ff_cold. With 7.5 um squares for 61.3 deg the
error is 2.17 %.

The loss that can still be taken is in the r2 switches, and the two kinds pull in opposite
directions. The boosted NMOS switch (bswitch) sits in series with every transfer (summing plates and
c3 to the virtual ground, c2 to vcm) and resets c3. At 4/0.15 it cost about 0.2 % at ss_hot, and
most of that comes back by 8 um. The transmission gate (tgate) did better with a smaller NMOS half
in every run. At vcm and 1.62 V that half has only 0.72 V of gate drive, so it adds little
conductance, while its gate and junctions still load the outputs and couple the phase lines onto
them. We did not separate those two effects.

### Fix

| Device | Was | Now |
|---|---|---|
| bswitch M1 (LVT NMOS) | 4/0.15, one finger | 8/0.15, two fingers (bswitch_r1's size) |
| tgate M1 (LVT NMOS half) | 4/0.15, two fingers | 2/0.15, one finger |

ota_small and the tgate's PMOS half (10/0.35) are unchanged, so the OTA rows and the vdda current
stay as they were. Note that the heavier boosted lines (bph1e, bph2) now carry 128 um of switch gate
instead of 96 um, which slows their edges and lowers the boost a little. Resonator1's impulse error
at ss_hot moves from 1.63 to 1.67 % for that reason, and the boosters draw 4 to 6 uW more from
vddd in the clockgen bench (72.4 to 77.9 uW at ff_cold).

### Results

Impulse figures come from `signoff sim signoff/modulator.toml impulse --corner C` with resonator1
extracted, and the "before" figure from the scratch copy described under the attempts below. The
clockgen, switch_ron and ota_ac figures come from one `signoff sim` of the three benches at the four
corners, and the "before" clockgen and tgate figures from the same benches on the old switches at the two
cold corners.

| Bench | Figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| impulse | resonator2, before | | 2.08 % | | |
| impulse | resonator2 | 1.31 % | 1.74 % | 1.01 % | 1.26 % |
| impulse | resonator1, same runs | 1.19 % | 1.67 % | 1.04 % | 1.30 % |
| ota_ac | ota_small phase margin (cell unchanged) | 63.3 deg | 65.2 deg | 61.1 deg | 61.0 deg |
| clockgen | early lead, before | | | 1.268 ns | 0.596 ns |
| clockgen | early lead | 0.881 ns | 1.270 ns | 1.261 ns | 0.591 ns |
| clockgen | boosted line rise, before | | | 0.457 ns | 0.231 ns |
| clockgen | boosted line rise | 0.328 ns | 0.449 ns | 0.483 ns | 0.246 ns |
| switch_ron | tgate at 0.65, 0.9 and 1.15 V, before | | | 711, 2628, 943 ohm | 221, 263, 425 ohm |
| switch_ron | tgate at 0.65, 0.9 and 1.15 V | 709, 832, 842 ohm | 1366, 1640, 1019 ohm | 1412, 2722, 943 ohm | 428, 434, 518 ohm |

After these runs the bias cell gained decoupling on vbn and vbp, and ota and the resonator1
layout changed, in the work tree. On that tree the same command at ss_hot reads 1.80 % for
resonator2 (impulse2_r2 0.989, impulse2_r4 -0.982) and 1.69 % for resonator1, so the margin under
1.8 % is gone there and the other corners have not been rerun.

The ota_phase_margin_crossed row reads 60.63 deg at worst (ff process, -40 C, 1.62 V), as before.
The headroom copy on ota_small still reads 103.4 mV at ss_cold (tail, M3), because the OTA did not
change.

delay_step at ss_hot, resonator2's cells (cells 3 and 4 of the bench), worst over clocks 30 to 33:

| Figure | before | now |
|---|---|---|
| ph2 settling error, delay_sum_r2 | 0.377 % | 0.248 % |
| ph2 settling error, delay_unit_r2 | 0.288 % | 0.130 % |
| ph1 settling error, delay_sum_r2 | 0.076 % | 0.211 % |
| ph1 settling error, delay_unit_r2 | 0.121 % | 0.215 % |
| ph2 overshoot | 0.001 % | 0.001 % |
| output common mode from vcm | 13.1 mV | 12.7 mV |
| common-mode overshoot | 0 % | 0 % |

The bench's own figures are set by resonator1's cells and barely move (settle_err_ph2_pct 0.77 to
0.78 %, settle_err_ph1_pct 0.347 %, cm_overshoot_pct 4.31 to 3.70 %), except vcm_err_mv, which
rises from 5.23 to 5.67 mV against its 10 mV limit. Note that the ph1 error of resonator2's cells
grows while the ph2 error falls by more, so the sum over a clock drops (0.45 to 0.32 % for
delay_sum_r2 at clock 32). Copies of the deck with one change each split it. The 8 um bswitch alone
lowers the ph2 error (0.342 and 0.281 %) and leaves the ph1 error where it was (0.082 and 0.109 %).
The 2 um tgate NMOS alone gives 0.241 and 0.163 % in ph2 and 0.218 and 0.236 % in ph1, so the
smaller gate moves part of the error from ph2 into ph1. We have not yet checked the signs of the two
errors, so part of the impulse gain from the smaller gate may be the two cancelling rather than
better settling. A delay_step run that prints signed errors is the next check.

### Attempts

Variants ran on a copy of the full impulse bench (resonator1 still extracted) in which resonator2's
cells take their OTA and switches from a generated netlist. On the unchanged cells it read 2.0234 %
against 2.0235 % from signoff. Lines marked "new clock" ran after the clock generator revision, the
others before it. ota_ac and headroom ran on matching copies of their decks.

| Change | impulse, resonator2, ss_hot | ota_ac margin at ff_cold | headroom at ss_cold |
|---|---|---|---|
| none | 2.02 % (2.08 % new clock) | 61.0 deg | 103.4 mV |
| cascodes 55/0.5 | 1.74 % | 55.5 deg | 101.4 mV (M5) |
| cascodes 55/0.5, 7.5 um squares | 2.17 % | 61.3 deg | 101.4 mV (M5) |
| cascodes 50/0.45, 6.5 um squares | 2.04 % | 61.0 deg | 103.4 mV |
| input pair 96/0.35 | 2.04 % | 60.4 deg | 105.3 mV |
| sources 104/0.65 (120 uA) | | 62.5 deg, gain 64.5 dB at ss_hot | 103.3 mV |
| sources 138/0.75 (127 uA), 5 um squares | | 60.9 deg, gain 64.2 dB at ss_hot | 99.7 mV (M5) |
| tail 128 uA, sources 115 uA | | 62.5 deg | 105.3 mV |
| every tgate 1.5 times wider | 2.07 % | | |
| bswitch 6/0.15 | 1.86 % | | |
| bswitch 8/0.15 | 1.83 % (1.88 % new clock) | | |
| bswitch 12/0.15 | 1.82 % | | |
| bswitch 8/0.15, NMOS sinks and cascodes at L = 1 and 2 um, feedback sinks 12/2 | 2.07 % new clock | 61.2 deg | 103.4 mV |
| bswitch 8/0.15, tgate NMOS 6/0.15 | 1.94 % | | |
| bswitch 6/0.15, both tgate halves 0.75 times | 1.91 % | | |
| bswitch 8/0.15, tgate NMOS 3/0.15 | 1.81 % new clock | | |
| bswitch 12/0.15, tgate NMOS 3/0.15 | 1.76 % new clock | | |
| kept: bswitch 8/0.15, tgate NMOS 2/0.15 | 1.74 % new clock | 61.0 deg | 103.4 mV |
| bswitch 12/0.15, tgate NMOS 2/0.15, on the tree with the bias decoupling | 1.72 % (resonator1 1.80 %) | | |

Longer NMOS devices raised ota_small's DC gain by 1 dB with no cost in margin, but the feedback
sinks at 12/2 put four times the gate capacitance on the cmfb node, and the error rose. A wider
bswitch than 8 um still helps resonator2 a little (1.76 against 1.81 % at 3 um gates), but it loads
the boosted lines that resonator1 shares, and at 12 um resonator1 rose to 1.80 %.
