# Clock generator power

The clockgen bench loads every phase line as the modulator does. resonator1 sits on the lines as
drawn, from its extraction, with its switches, cmfb cells, input switches and the wiring inside it.
resonator2's share is its cells' switches and cmfb cells, and the dac and comparator are the cells
themselves, with 100 fF of wire on each boosted line and 50 fF on each plain one. Everything on vddd
(clock generator, boosters, input bootstrap and the dac's select logic) draws 329 uW at tt, and the
first three together 324 uW, past the plan's 0.3 mW target for them. The modulator's power row (4 mW
at tt, from the chain) is a separate figure and still holds.

| Corner | power_uw | clockgen_power_uw | booster_power_uw | bootstrap_power_uw | dac_logic_power_uw |
|---|---|---|---|---|---|
| tt | 329 | 227 | 85 | 12.5 | 4.7 |
| ss_hot | 273 | 189 | 70 | 10.1 | 3.9 |
| ss_cold | 259 | 177 | 68 | 9.5 | 3.5 |
| ff_cold | 388 | 267 | 100 | 15.3 | 5.7 |

Each figure is the average over one clock period in `signoff sim signoff/modulator.toml clockgen
--corner C --samples 0` on this revision's bench and cells. Before resonator1 came in as drawn, the bench
held resonator1's switches and cmfb cells as schematics with the same wire estimates and read
242 uW at tt (167 clock generator, 65 boosters, 5.0 bootstrap, 4.7 dac logic; 187 to 285 uW over
the corners). The extraction adds 176 to 213 fF to each of ph1, ph1b, ph2 and ph2b and 94 to 156 fF
to each boosted line, which accounts for the 60 uW more in the clock generator at tt (about 0.77 pF
at 1.8 V and 20 MHz is 50 uW) and for the 19 uW more in the boosters.

An earlier version of this note read the input switch's gate at ss_cold as rising only to 1.04 V.
That was the bench's window, which opened 2 ns after ph1 rose, while the bootstrap takes longer
than that to lift the gate at ss_cold (input switch turn-on note). The bootstrap's power at
ss_cold is therefore not low for that reason.

The 860 uW that the bench used to report at tt (697 to 1040 uW over the corners) came from 1.5 pF
on each of the eight phase lines, which is more than the real lines carry. The clock generator's
output drivers are still sized for 1.5 pF, so they switch more of their own capacitance than the
lines need. Smaller drivers would save part of the 227 uW, and would slow the edges that set the
non-overlap and the early lead.
