# Boosters for the switches at vcm and the virtual grounds

The switches whose terminals sit at vcm or at an OTA virtual ground are single LVT NMOS devices
(bswitch_r1 in resonator1, bswitch in resonator2). Their gates hang on four boosted lines, one for
each of ph1, ph1e, ph2 and ph2e, and each line comes from one booster (xschem/booster.sch) shared by
both resonators. A boosted line rests at vcm and rises to about vcm + 0.8 vddd while its phase is
high. With the drawn resonator1's wiring on the lines an on switch gets 1.13 to 1.28 V of gate drive
at ss_cold (1.34 to 1.40 V on the estimated loads before), and an off switch sits at zero
gate-source voltage.

## How it works

The booster capacitor C1 has the line on one plate. Two inverters from in drive its other plate
(bot) between vssd and vddd. While in is low, bot is at 0 V and the hold NMOS M5 ties the line to
vcm. M5's gate is the partner booster's line (ph1 pairs with ph2, ph1e with ph2e), which is high
while this line is low, and both rest at vcm through the non-overlap. When in rises, the partner
line has already fallen back to vcm, so M5 is off and the line floats. bot then rises by vddd and
lifts the line by vddd times C1 / (C1 + Cline). When in falls, bot takes the same charge back and
the line returns to vcm. The boost charge comes from vddd through bot, and vcm only tops up what
leaks, so the lines draw no net charge from the divider each clock.

For example, at tt the ph1e line rests at 0.896 V and rises to 2.140 V, a step of 1.24 V or 0.69
vddd, within 0.39 ns of ph1e crossing half supply (clockgen bench with the drawn resonator1).

| Pin | Direction | Description |
|---|---|---|
| in | in | phase line from the clock generator, vddd level |
| line | out | boosted line, vcm while in is low, about vcm + 0.8 vddd while in is high |
| hold | in | the partner booster's line |
| vcm | inout | rest level of the line |
| vddd, vssd | supply | inverters and bottom plate |

## Sizes

The four lines do not carry the same load. The ph1e and ph2 lines carry 8 bswitch_r1 and 8 bswitch
gates and 100 fF of wire, about 0.22 pF when boosted (taken from the step at tt). The ph1 and ph2e
lines carry half the switches and the same wire, about 0.16 pF. One cell serves all four, and C1 was
sized at four times the heavier load. On those estimated loads the heavier lines rose by 0.78 to
0.83 vddd over the corners, and the lighter ones by 0.83 to 0.87 vddd.

The drawn resonator1 adds its own wiring: its extraction puts 154 fF on the ph2 line, 156 fF on
ph1e, 135 fF on ph1 and 94 fF on ph2e, 47 fF of it between ph1 and ph2. C1 is then about 2.4 times
the heavier load, and with resonator1 from its extraction in the clockgen bench the heavier lines
rise by 0.63 to 0.72 vddd over the corners and the lighter ones by 0.69 to 0.79 vddd. C1 stays as drawn: at ss_cold
the ph2 line still gives its switches 1.13 V of gate drive, 0.40 V above the gate voltage at which
a boosted switch keeps 1 % of its on conductance, and every row that those switches serve is met
(impulse, delay_step, chain). A larger C1 would raise the lines at ff_cold back towards the 1.69 V
over vcm of the device-voltage budget below, and would add to the vddd power, which already runs
past its 0.3 mW target (clock generator power note).

| Device | Size | Reason |
|---|---|---|
| M1, M2 | 2/0.15, 5/0.15 | first inverter, about 10 fF on the phase line |
| M3, M4 | 8/0.15, 20/0.15 | drive bot, so the line is up within 0.37 ns and down within 0.31 ns at ss |
| C1 | cap_mim_m3_1, 21 x 21 um, 0.9 pF | four times the heavier line's load |
| M5 | nfet_01v8, 1/0.15 | regular threshold, so it leaks little while the line is boosted |
| C2 | 20 fF | bottom plate to substrate, which the kit's MIM model leaves out |

## Device voltages

The highest line is ph2e at ff_cold. On the estimated loads it stayed at or above 2.547 V over its
boost (clockgen bench; 2.368 V with resonator1 as drawn), and its peak in the scratch run below,
which carried only the estimated loads, is 2.58 V, 1.69 V above vcm, so its switches see at most
1.69 V from gate to source. The 0.14 V kick of the virtual ground at the start of ph2 lands on this
line's switches and takes them to about 1.83 V, which leaves 0.15 V for overload. M5 sees the same
1.69 V from gate to source while it holds, and from drain to source while its own line is boosted.
The line's drains (M5) sit up to 2.58 V above the substrate, which the kit's junction rating covers.
The inverters do not stay within 1.98 V at ff_cold: the stress bench reads 2.046 to 2.062 V on their
first stage (M1, gate to source), because the early phase lines that drive them swing past vddd and
below ground at their edges (input-switch stress note). M5 reads at most 1.68 V there.

