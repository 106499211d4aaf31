# Comparator: decisions after a moving input

The comparator is a preamp (NMOS pair, diode loads with a half-size cross-coupled pair, gain about
8 at 20 uA) followed by a PMOS regenerative latch and a set-reset latch that holds bit. The latch
signal is the inverse of ph1, so the comparator decides as ph1 ends and its input (resonator2's
delay_sum output qp/qn) is sampled at that edge.

While latchb is high (ph1), the preamp outputs pan and pap are shorted by a transmission gate
(M19, M20) and the regenerative stage is held in reset. At the latch edge the short opens, and the
preamp starts from equal outputs and builds up the input at the edge. The regenerative stage's tail
(M8) and its reset devices are driven by tailb, which follows latchb through two inverters. The
second inverter pulls down through M25, a 5 uA source from vbn, so the regenerative stage starts
0.92 ns (tt), 0.96 ns (ss_cold) or 1.02 ns (ff_cold) after the edge. By then a 1 mV input has built
up about 4.3 mV at the preamp output at tt (4.6 mV at ss_cold). Because the delay follows the bias
current, it stays near 1 ns at every corner, and it accounts for most of the decision time of 2.1
to 3.3 ns below.

The regenerative stage (M8 to M18) runs from vdda and vssa like the preamp. Only the set-reset latch
and the output inverters run from vddd, and they read oa and ob, which swing to vdda.

## The moving input
In the chain the comparator's input moves by up to 150 mV within 1.5 ns of the latch edge. The
comparator bench has that case: a second comparator whose input sits 150 mV the wrong way until
1.5 ns before the latch edge and reaches +1 mV 0.5 ns before it, through 200 ohm and 0.7 pF a side.
moving_decision_ns is the time from that latch edge to bit rising, and comparator_moving_input
limits it to 5 ns.

Before the change it read 51.1 ns at tt and 51.7 ns at ss_cold. The comparator took the old sign at
that edge and turned only at the next one, 50 ns later.

## Cause
The runs show a preamp that latches rather than saturates. With 150 mV at its input, the whole
20 uA goes to one side, and the cross-coupled device of the other side pulls that output almost to
vdda (pan at 1.77 V with vdda at 1.8 V). The differential output was 0.97 V at tt. When the input
turned, only the input pair's current could pull that node back, so the preamp output was still
-0.65 V at the latch edge and -0.16 V 2 ns after it. The earlier note put this down to a recovery
time constant near a nanosecond on a small saturated swing. The swing of about 1 V is what makes the
recovery take several nanoseconds.

## Supplies crossed
comparator_decision_crossed runs the bench at vdda of 1.62 and 1.98 V and at -40 and 85 C on each
corner's process, with vddd at the corner's value. Before the change it read 9.0 ns on ss at -40 C
with vdda at 1.98 V and vddd at 1.62 V (4.3 ns at 85 C). The preamp's output common mode follows
vdda while the latch's PMOS pair had its source on vddd, so with vdda 0.36 V above vddd the pair
was nearly off. With the regenerative stage on vdda, the pair's Vsg is the preamp load's at any
split. M8's gate now swings to vdda, so M8 is fully off during the reset.

With vdda at 1.62 V and vddd at 1.98 V, oa and ob reach only 1.62 V at the vddd inverters. Their
PMOS devices then conduct slightly. On ff at 85 C with that split, the bench's two comparators draw
6.1 uA from vddd against 4.9 uA before the change, so about 0.6 uA more a comparator.

## Figures
From `signoff sim signoff/modulator.toml comparator --corner C --samples 0 -j 1`, on the cell before
and after the change. Each run also covers the four crossed points of its corner's
process. The crossed column gives the worst of them.

| Corner | Decision (ns) | Moving input (ns) | Kickback (mV) | Crossed worst (ns) |
|---|---|---|---|---|
| tt, before | 1.06 | 51.1 | 0.15 | 1.73 (-40 C, vdda 1.98 V) |
| tt, after | 2.30 | 2.31 | 0.16 | 2.79 (-40 C, vdda 1.62 V) |
| ss_cold, before | 1.71 | 51.7 | 0.12 | 9.00 (-40 C, vdda 1.98 V) |
| ss_cold, after | 3.28 | 3.29 | 0.22 | 3.28 (-40 C, vdda 1.62 V) |
| ss_hot, before | 1.41 | 51.4 | 0.14 | 9.00 (-40 C, vdda 1.98 V) |
| ss_hot, after | 2.56 | 2.57 | 0.19 | 3.28 (-40 C, vdda 1.62 V) |
| ff_cold, before | 0.83 | 50.8 | 0.15 | 0.88 (85 C, vdda 1.98 V) |
| ff_cold, after | 2.25 | 2.25 | 0.23 | 2.42 (-40 C, vdda 1.62 V) |

The largest kickback over all crossed points is 0.45 mV after the change (ff, 85 C, 1.98 V)
against 0.35 mV before (ff, 85 C, 1.62 V).

Offset over ten mismatch seeds at tt (`signoff sim signoff/modulator.toml comparator_offset --corner
tt --samples 10 -j 2`), as the mean less and plus three sigma: -10.0 to 10.5 mV (sigma 3.4 mV)
before and -14.9 to 13.7 mV (sigma 4.8 mV) after,
against a limit of 30 mV. Hysteresis is 0 in every sample.

The bench's two comparators drew 37.2 uA from vdda and 3.5 uA from vddd at tt before, and 39.5 uA
and 2.0 uA after (74.7 uW against 73.2 uW). The regenerative stage's switching current has moved
from vddd to vdda, and the comparator's static current is unchanged.

## Other variants
An equaliser of W = 1 um a side, released at the edge with the latch starting at once, left 7 mV of
the old sign at the edge on ss at -40 C with vdda at 1.98 V, and the moving case still read 51 ns
there. At W = 4 um it left 0.15 mV.

With the 4 um equaliser but the latch starting at the edge, every decision and crossed point held
(2.28 ns worst moving case, 2.14 ns worst decision, at ss_cold). The offset at tt rose to 28.5 mV
(sigma 8.7 mV). The preamp had built up a gain of only 2 to 3 when the latch
made its decision, against 8 held before, so the latch's own offset counted about three times as
much.

Doubling the preamp current to 40 uA, with loads at L = 0.5 um, raised the preamp output 0.4 ns
after the edge from 1.9 mV to 3.4 mV for 1 mV at tt, against about 4.3 mV after 1 ns with the tail
delay. It costs 20 uA a comparator where the delay costs no static current, so its offset was not
run.

## Not covered
The chain has not been run with this comparator, so the effect on SNDR and on the modulator's power
is not measured. The bench's power figure suggests that the power changes by under 1 uW at tt.
