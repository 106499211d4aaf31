# Resonator1 settling

Resonator1's two delay cells run on `ota`. Like resonator2 (resonator2 settling note), each cell
rebuilds its whole output in every phase, into about 1.2 pF of the next cell's capacitors, at a
feedback factor near 0.3.

## Failing case

The impulse bench read resonator1 at 2.65 % at ss_hot on its schematic (impulse_r2 0.985,
impulse_r4 -0.974) against the 2 % of resonator_impulse, and 1.41 % at tt. delay_step at ss_hot
gave its cells 0.34 to 0.56 % (delay_sum_r1, ph2) and 0.32 % (delay_unit_r1, ph1) against the
0.3 % target. The losses compound over the ring, so r4 misses by more than r2.

## Fix

The same recipe as ota_small's, with one difference: each output capacitor sits behind a
high-resistance poly resistor. The zero that this puts near the open-loop unity gain holds the
phase-margin row with smaller capacitors, and smaller capacitors settle faster in the loop.

| Device | Was | Now |
|---|---|---|
| M1, M2 (LVT input pair) | 140/0.5 nf28 | 200/0.35 nf40 |
| M3 (tail) | 60/1 nf30, 300 uA | 70/1 nf36, 350 uA |
| M4, M5 (PMOS sources) | 504/1 nf63, 315 uA | 544/1 nf68, 340 uA |
| M6, M7 (PMOS cascodes) | 192/0.5 nf32 | 144/0.4 nf24 |
| C1, C2 | MIM 13 x 13 um across the outputs | MIM 10.5 x 10.5 um, each behind R1 or R2 |
| R1, R2 | none | res_high_po_5p73, L = 20 um (1.0 kOhm at ff_cold, 1.41 kOhm at ss_hot) |

The sinks and NMOS cascodes are unchanged. Each OTA draws 680 uA at tt, 50 uA more than before,
so the pair adds about 0.18 mW.

## Runs

Schematic figures, from `signoff sim` of each bench on a scratch configuration that took the cell
from a scratch netlist. Impulse is resonator1's largest deviation, PM is `ota`'s worst over the
ff_cold run and its supply and temperature crossings.

| Variant | Extra current an OTA | resonator1 at ss_hot | PM, ff_cold and crossings | Headroom at ss_cold |
|---|---|---|---|---|
| landed cell | 0 | 2.65 % | 61.3 deg | 102.8 mV |
| new cell at the old currents | 0 | 2.00 % | 69.1 deg | 105.2 mV |
| new cell, 350 uA tail (chosen, run as 35 fingers of 2 um) | 50 uA | 1.57 % | 66.3 deg | 105.1 mV |
| new cell, 360 uA tail | 50 uA | 1.51 % | 65.5 deg | 106.7 mV |
| new cell at 390 uA tail, 360 uA sources | 90 uA | 1.42 % | 64.2 deg | 105.1 mV |

The 90 uA variant read 1.23, 1.42, 0.96 and 1.20 % at tt, ss_hot, ss_cold and ff_cold and held
every OTA row, but it would have put the modulator at about 4.0 mW at tt, because the chain on the
extracted cells already reads 3.69 mW. The chosen variant trades 0.15 % of impulse error for 0.14 mW. Its tail is drawn as 36
fingers of 1.94 um, so that it folds into three rows of the drawn OTA. The 360 uA tail of 2 um
fingers was tried first and dropped, because it leaves the sources 5 uA short of half the tail plus
the sinks. The common-mode feedback then pulls the outputs low, and delay_step read delay_unit_r1
23 mV under vcm at tt (cell_common_mode, 20 mV).

Attempts without the resistors, all at +100 uA on a resonator1-only copy of the impulse bench at
ss_hot, stayed at 1.5 to 1.7 % or lost the phase margin: cascodes 192/0.35 with 13 um capacitors
1.54 % (59.2 deg), cascodes 192/0.45 1.30 % (54.2 deg), cascodes 144/0.37 with 14 um capacitors
1.61 % (61.7 deg), a 280/0.35 pair 1.70 % (58.4 deg), sinks at L = 2 um 1.64 %, and a 440 uA tail
1.43 % (57.7 deg).

## Headroom when hot

ota_headroom_hot stays missed. At ss_hot M7 keeps 8.8 mV and M8 37 mV (90 uA variant). M5's
saturation voltage follows the vbp density in the bias cell (151 mV at ss_hot), which with the
outputs at +-0.28 V leaves too little for M7. An operating-point trial with the bias cell's M4 at
half density and sources of 1168/1 gave M5 115 mV and M7 113 mV but needed vbpc about 120 mV higher
at ss_hot, doubled the fold capacitance and would have doubled ota_small's sources too. It was not
taken.

A second trial gave ota its own source and cascode bias, so that ota_small keeps vbp and vbpc. The
bias cell gained vbp_r1 (a cascoded 2 x 8/0.7 reference at 10 uA) and vbpc_r1 (a weakly inverted
48/0.5 diode under a 20.8 um res_high_po_0p35, 10 uA), and vbnc came from a 2/2 diode over a
26.4 um resistor instead of the 1/4 diode. ota took sources of 544/0.7, cascodes of 360/0.35 in 60
fingers, sinks of 14/1 in 7 fingers and 11 um capacitors, and was drawn to match (DRC and LVS
clean at 6,640 um2). On the drawing of the revision before the channel's bias block (cold
common-mode note), `signoff sim` read the following, on the extracted ota and resonator1 except
where the schematic is named (the headroom before is the schematic's, 104.8 mV at ss_cold on the
extraction):

| Figure | Before | Trial |
|---|---|---|
| ota_headroom, ss_hot, tt, ss_cold, ff_cold | 8.9, 128.1, 104.8, 121.2 mV | 103.6, 104.3, 109.1, 102.0 mV |
| ota gain at ss_hot and phase margin at ff_cold, schematic | 66.4 dB, 67.4 deg | 64.1 dB, 64.5 deg |
| resonator_impulse, resonator1 at ss_hot | 1.47 % | 1.76 % |
| cell_common_mode, ss_cold and ff_cold | 15.1 and 22.9 mV | 19.0 and 14.9 mV |
| vcm_accuracy, ss_hot | 6.2 mV | 8.3 mV |
| bias_startup, ss_hot | 0.83 us | 1.59 us |

With the channel's bias block added the trial no longer holds the cells. With seven sink fingers
delay_step read delay_sum_r1 at +21.8 mV at ff_cold, with eight fingers delay_unit_r1 at -27.6,
-22.0 and -22.2 mV at ss_hot, tt and ss_cold, and resonator_impulse read 1.86 and 1.87 % at ss_hot,
with vcm_accuracy up to 9.0 mV. One sink finger moves resonator1's cells by about 20 mV, so the
trial needs its current balance set again on the new channel, and it was not taken. At 85 C and
1.62 V its headroom read 93.1 mV at tt and 76.5 mV at ff on the schematic.
