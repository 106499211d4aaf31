# Clock generator power

The clockgen bench now loads every phase line as the modulator does. The four boosters drive their
bswitch gates and 100 fF of wire each. The plain lines carry the booster inputs, the transmission
gates, the input switches, the cmfb cells and the dac, with 50 fF of wire each. Everything on vddd
(clock generator, boosters, input bootstrap and the dac's select logic) draws 232 uW at tt, within
the 0.3 mW budget for the clock generator, boosters and input bootstrap.

| Corner | power_uw | clockgen_power_uw | booster_power_uw | bootstrap_power_uw | dac_logic_power_uw |
|---|---|---|---|---|---|
| tt | 232 | 162 | 61 | 5.0 | 4.7 |
| ss_hot | 190 | 133 | 50 | 4.0 | 3.9 |
| ss_cold | 176 | 120 | 48 | 3.7 | 3.5 |
| ff_cold | 278 | 194 | 73 | 5.9 | 5.7 |

Each figure is the average over one clock period in
`signoff sim signoff/modulator.toml clockgen --corner C --out build/sim-clockgen-C`. At ss_cold the
input switch's gate rose only to 1.04 V in that run (input_gate_high_v), so its bootstrap figure
there is low.

The 860 uW that the bench used to report at tt (697 to 1040 uW over the corners) came from 1.5 pF
on each of the eight phase lines, which is more than the real lines carry. The clock generator's
output drivers are still sized for 1.5 pF, so they switch more of their own capacitance than the
lines need. Smaller drivers would save part of the 162 uW, and would slow the edges that set the
non-overlap and the early lead.
