# Impulse bench loading

The impulse bench reads each resonator's response to one DAC packet as the difference of two copies,
one with the packet and one without. Both copies must stay linear for that difference to be the
response.

## Failing case

At the crossing ss_cold_lowrc (ss, -40 C, 1.62 V, low R and C) resonator1 read 56 %
against the 2 % of resonator_impulse: the packet came back as 0.77 and then -0.44 instead of 1 and
-1, with 0.11 in the clock that should read 0. The same crossing with high R and low C read 50.4 %,
and with low R and high C 1.16 %, so the capacitors set it. ss_cold itself read 1.08 %. Each figure
is a `signoff sim signoff/modulator.toml impulse --corner C --samples 0` in a scratch copy whose
limits file had the crossings added (crossed-corner note).

## Cause

Both copies hung on one clock generator, one set of four boosters, one vcm divider and one bias
cell, so each of those carried two resonator1 and two resonator2 loads, twice what the modulator
gives them. The deck of the failing run, rerun by hand with the boosted lines and the outputs
saved, showed where that led:

- The boosted lines started from 0 V and crept up for the whole run. In clock 29, just before the
  packet, the ph1 line still rose only from 0.79 to 1.81 V and ph2 to 1.73 V, against 0.82 to
  1.92 V on the same bench at ss_cold, where the lines had nearly settled by clock 8. The kit's low
  MIM corner takes about 11 % off the boosters' 0.9 pF, and each line is held at vcm by an NMOS
  that its partner line drives, so a low boost on one line slows the other's precharge. We did not
  run the doubled load and the low capacitors apart.
- With the switches at vcm and the virtual grounds half on, vcm dipped to 0.76 to 0.82 V in each of
  the first five clocks, and resonator1's outputs came down from 1.56 V only to about 1.2 V by
  clock 7. As their common mode came down in clocks 9 to 12, the two copies swung out together to
  about 1.5 and 0.25 V per side, and the ring, which nothing damps in an open resonator, kept about
  that swing to the end of the run.
- The packet then landed on a resonator clipping at both ends of its swing, and came back short.

## Fix

Each copy now has its own clock generator, boosters, bias cell and vcm divider, its own 10 ohm to
the references and 50 ohm to the input, and the modulator's wire estimates on the phase lines, so
every line carries the load of one resonator1 and one resonator2, as in the modulator. The run
with the boosted lines saved, at ss_cold_lowrc, shows them up within three clocks: from clock 3 on
the ph2 line peaks at 1.95 to 1.98 V and the ph1 line at 2.03 to 2.05 V. resonator1's outputs reach
their working common mode by clock 6 and then ring at about 0.2 V differential, well inside the
OTAs' swing.

## Results

`signoff sim signoff/modulator.toml impulse --corner C --samples 0`, the new bench, in the same
scratch copy. Both resonators are on their working cells, resonator1 from its extraction. These runs
came before the input switch gained M10 (input switch turn-on note); with it, the same bench at tt
with ten mismatch samples read 1.23 % without mismatch and 1.19 to 1.36 % over the samples
(resonator_impulse_mismatch, 2 %), against 1.33 % worst over the samples on the old bench.

| Corner | resonator1 | resonator2 | impulse_err_pct | Old bench |
|---|---|---|---|---|
| tt | 1.20 % | 1.18 % | 1.20 % | 1.18 % |
| ss_hot | 1.47 % | 1.63 % | 1.63 % | 1.86 % |
| ss_cold | 0.99 % | 0.67 % | 0.99 % | 1.08 % |
| ff_cold | 1.30 % | 1.09 % | 1.30 % | 1.28 % |
| ss_cold_lowrc | 1.27 % | 0.39 % | 1.27 % | 56.0 % |
| ss_cold, high R and low C | 1.27 % | 0.33 % | 1.27 % | 50.4 % |

The old bench's figures at the four corners come from the clean-clone CI run of ecd6274, and at the
two crossings from the scratch runs above. The figures at the other seven crossings are in the
crossed-corner note. The per-resonator figures are the largest deviations of each printed shape
(impulse_r0 to impulse_r4 and impulse2_r0 to impulse2_r4).

The open resonator in this bench keeps whatever ring start-up leaves it, so the bench can only
judge the packet while that ring stays inside the OTAs' swing. In the modulator the loop feeds back
on the resonators' state, and the chain at each corner starts from the same operating point; the
chain was not run at the crossings.
