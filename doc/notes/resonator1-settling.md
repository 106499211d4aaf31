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
