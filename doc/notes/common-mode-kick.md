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
The kick now comes in ph1 of clock 25, before the packet of clock 30, while the loop still repeats
itself every clock. The bench takes each cell's common mode in clock 25 minus the same 21 ns of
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