These peaks come from a scratch transient at ff_cold (clock generator, boosters and the bswitch
loads only, not a project bench) with vddd ramped over 10 us and the lines starting at 0 V. Over the
ramp and the microsecond after it, no line came more than 1.69 V from vcm or more than 1.68 V from
its partner, the lowest line voltage was -0.02 V, and vcm dipped to 0.85 V while the holds lifted
the lines from 0 V. The stress bench (device_voltage) covers the clocked, overload and power-up cases.

## Timing at the switch thresholds

A boosted NMOS at vcm stops conducting only when its line falls to about vcm + 0.6 to 0.7 V, late on
the falling edge, while the transmission gates on the plain lines stop early on theirs. The clockgen
bench therefore measures the lead and the non-overlap where each switch actually opens or closes.
Three replicas off the lines (a bswitch_r1, and a tgate_r1 with only its NMOS or only its PMOS
driven), each with its terminals 10 mV either side of 0.9 V, sweep their gate during the run. The
gate voltage at which each keeps 1 % of its on conductance (at the line's own high level for the
boosted switch, at vddd or 0 V for the gates) is its threshold. The figures are the times at which
the loaded lines cross those voltages.

| Threshold | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| boosted switch, ph1e line (V) | 1.53 | 1.52 | 1.63 | 1.55 |
| transmission gate NMOS (V) | 1.49 | 1.38 | 1.47 | 1.55 |
| transmission gate PMOS (V) | 0.51 | 0.55 | 0.31 | 0.44 |

With the real loads the plain lines got lighter and faster than the 1.5 pF the clock generator was
first sized for, and a boosted switch opens 0.12 to 0.2 ns after its booster's input crosses half
supply. With the earlier delay lengths, ff_cold gave 0.40 ns of non-overlap, 0.32 ns at the switch
thresholds and an early lead of 0.34 ns at the thresholds (runs with the real loads at the same
corner). The clock generator's feedback inverters (xf1a, xf1b, xf2a, xf2b) went from L = 0.15 to 0.6
and its four lead inverters from L = 0.5 to 0.6. The lead is set by the ph1e line's switches against
the ph1 NMOS gates, which open first among the late switches.

## Results

Runs are `signoff sim signoff/modulator.toml clockgen --corner C --samples 0` on this revision,
with resonator1 on the lines from its extraction (clock generator edges note).

| Figure | tt | ss_hot | ss_cold | ff_cold | Target |
|---|---|---|---|---|---|
| nonoverlap_min_ns (half supply) | 0.933 | 1.331 | 1.388 | 0.668 | 0.5 |
| nonoverlap_max_ns (half supply) | 1.011 | 1.426 | 1.475 | 0.733 | 1.5 |
| nonoverlap_switch_min_ns | 0.834 | 1.183 | 1.259 | 0.604 | 0.5 |
| early_lead_min_ns (switch thresholds) | 0.884 | 1.271 | 1.264 | 0.597 | 0.3 |
| window_ns | 23.99 | 23.59 | 23.54 | 24.26 | 21 at ss_hot |
| ph1e and ph2 line high (V) | 2.139, 2.093 | 2.059, 2.021 | 2.066, 2.026 | 2.205, 2.151 | |
| ph1 and ph2e line high (V) | 2.187, 2.279 | 2.098, 2.178 | 2.101, 2.180 | 2.262, 2.368 | |
| line low, all four (V) | 0.896 to 0.903 | 0.896 to 0.903 | 0.897 to 0.903 | 0.896 to 0.903 | |
| line_up_max_ns | 0.39 | 0.54 | 0.58 | 0.29 | |
| line_down_max_ns | 0.36 | 0.52 | 0.50 | 0.25 | |
| power_uw (everything on vddd) | 329 | 273 | 259 | 388 | 300 at tt |

On the estimated loads before, the ph1e and ph2 lines rose to 2.35 V at tt, 2.24 V at ss_hot and
ss_cold and 2.45 V at ff_cold, and the bench read 232 uW at tt.

A line's high level is the lowest it reaches over two boosts, and its low level the highest it
reaches late in the partner's phase. line_up_max_ns and line_down_max_ns run from the booster's in
crossing half supply to the line settling within 5 % of its swing.
