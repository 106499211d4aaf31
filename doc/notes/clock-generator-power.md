# Clock generator power above its target

With 1.5 pF on each of its eight phase lines, the clock generator draws 860 uW at tt against the
plan's 0.45 mW target (697 to 1040 uW over the corners, clockgen bench).

Cause: eight lines of 1.5 pF switched at 20 MHz cost C V^2 f = 778 uW at 1.8 V before any driver
loss, so the target cannot hold at that load. The real lines carry less on the true phases (NMOS
gates) and more on the complements since resonator1 moved to tgate_r1.

Not fixed. The whole chain draws 2.55 mW at tt against the 4 mW limit, so the power row holds. The
bench load should follow the real line loads once they are extracted.
