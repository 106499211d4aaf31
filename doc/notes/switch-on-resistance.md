# Switch on-resistance

switch_ron measures each switch type's on-resistance with its terminals at 0.65, 0.9 and 1.15 V,
and the transmission gates also at 0.8 V, near their peak at the slow corners. No row binds it, so
`signoff run` skips it; these are `signoff sim signoff/modulator.toml switch_ron --corner C` runs,
in ohm, lowest to highest over the levels. The three transmission gates were run at the revision
that added tgate_c2 (resonator2 transfer overshoot note), the other switches earlier.

| Switch | tt | ff_cold | ss_cold |
|---|---|---|---|
| input_switch (bootstrapped) | 121 to 124 | 88 to 89 | 121 to 126 (first loop's bootstrap) |
| tgate_r1 | 149 to 325 | 88 to 171 | 278 to 1007 |
| tgate | 709 to 842 | 428 to 518 | 943 to 3574 (at 0.8 V) |
| tgate_c2 | 332 to 610 | 238 to 394 | 366 to 2232 (at 0.8 V) |
| dac, vrefn | 190 | 110 | 324 |
| dac, vrefp | 691 | 556 | 737 |
| dac, vcm | 422 | 219 | 1043 |

At ss_hot and ss_cold the bench first stopped with a time step too small. The cause was the bench:
its 10 uA test current dropped about 1.2 mV across the switch, no more than the simulator's own
error. It now draws 100 uA with reltol at 1e-5 for the transient, and runs at every corner. With it
the input switch (M9 widened to 8/0.15) reads 121 to 124 ohm at tt, 172 to 180 ohm at ss_hot, 120 to
124 ohm at ss_cold and 88 to 89 ohm at ff_cold (input-switch stress note). The ss_cold column of the
other switches above still comes from the earlier bench.
The boosted NMOS switches
(bswitch_r1, bswitch) are not in this bench, because their gate level comes from the booster; their
line levels are in the booster note.
