# Input switch turn-on

The bootstrapped input switch (xschem/input_switch.sch) samples the IF onto resonator1's input
branch during ph1. Its gate has to rise to about the input plus vddd soon after ph1 rises, so
that the branch tracks the input for most of the phase.

## Failing case

With resonator1 from its extraction in the clockgen bench, the input switch's gate at ss_cold sat
near 1.0 V for the first 12 ns of ph1 and reached its boosted 2.28 V only about 15 ns after ph1
rose, leaving 8 ns of the 23.5 ns phase. The bench now prints that time as input_gate_on_ns (ph1
at half supply to the gate at 90 % of its level late in ph1). `signoff sim
signoff/modulator.toml clockgen --corner C --samples 0`, with the input at 0.9 V:

| Corner | input_gate_on_ns |
|---|---|
| tt | 1.34 |
| ss_hot | 2.34 |
| ss_cold | 14.78 |
| ff_cold | 0.87 |
| ss_cold_lowrc (crossing) | 15.72 |
| sf_cold (crossing) | 6.99 |
| fs_cold (crossing) | 4.08 |
| tt_hot_lowv (crossing) | 1.60 |

The same deck at ss_cold, run by hand with the input at 1.15 V and at 0.65 V, read 14.39 and
15.30 ns. The switch closed within the phase in every run above, so the chain at ss_cold sampled
its input, but 8 ns of margin at the slowest corner leaves little for mismatch. The bench had
shown the same slow start before resonator1 came in as drawn, as a gate of 1.0 V in a window
that opened 2 ns into ph1 (input_gate_high_v), which the clock generator power note had read as a
low boost.

## Cause

A deck of the failing run, with the switch's nodes saved, shows it at ss_cold. As ph1 rises, M9
lifts the gate to about 0.96 V, a threshold under vddd. For M5 to pass the top plate (1.9 V) to the
gate, ctl must fall, and the only path down is M6, a PMOS on onb, which stops about a PMOS
threshold above its gate at 0 V: ctl stays at 0.99 to 1.1 V for 10 ns. M7 would pull ctl to the
bottom plate, but its gate is the switch's gate, still at 1.0 V, and M8, which holds ctl at the top
plate, is partly on while the gate is low. M5 then sees about 0.9 V from source to gate and lifts the gate
slowly, until M7 and M4 turn on and the loop closes in the last 3 ns.

## Fix

M10, an NMOS of 1/0.15 driven by ph1 itself, pulls ctl to the bottom plate as ph1 rises, as in the
usual bootstrapped switch. With ph1 high it holds ctl at the bottom plate, where M7 holds it too,
and as ph1 falls it turns off before M8 lifts ctl back to the top plate. M10 is also drawn into
resonator1's input switches (layout/resonator1.tcl, one device in the row), and resonator1's
configuration passes DRC and LVS with it.

## Results

`signoff sim signoff/modulator.toml clockgen --corner C --samples 0` with the new cell. The row
input_switch_turn_on now holds input_gate_on_ns to 5 ns at every corner.

| Corner | input_gate_on_ns before | after |
|---|---|---|
| tt | 1.34 | 0.76 |
| ss_hot | 2.34 | 1.18 |
| ss_cold | 14.78 | 1.46 |
| ff_cold | 0.87 | 0.53 |
| ss_cold_lowrc (crossing) | 15.72 | 1.40 |
| sf_cold (crossing) | 6.99 | 1.28 |
| fs_cold (crossing) | 4.08 | 1.13 |
| tt_hot_lowv (crossing) | 1.60 | 0.96 |

Other figures of the cell on the same revision:

- switch_ron at ss_cold: the input switch reads 119 to 124 ohm over 0.65 to 1.15 V, against 121 to
  126 ohm before.
- stress: M10 reads at most 2.000 V from drain to source and 1.989 V from gate to drain at ff_cold,
  the same as M6 and M7, which share its drain and source. vmax_v stays 2.052 V at ff_cold (set by
  the booster's M2, device_voltage pending) and reads 1.820 V at ss_cold (M9, drain to source),
  against 1.811 V before.
- delay_step at tt and ss_cold: dm_stability 0.0096 and 0.060 %, cell_common_mode 17.4 and
  15.1 mV, vcm_accuracy 3.8 and 3.5 mV, all within their rows as before.
- The vddd power at tt rises by 1.7 uW (bootstrap 12.5 against 11.6 uW, clock generator power note).
