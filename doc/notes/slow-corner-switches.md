# Resonator1 lost amplitude at the slow corners

The impulse bench (one DAC packet into resonator1, read at the delay_unit output) showed the ring
losing amplitude at ss. The second and fourth samples read +0.82 and -0.65 at ss_cold and +0.92 and
-0.82 at ss_hot, where tt read +0.988 and -0.977 and ff_cold +0.993 and -0.989. A loss near 10 % a
round trip pulls the noise-transfer zeros off the unit circle.

## Attempt 1: wider switches on the virtual ground and in the feedback path
The summing-plate switches to the virtual ground, c2's switch to the output and both switches of c3
were made four times wider (16/0.15 and 40/0.35). ss_cold read +0.78 and -0.57, slightly worse, and
the change was taken back. The clocks were checked in the same run at ss_cold: non-overlap 0.8 ns,
early phases 1 ns ahead, ph2 high for 24 ns, edges near 0.2 ns. The reason it came out worse was not
found.

## Attempt 2: every switch of resonator1 2.5 times wider
A one-resonator deck at ss_cold with its inner nodes saved showed one time constant of 6.7 to 6.9 ns
on the virtual ground, across each switch and in the passive reset of c3. That reset alone gives
2.6 kOhm a gate, the peak of tgate near 0.9 V at ss_cold. Each charge transfer passes up to three
gates in series, and attempt 1 had left four of them narrow (c2's bottom plate to vcm, the input and
ring shorts, and c3's reset). Fitted clock by clock, the delay_unit passed 0.943 of its input and
kept 4 % of its old output.

Fix: resonator1's cells use tgate_r1 (10/0.15 and 25/0.35, about 1 kOhm at 0.9 V at ss_cold) for
every switch except the bootstrapped input switch. The impulse error became 1.7 % at tt, 7.4 % at
ss_hot, 6.9 % at ss_cold and 0.6 % at ff_cold.

## What is left
At ss the virtual-ground error is now as large as the switch drops. delay_sum's ph2 transfer settles
with a time constant near 5.2 ns at ss_cold, from the OTA's 1.2 mS into about 1.5 pF a side at a
feedback factor near 0.34. Meeting the 2 % impulse row at ss needs more OTA bandwidth there or a
longer transfer window. The resonator_impulse row stays pending with these figures. The loss left
at ss did not cost the chain its SNDR row: 64.25 dB at ss_hot and 65.41 dB at ss_cold over the
1024-clock record, against 57.99 dB at tt (that record's SNDR moves by several dB with input phase).
