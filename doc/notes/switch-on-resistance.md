# Switch on-resistance

switch_ron measures each switch type's on-resistance with its terminals at 0.65, 0.9 and 1.15 V.
No row binds it, so `signoff run` skips it; these are `signoff sim signoff/modulator.toml switch_ron
--corner C` runs of this revision, in ohm, lowest to highest over the three levels.

| Switch | tt | ff_cold | ss_cold |
|---|---|---|---|
| input_switch (bootstrapped) | 121 to 124 | 88 to 89 | 121 to 126 (first loop's bootstrap) |
| tgate_r1 | 149 to 325 | 88 to 171 | 278 to 1007 |
| tgate | 375 to 831 | 221 to 425 | 711 to 2628 |
| dac, vrefn | 190 | 110 | 324 |
| dac, vrefp | 691 | 556 | 737 |
| dac, vcm | 422 | 219 | 1043 |

At ss_hot and ss_cold the run with the reworked bootstrap stops with a time step too small, so the
ss_cold column was taken with the first loop's bootstrap in place of it (the other switches are the
same cells). That failure is listed in signoff/pending (switch_ron_slow). The boosted NMOS switches
(bswitch_r1, bswitch) are not in this bench, because their gate level comes from the booster; their
line levels are in the booster note.
