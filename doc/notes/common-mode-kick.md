# Common-mode kick in delay_step

The common-mode row (cm_stability, at most 10 %) is read from delay_step. In ph1 of clock 36 a
0.3 V step drives 100 fF into each output of all four delay cells, and the bench takes the largest
undershoot of each cell's output common mode below its end-of-phase value, as a share of the kick.

## Failing case
Once delay_step took vcm from the real divider (vcm_divider) instead of an ideal source, the row read
11.5 % at ff_cold on resonator1's delay_sum (3.6 mV against a 31 mV kick), and 3.2 to 3.5 % at the
other corners. Measuring the common mode against vcm read worse, 56 %.

## Cause
The phase edges move vcm and every output common mode by a few millivolts at the start of each phase,
and the kick lands 2 ns after the ph1 edge. The undershoot that the bench saw was this clocked
movement, which repeats every clock with or without a kick, and not a ring of the common-mode loop.
Subtracting vcm did not separate the two, because the kick itself reaches vcm through the switches
that tie the sampling plates to vcm in ph1.

## Fix
The kick now comes in clock 25, before the packet of clock 30, while the loop still repeats
itself every clock. The bench takes each cell's common mode in clock 25 minus the same 17 ns of
clock 24, which is the common-mode loop's own response to the kick, and prints the same difference
between clocks 23 and 24 as the floor of the comparison. The rest offset against vcm
(cell_common_mode) and vcm's accuracy are read as before.

A second transient with the kick set to zero gave the same answer (0 % at ff_cold), but doubled the
bench's time, and delay_step also runs ten mismatch samples.

| Run | Corner | Kick (cells 1 to 4) | Floor | Undershoot |
|---|---|---|---|---|
| `signoff sim` delay_step, kick in clock 36, single run | ff_cold | 31 mV on cell 1 | | 11.5 % |
| `signoff sim` delay_step, kick in clock 36, unkicked run subtracted | ff_cold | 29, 27, 53, 54 mV | | 0 % on every cell |
| `signoff sim` delay_step, kick in clock 25, clock 24 subtracted | ff_cold | 30, 27, 53, 53 mV | 1.1 mV | 0 % on every cell |

The slices are now taken from the kick time and the transient's step (linearize), not from fixed
indices, so they follow a change of either. The resonator1 configuration's bench
(benches/resonator1_step.sp) measures the same way: it had kicked in clock 36, after its packet, and
counted the clocked movement against the end of the same phase, which read 23 to 43 % on the
compacted layout. With resonator1 extracted, delay_step at tt prints a clock-to-clock floor of
10.6 mV before the kick (0.10 mV at ss_hot), so at tt the cells' common mode is still moving by that
much between clocks 23 and 24. The overshoot reads 0 % there, and this was not traced further.

## Kick timing against the phase edges
The shared measurement now lives in benches/common_mode_kick.ctl, which both delay_step and
resonator1_step source after they linearize their common-mode vectors.

With the clock generator's smaller early drivers and slower late delay chain (clock generator edges
note), delay_step read cm_stability at 11.9 % at ss_cold on resonator1's cells (3.8 % on
resonator2's), against 0.94 % on the revision before. The same bench with only the old clock
generator read 0.71 %, so the clock generator was the change that mattered. A short run of the
same deck at ss_cold showed where the kick had been landing. The old comment placed it in ph1, but
ph2 falls through half of vddd at 1252.2 ns with the old clock generator and at 1252.7 ns with the
new one, and ph1 rises at 1253.6 and 1254.1 ns. So the kick at 1252 ns came at the very end of ph2,
0.2 ns before the old edge and 0.7 ns before the new one, and the comparison with clock 24 took in
how the edge itself moved with the kick, which is not the common-mode loop.

The kick now comes at 1257 ns, about 3 ns after ph1 rises at ss_cold, and the comparison spans the
next 17 ns, which ends before ph1 falls at every locked corner.

| Run (ss_cold, resonator1 extracted) | Kick (cells 1 to 4) | Undershoot, cells 1 to 4 |
|---|---|---|
| `signoff sim` delay_step, kick at 1252 ns, old clock generator | 60, 60, 131, 136 mV | 0.71, 0.71, 0.16, 0.17 % |
| `signoff sim` delay_step, kick at 1252 ns, new clock generator | 51, 51, 113, 117 mV | 11.3, 11.9, 3.8, 1.6 % |
| `signoff sim` delay_step, kick at 1255 ns, new clock generator | 43, 40, 92, 94 mV | 0 % on every cell |
| `signoff sim` delay_step, kick at 1257 ns, new clock generator (kept) | 43, 41, 93, 95 mV | 0 % on every cell |
