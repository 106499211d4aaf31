# Wider switches on the virtual ground did not cure the slow-corner loss

Resonator1 loses amplitude at the slow corners: the impulse bench reads +0.82 and -0.65 at ss_cold
for the second and fourth samples, where tt reads +0.988 and -0.977.

Attempt 1: the switches on the virtual ground and in the feedback path (summing plates to the
virtual ground, c2 to the output, both sides of c3) were made four times wider (16/0.15 and
40/0.35). ss_cold read +0.78 and -0.57, slightly worse, so they were returned to the standard
transmission gate. The clocks were checked at ss_cold in the same run: non-overlap 0.8 ns, early
phases 1 ns ahead, ph2 high for 24 ns, edges about 0.2 ns.

The cause is not found yet, and the row stays pending with its figures.
