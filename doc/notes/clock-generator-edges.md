# Clock generator edges

The clock generator (xschem/clockgen.sch) drives two kinds of line. The late lines (ph1, ph1b, ph2,
ph2b) carry the transmission gates, the input switches, the cmfb cells, the dac and one booster each, and
they are heavy. The early lines (ph1e, ph2e) carry only the input of one booster each, and in the
modulator nothing at all hangs on their complements ph1eb and ph2eb. Each line has its own chain of
three inverters after the split into true and complement.

## Failing case

Up to this revision every line had the same driver, 12/0.15 NMOS and 40/0.15 PMOS, sized for 1.5 pF
lines. The chain bench took more than 90 minutes at ff_cold against 42 to 47 minutes at the other
corners. On the 25-clock record (the chain deck cut at 1.255 us, run by hand with the
configuration's options and `rusage all`) ff_cold needed 49,512 Newton iterations and tt 14,289.

A step-by-step count from 1.0 to 1.1 us at ff_cold put about 108 iterations on each of nine time
points a clock, at steps of only 10 to 20 ps, while the points between edges took 3 to 9. Eight of
the nine sit on the edges of light lines: two at each edge of ph1e and of ph2e (0.45 and 0.51 ns after
clk rises for ph2e, for example), and one where latch and latchb switch as ph1 falls. The late lines'
own edges cost 15 to 21 iterations. One more point a clock, about 5 ns after clk falls, took 212
iterations and does not sit on a clock line.

## Cause

On a line of about 15 fF the 40 um driver switches in 20 to 28 ps (10 to 90 %) at ff_cold, and the
line's time constant is a few picoseconds. The step the simulator takes is tens to hundreds of
picoseconds, and with steps that much longer than a node's time constant the trapezoidal rule leaves
an error that changes sign at every step and hardly decays. The saved waveforms show exactly that
after each early edge (ph1eb went -60, -8, +14, -2, +5, -3, +3 mV at successive points), and the
truncation test then rejects and cuts the step over and over. A stronger driver shortens the time
constant, so the fast cold corners ring longest. That fits the earlier runs of the run-time note
(ff at 27 C 13,880 iterations, tt at -40 C 30,806), although the new cell was not run at those two
points.

The same edges pushed the lines past the rails. With the landed drivers the early lines overshot
vddd by up to 72 mV at ff_cold and undershot ground by 25 mV in a copy of the clockgen bench without
the early lines' wire, as in the chain. That is the ringing of the input-switch stress note, which set
vmax_v to 2.062 V at ff_cold on the boosters' first inverter.

These runs separate the cause (25-clock record at ff_cold, same options throughout):

| Run | Iterations | Time points | Rejected |
|---|---|---|---|
| landed clock generator | 49,512 | 3,924 | 764 |
| ideal phase lines, 100 ps edges, no clock generator | 24,608 | 4,788 | 469 |
| 1 pF on each of the eight lines | 31,302 | 3,440 | 569 |
| early drivers 1/2.5 um, no load added | 37,466 | 3,198 | 535 |
| early drivers 1/2.5 um, 5 x 5 um MIM on each early line | 29,238 | 3,029 | 521 |
| as above, late drivers also cut to 6/20 um | 29,582 | 2,923 | 440 |
| early drivers 2/5 um, 7 x 7 um MIM | 28,492 | 3,229 | 654 |

Smaller drivers alone help only in part, because a light line is still a stiff node. A defined load
on the early lines is what removes the ringing, and the late drivers make no difference.

## Fix

The early chains now use 0.5/1.2, 0.7/1.7 and 2/8 um stages at L = 0.15, and each of the four early
lines carries a 7 x 7 um MIM capacitor (about 0.1 pF). An early edge then takes about 0.2 ns at
ff_cold and 0.4 ns at ss_cold. The slower early fall ate into the early lead at ff_cold (0.36 ns),
so the four delay inverters of the late path go from L = 0.6 to L = 0.75, which brings the lead
back to 0.60 ns. The late lines keep their drivers. The 5 fF wire estimates in the early chains are
dropped along with the big drivers they belonged to.

## Results

The 25-clock record, with the same deck and options as above:

| Run | Corner | Iterations | Time points | Rejected |
|---|---|---|---|---|
| landed clock generator | ff_cold | 49,512 | 3,924 | 764 |
| new clock generator | ff_cold | 28,018 | 3,172 | 649 |
| landed clock generator | tt | 14,289 | 2,555 | 440 |
| new clock generator | tt | 14,099 | 2,560 | 474 |

The clock rows, each from `signoff sim signoff/modulator.toml clockgen --corner C` (the landed cell
at tt and ss_cold from the same bench deck run by hand with the same cells):

| Corner | Cell | nonoverlap_min_ns | nonoverlap_max_ns | early_lead_min_ns | window_ns | clockgen_power_uw |
|---|---|---|---|---|---|---|
| tt | landed | 0.867 | 0.912 | 0.721 | 24.09 | 163.1 |
| tt | new | 0.906 | 0.938 | 0.889 | 24.09 | 165.5 |
| ss_hot | landed | 1.223 | 1.288 | 1.064 | 23.73 | 133.5 |
| ss_hot | new | 1.276 | 1.337 | 1.281 | 23.72 | 138.7 |
| ss_cold | landed | 1.264 | 1.324 | 1.052 | 23.68 | 121.1 |
| ss_cold | new | 1.319 | 1.396 | 1.268 | 23.67 | 127.5 |
| ff_cold | landed | 0.628 | 0.662 | 0.485 | 24.33 | 195.4 |
| ff_cold | new | 0.652 | 0.671 | 0.596 | 24.33 | 193.7 |

The limits are 0.5 and 1.5 ns on the non-overlap, 0.3 ns on the early lead and 21 ns on the window.
The tightest margin was then the non-overlap at ss_cold, 0.10 ns under its limit, where the slower
early rise adds to the gap. With resonator1 on the lines as drawn it is 0.025 ns (next section).

Every clock row holds at the four corners. The chain's power at tt on the 25-clock record went from
3.850 to 3.847 mW, because the capacitors add less than the smaller early drivers save in their
own capacitance. The clockgen bench, which also loads each early line with 50 fF of wire, reads 2.4 uW
more at tt (165.5 against 163.1 uW).

The ideal phase lines take 24,608 iterations on the same record, so about 3,400 are still spent on
the clock generator's account. The latch and latchb lines are light as well, and one 108-iteration
point a clock sat on their edge, but a scratch copy with a 5 x 5 um MIM capacitor on each of them
took 28,831 iterations, so the rest is not there.

## Phase lines past the rails

The early lines now stay closer to the rails. In the clockgen bench at ff_cold their overshoot over
vddd fell from 64 to 25 mV and their dip below ground from 23 to 12 mV, and with the early lines'
wire removed, as in the chain, from 72 to 35 mV and from 25 to 17 mV. The late lines are unchanged
(44 mV over vddd and 19 mV under ground on the bench).

`signoff sim signoff/modulator.toml stress --corner ff_cold` still misses device_voltage, with
vmax_v at 2.059 V against 1.98 V. The boosters' first inverter on the early lines now reads 2.002 V
from gate to source, against 2.074 V on the cells of the input-switch stress note. The largest figure moved to M2 of the
booster on ph2, a late line, where ph2 dips below ground with vddd at its full 1.98 V. The next
section shows that most of that dip is an error of the integration.

### What the stress figure at ff_cold is made of

Later copies of the ff_cold stress deck, with current probes on every load of the late lines and
each line's extremes printed per run, read vmax_v at 2.051 V on the booster's M2, from ph2 at
-71 mV in run 2. That dip sits on one time point. ph2 falls from 0.371 to -0.071 V across a single
71 ps step at the foot of its edge, whose own time constant is about 7 ps (about 20 ohm of driver
into 0.35 pF), and afterwards the current into every load alternates by about 150 uA from step to
step while the line sits at 0 V. That is the trapezoidal rule ringing, and no load draws the charge.
The depth follows the step that lands on the edge, not the supply order. Edges whose last step was
60 to 80 ps dip by 25 mV on average, those with 20 to 40 ps by 0.1 mV, and once the run is periodic
the same step lands on every edge, so runs 0 and 1 also read -55 mV on ph2 with vddd at its full
level. An earlier reading of this section, that the late lines dip only while vddd ramps, was
wrong. The input switch's gate dip (-45 mV, 2.025 V on M2 and M9) is the same error at the foot of
ph1's opening edge.

The same deck with `.option trtol=1` added reads vmax_v at 2.026 V, and with gear integration at
2.025 V (booster M1 drain to source and M3 gate to source). Both agree on what is left, which is
real coupling through the gate-drain capacitance of each stage that drives a node:

| Node | Past the rail | Cause | Sets |
|---|---|---|---|
| booster's first inverter output (inb) | +45 mV | ph2 rising through M1 and M2 | booster M1 drain to source, M3 gate to source, 2.025 V |
| ph1, ph2 | +32 mV, -14 mV | the clock generator's 12/40 um output stage at the start of each edge | booster M1 gate to source, 2.012 V |
| input switch ctl | +42 mV | ph1 rising through M10 | input switch M6, M7 and M10 drain to source, 2.000 V |
| input switch gate | -13 mV | follows ph1 down through M9 | input switch M2 gate to source, 1.993 V |

With vddd at 1.98 V, every one of these kicks breaks the rule. A 0.15 pF MIM capacitor from inb to
vssd in the booster brought inb's kick down to 13 mV in a gear run of the stress deck, but the
worst figure stayed at 2.013 V on the line's own overshoot, and in `signoff sim clockgen` it cut
the early lead at ss_cold from 1.264 to 0.788 ns and at ff_cold from 0.597 to 0.426 ns and raised
the vddd power at ff_cold from 388 to 430 uW, so it was dropped. Halving the late pre-drivers
(2.5/8 to 1.2/4 um) took the line's overshoot from 32 to 28 mV only (vmax_v 2.016 V in a gear run).
No sizing tried keeps every switching node inside the rails at ff_cold, and device_voltage stays
pending there.

The stress bench now sets trtol=1. `signoff sim signoff/modulator.toml stress --corner C` then reads
2.026 V at ff_cold (booster M1 drain to source) and 1.980 V at ss_cold, where the default tolerance
read 1.820 V. At ss_cold the figure is M9 of the input switch from drain to source at the opening
edge, the peak that the input-switch stress note found at 1.952 V in a scratch transient with finer
steps. The default steps over it, and the row holds there by 0.3 mV. tt and ss_hot read 1.880 and
1.900 V, so the two cold corners that the row runs at still carry the largest figures. Each corner
took about 22 minutes with other runs beside it.

## With resonator1 as drawn on the lines

The clockgen bench used to hang resonator1's share of the load on the lines as schematic switches
and cmfb cells with the same wire estimates as everywhere else. The drawn resonator1's extraction
carries 176 to 213 fF of its own wiring on each of ph1, ph1b, ph2 and ph2b and 94 to 156 fF on each
boosted line, so the bench now instantiates resonator1 from its extraction, biased by the bias cell
and loaded by resonator2's input branch, and measures after 20 clocks, once its cells have reached
their working common mode. `signoff sim signoff/modulator.toml clockgen --corner C --samples 0`,
the old bench on the cells before the input switch gained M10 (input switch turn-on note), the new
bench on this revision's cells. With the new bench, M10 moves these figures by 5 ps at most.

| Corner | Bench | nonoverlap_min_ns | nonoverlap_max_ns | early_lead_min_ns | window_ns | nonoverlap_switch_min_ns |
|---|---|---|---|---|---|---|
| tt | old | 0.903 | 0.936 | 0.881 | 24.09 | 0.766 |
| tt | new | 0.933 | 1.011 | 0.884 | 23.99 | 0.834 |
| ss_hot | old | 1.272 | 1.335 | 1.270 | 23.72 | 1.091 |
| ss_hot | new | 1.331 | 1.426 | 1.271 | 23.59 | 1.183 |
| ss_cold | old | 1.315 | 1.395 | 1.260 | 23.67 | 1.157 |
| ss_cold | new | 1.388 | 1.475 | 1.264 | 23.54 | 1.259 |
| ff_cold | old | 0.652 | 0.669 | 0.591 | 24.33 | 0.552 |
| ff_cold | new | 0.668 | 0.733 | 0.597 | 24.26 | 0.604 |

Every clock row still holds, but the heavier late lines widen the gaps, and the non-overlap at
ss_cold is now 0.025 ns under its 1.5 ns limit. The non-overlap runs from 0.67 ns at ff_cold to
1.48 ns at ss_cold, a ratio of 2.2 inside a window whose ends are a ratio of 3 apart, so shorter
delays in the non-overlap path could centre it (about 1.38 ns at ss_cold for 0.63 ns at ff_cold);
that was not done here. The boosted lines' levels are in the booster note.

