# Device voltages of the input switch and the boosters

The IF input switch (xschem/input_switch.sch) is a bootstrapped NMOS. While ph1 is low, M3 holds
the bottom plate of C1 at vssd and M2 charges its top plate to vddd. When ph1 rises, M6 pulls ctl
down to the bottom plate, M5 joins the top plate to the gate, and M4 lifts the bottom plate to the
input, so the gate of M1 rides about 0.9 vddd above the input. When ph1 falls, M9 (gate at vddd)
returns the gate into ph1 itself, M8 pulls ctl back to the top plate and M3 pulls the bottom plate
down again.

No device of the macro may see more than 1.98 V from gate to source, gate to drain or drain to
source at any corner, in a 1.5 FS overload or at power-up in either supply order. A boosted gate
may sit above the supply only while its channel is inverted.

## Bench

benches/stress.sp holds two input switches with the 450 fF sampling capacitor of delay_sum_r1
behind each and the ph2 short between them, the clock generator fed from a 20 MHz clock through
50 ohm with 200 ps edges, and the four boosters with the switches and wire of the modulator's
lines, taking vcm from vcm_divider. The IF comes in through 50 ohm on each side. It makes three
runs:

| Run | Supplies | Input on each side |
|---|---|---|
| 0 | both up in 1 us | 0.9 V, then four clocks each at 1.15, 0.65, 1.275 and 0.525 V, then a 1.5 FS tone at 5.078 MHz |
| 1 | vdda from 0 us, vddd from 20 us, 10 us ramps, 32 us in all | 1.5 FS tone from the start |
| 2 | vddd from 0 us, vdda from 20 us, as above | 1.5 FS tone from the start |

Every device's terminals are written out in the deck, and its figures are the largest magnitudes
over both sides (both switches, all four boosters) and all three runs. The largest of them all is
vmax_v. A corner takes about 20 minutes on the shared machine.

## Results on the landed cell

`signoff sim build/stress.toml stress --corner C` runs, with stress added as a bench and a scratch
row on vmax_v at 1.98 V (schematics of this revision, M9 still 4/0.15). Figures in volts.

| Device | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| input switch, largest (device) | 1.884 (M2 gs, M9 gd) | 1.817 (M9 ds) | 1.976 (M9 ds) | 2.007 (M2 gs, M9 gd) |
| input switch M3 gs, M6 gs and ds | 1.812, 1.812, 1.809 | 1.631, 1.631, 1.626 | 1.635, 1.635, 1.634 | 1.993, 1.993, 1.993 |
| input switch M9 ds | 1.795 | 1.817 | 1.976 | 1.748 |
| booster, largest (device) | 1.898 (M1 gs) | 1.722 (M2 gs) | 1.759 (M1, M2 gd) | 2.074 (M1 gs) |
| booster M5, largest | 1.565 | 1.442 | 1.448 | 1.682 |
| vmax_v | 1.898 | 1.817 | 1.976 | 2.074 |

The rule held at tt and ss_hot. At ss_cold it held by 4 mV, on M9 from drain to source, and it
failed at ff_cold, where vddd itself is 1.98 V.

## M9 at the opening edge

When ph1 falls, the clock generator takes the on line to ground within about 0.3 ns, while the gate
still sits at the input plus the boost. Until M9 has emptied the gate, its drain-source voltage is
the whole gate voltage less whatever is left on the line. At ss_cold M9 is slowest against the
driver, so this is where it peaks. In a scratch transient at ss_cold (clock generator and both
switches, input held at 1.275 V) M9 reached 2.003 V, more than in the bench, which holds each
extreme for four clocks only and also hangs the boosters on ph1.

