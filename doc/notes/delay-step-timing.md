# delay_step and impulse read the loop before the common mode had settled

The first versions of both benches put their step or packet in clock 4 (200 ns). At that point the
switched-capacitor common-mode feedback had not yet pulled the outputs to vcm: they sat 44 to 88 mV
low at tt, and still moved by tens of mV over the record. The figures then mixed settling with the
common-mode transient (25 % ph2 error in one cell at tt, and a common-mode "kick" of the wrong sign).

Cause: the common-mode loop converges from the operating point in about 125 ns per e-fold with the
27 fF refresh capacitors, so it needs about 1 us.

Fix: both benches now wait for clock 30 (1.5 us) before the step, and the common-mode kick comes at
clock 36. The chain bench already had 76 warm-up clocks (3.8 us).

The first delay_step also counted ph2e's falling edges from one too few. At power-up clk is low, so
ph2 and ph2e start high and fall once before the first ph1, and the window closed before it opened.
The bench now counts that first fall.
