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

## Correction: the OTA was not the larger share
This note first put the loss left at ss on the OTA, from a gm of 1.2 mS for the input pair. The
operating point gives 2.19 mS at ss_cold, and diagnostic runs at ss_cold split the 6.9 % impulse
error otherwise: with every switch ideal it fell to 1.1 %, with only the twenty switches at vcm and
the virtual grounds ideal to 1.6 % (3.8 % at ss_hot), with only the signal-side switches ideal to
4.8 %, and with 1.5 times the OTA width and current to 2.8 % (2.1 % at ss_hot). Both changes
together gave 0.65 % at ss_cold and 1.04 % at ss_hot. The gates at vcm and the virtual grounds
dominate when cold, and the OTA when hot, so neither change alone closes both corners.

## Fix
The switches at vcm and the virtual grounds are single LVT NMOS devices (bswitch_r1, bswitch) on
boosted phase lines (booster note), and resonator1's OTA takes 1.5 times its current (OTA
compensation note). With the stand-in booster of the time the impulse error read 1.23 % at tt,
2.55 % at ss_hot, 0.90 % at ss_cold and 0.89 % at ff_cold with the OTA's first compensation raised
to 14 um squares; the ss_hot figure then depended on the compensation, which the OTA compensation
note follows. The figures of the landed circuit are in the README.