M9 is therefore widened from 4/0.15 to 8/0.15 with four fingers, so that the gate follows the line
down. In the same scratch transient M9 then peaked at 1.952 V. The on-resistance moves by 0.5 ohm
at most (table below). The sampled plate settled to 0.5 mV of the input
within 4.5 ns of ph1 rising, against a 23.6 ns window, with either size at ss_cold. resonator1's
drawing follows the cell, and `signoff run signoff/resonator1.toml --only lvs,drc` passed with 254
devices matched and no DRC violation in either cell.

| Device | ss_cold | ff_cold |
|---|---|---|
| input switch, largest (device) | 1.880 (M9 ds) | 2.017 (M2 gs, M9 gd) |
| input switch M9 ds | 1.880 | 1.689 |
| vmax_v | 1.880 | 2.062 (booster) |

These are the same `signoff sim` runs on the widened cell. tt and ss_hot were not rerun with it. At
ff_cold the gate's dip below ground grew from 27 to 37 mV, which M2 and M9 carry, and the widened M9
does not change the verdict there.

## Why ff_cold fails

With the switch open, M2, M3, M5, M6, M7, M8 and M9 each hold the full vddd across one pair of
terminals (gate at 0 V against vddd, ctl and the top plate at vddd against the bottom plate at
0 V). At 1.98 V that leaves no room at all, so every edge that carries a node a few millivolts past
a rail breaks the rule:

- ph1b rises to 1.993 V and ph1 dips 9 mV below ground at their own edges, before the switch has
  moved. That sets M3 and M6 at 1.993 V and M9's gate to source at 1.989 V.
- The gate of M1 dips 27 mV below ground just after the opening edge, as the gate and the bottom
  plate fall together. That sets M2's gate to source and M9's gate to drain at 2.007 V. In a
  scratch copy of the bench that kept its waveforms, the dip was largest in run 2 while vdda was
  still ramping. At tt the gate goes as low as -84 mV, which the 1.8 V supply leaves room for.
- The boosters' inputs are the early phase lines. ph1e and ph2e carry only the boosters and 50 fF
  of wire, and they overshoot vddd by up to 0.094 V, which puts 2.074 V on the booster's first
  inverter (M1, M2) and 2.036 V on its output stage (M3, M4).

All of this is ringing of the clock generator's outputs and coupling at the switch's own edges.
No bias or steady state goes past the supply. The boosted lines stay within 1.68 V of vcm and of
each other, as the booster note found.

The design review's 2.22 V (R4, gate to drain at 1.15 V and ff_cold) was found before the rework
that returns the gate into ph1. The bench does not reproduce it on the landed cell.

## What is left at ff_cold

An unlanded edit had also swapped M6's drain and source. That does nothing, since M6 has one finger
and is symmetric, so the swap was dropped.

Holding ff_cold to 1.98 V takes clock lines that stay within the rails, so the fix belongs in the
clock generator's output stages and the early lines' load, or in the rule's allowance for edges at
the top supply. Neither is in the input switch.

## On-resistance

switch_ron measured the switch's drop with 10 uA drawn, about 1.2 mV, which is the size of the
transient's own error at the default reltol. At ss_hot and ss_cold the run stopped with a time step
too small, and with a 0.5 ns step limit it read 149 to 206 ohm at ss_hot, which was noise. The bench
now draws 100 uA (12 mV of drop) and tightens reltol to 1e-5 for the transient, and it runs at every
corner.

| Corner | Old bench, M9 4/0.15 | New bench, M9 4/0.15 | New bench, M9 8/0.15 |
|---|---|---|---|
| tt | 120.7 to 124.1 | 120.6 to 124.1 | 120.8 to 124.4 |
| ss_hot | time step too small | 171.9 to 179.6 | 172.1 to 180.1 |
| ss_cold | time step too small | 119.3 to 123.9 | 119.6 to 124.3 |
| ff_cold | 87.5 to 88.8 | 87.5 to 88.9 | 87.6 to 89.0 |

The figures are in ohm, lowest to highest over the 0.65, 0.9 and 1.15 V levels, from `signoff sim`
switch_ron runs.
