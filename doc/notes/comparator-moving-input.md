# Comparator: wrong decision when its input has just moved

In the chain the comparator's input (resonator2's delay_sum output) moves by up to 150 mV within
1.5 ns of the latch edge, while the comparator bench held its input still. The bench now has that
case: a second comparator whose input sits 150 mV the wrong way until 1.5 ns before the latch edge
and reaches +1 mV 0.5 ns before it, through 200 ohm and 0.7 pF a side. moving_decision_ns is the
time from that latch edge to bit rising.

It read 51.1 ns at tt, 51.7 ns at ss_cold and 50.8 ns at ff_cold (`signoff sim
signoff/modulator.toml comparator --corner C`): the comparator took the old sign at that edge and
only turned at the next one, 50 ns later. The held-input decisions stay at 1.7 ns or less.

Cause, from the schematic rather than a separate run: the preamp (diode loads with a cross-coupled
pair, gain about 8 at 20 uA) saturates on 150 mV and recovers with a time constant near a
nanosecond, so 1.5 ns is too short to forget the old sign at 1 mV. In the loop a late decision on a
small input acts as extra loop delay for that clock. The chain still met its SNDR row at tt (63.8 dB
in a `signoff sim` run of this revision), but how much the loop loses from it is not measured.

Not fixed. A preamp reset during ph1's early part, or a faster preamp at more current, are the
candidates. The row comparator_moving_input stays pending with these figures.
