# vcm pulled high by the boosted switches

With the boosted NMOS switches in place, delay_step (both resonators on the vcm_divider cell, 10 pF of
MIM) read vcm 20 to 38 mV above 0.9 V at tt, with the divider's two 27 um res_high_po legs (about
12 kOhm seen from vcm, 10 uA). The first loop's transmission gates had not shown it.

Cause: a boosted NMOS takes its channel charge from both terminals when its line rises and returns
it split between them when the line falls. One terminal of each of these switches is vcm, and the
other is a plate that is then handed to the signal side, so each clock carries a little negative
charge away from vcm. The complementary halves of the old gates cancelled most of it.

Attempt 1: legs of 4 um (about 1.8 kOhm). The held level fell to 1.6 mV high, but vcm still read 10
mV high at the end of each ph1 (delay_step at tt, vcm sampled at the end of every phase of clocks 28
to 35), because each ph1 starts with a kick that decays with about 18 ns.

Attempt 2 (kept): legs of 2 um, about 0.9 kOhm and 140 uA from the references (70 uW). vcm_err_mv
read 6.8 mV at tt and 8.4 mV at ss_hot against the 10 mV target, now the row vcm_accuracy.
The rest of the error is the kick at the start of ph1; a larger decoupling capacitor would lower it
further at the cost of area.
