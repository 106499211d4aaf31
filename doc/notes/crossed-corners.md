# Crossed corners

The locked corners pair slow with hot or cold at 1.62 V and fast with cold at 1.98 V. The
specification's ranges also allow the crossings below, which were run with `signoff sim` on a
scratch copy of the project whose limits file had these corners added (never committed). Supply and
temperature are written as vdd and temp, vddd follows vdd, and R and C follow the process unless
named.

| Crossing | Process | vdd | temp | R and C |
|---|---|---|---|---|
| sf_cold | sf | 1.62 V | -40 C | high |
| fs_cold | fs | 1.62 V | -40 C | high |
| ff_hot_lowv | ff | 1.62 V | 85 C | low |
| ss_hot_highv | ss | 1.98 V | 85 C | high |
| tt_hot_lowv | tt | 1.62 V | 85 C | nominal |
| ss_cold_lowrc | ss | 1.62 V | -40 C | low |
| ff_cold_highrc | ff | 1.98 V | -40 C | high |

## What was run
ota_ac, headroom, startup and comparator ran earlier at all seven crossings, and their rows below
come from those runs. impulse, delay_step, clockgen and switch_ron then ran at all seven crossings,
and stress at the two crossings at 1.98 V (ss_hot_highv and ff_cold_highrc), each as
`signoff sim signoff/modulator.toml BENCH --corner C --samples 0 -j 1` at revision 33b4461. At
that revision the modulator configuration simulated schematics with wire estimates, resonator1 and
its ota included, so every figure here is on the schematic.

stress was not run at the five crossings at 1.62 V. A run takes about 20 minutes, and at 1.62 V
the supplies sit 0.36 V below the 1.98 V limit, where the present cell read 1.880 V at ss_cold
(input-switch stress note). device_voltage is therefore open at those five crossings, not met.

| Bench | Row and limit | Worst crossing | Figure | Verdict |
|---|---|---|---|---|
| ota_ac | ota_phase_margin_all, 60 deg | ss_cold_lowrc | 60.1 deg (ota), 66.0 dB gain (ota_small at ff_hot_lowv) | met |
| headroom | ota_headroom, 100 mV | tt_hot_lowv | 27 mV on M7; 28 mV at ss_hot_highv, 35 mV at ff_hot_lowv, 94 mV at sf_cold, 98 mV at fs_cold | missed |
| startup | bias_startup, 5 us | ss_hot_highv | 0.54 us | met |
| comparator | comparator rows, 5 ns and 2 mV | ss_cold_lowrc | 1.71 ns decision, 0.15 mV kickback; the moving-input case took the next clock everywhere (comparator before its equaliser, comparator note) | met, moving case missed then |
| impulse | resonator_impulse, 2 % | ss_hot_highv | 2.45 % (resonator1), resonator2 2.02 % at ff_hot_lowv | missed at ss_hot_highv and ff_hot_lowv |
| delay_step | dm_stability, 10 % | ss_cold_lowrc | 2.38 % (resonator2's delay_unit) | met |
| delay_step | cm_stability, 10 % | sf_cold | 0.086 % | met |
| delay_step | cell_common_mode, 20 mV | ff_hot_lowv | 26.7 mV, 20.6 mV at tt_hot_lowv | missed at both |
| delay_step | vcm_accuracy, 10 mV | ff_hot_lowv | 10.56 mV, 10.32 mV at tt_hot_lowv | missed at both |
| delay_step | settling target 0.3 % (no row) | ss_hot_highv | 0.381 % in ph2, 0.275 % in ph1 | ph2 past the target at four crossings |
| clockgen | clock_nonoverlap_min, 0.5 ns | ff_cold_highrc | 0.63 ns | met |
| clockgen | clock_nonoverlap_max, 1.5 ns | ss_cold_lowrc | 1.32 ns | met |
| clockgen | clock_early_lead, 0.3 ns | ff_cold_highrc | 0.48 ns | met |
| clockgen | clock_transfer_window, 21 ns | ss_cold_lowrc | 23.68 ns | met |
| switch_ron | no row | ss_cold_lowrc | 2628 ohm (tgate at 0.9 V) | no limit |
| stress | device_voltage, 1.98 V | ss_hot_highv | 2.090 V (booster M2 gate-source), 2.064 V at ff_cold_highrc | missed at both, not run at 1.62 V |

The bias bench first failed at every crossing because its expected OTA currents were still those of
the first loop's OTA. The bench was corrected (31.5 times iref for resonator1's OTA) and then met at
every crossing and every locked corner.

### Figures at each crossing
Cells 1 and 2 are resonator1's delay_sum and delay_unit, cells 3 and 4 those of resonator2. The
settling figures are the worst over the four cells in clocks 30 to 33.

| Crossing | impulse, resonator1 | impulse, resonator2 | dm overshoot | cm overshoot | cell common mode | vcm error | settling ph2 | settling ph1 |
|---|---|---|---|---|---|---|---|---|
| sf_cold | 1.35 % | 1.43 % | 0.001 % | 0.086 % | 19.5 mV (below) | 2.3 mV | 0.290 % | 0.092 % |
| fs_cold | 1.07 % | 1.03 % | 0.000 % | 0.011 % | 9.4 mV | 7.5 mV | 0.180 % | 0.080 % |
| ff_hot_lowv | 1.65 % | 2.02 % | 0.003 % | 0 % | 26.7 mV (above) | 10.6 mV | 0.347 % | 0.116 % |
| ss_hot_highv | 2.45 % | 1.63 % | 0.003 % | 0.020 % | 14.2 mV | 7.9 mV | 0.381 % | 0.275 % |
| tt_hot_lowv | 1.89 % | 1.72 % | 0.002 % | 0.001 % | 20.6 mV (above) | 10.3 mV | 0.341 % | 0.186 % |
| ss_cold_lowrc | 0.94 % | 1.05 % | 2.38 % | 0 % | 15.4 mV | 2.3 mV | 0.189 % | 0.071 % |
| ff_cold_highrc | 1.21 % | 1.32 % | 0.001 % | 0 % | 2.4 mV | 7.0 mV | 0.322 % | 0.084 % |

| Crossing | non-overlap | early lead | window | input_switch | tgate_r1 | tgate | dac vrefn, vrefp, vcm | vmax_v |
|---|---|---|---|---|---|---|---|---|
| sf_cold | 1.19 to 1.24 ns | 1.03 ns | 23.75 ns | 103 to 106 | 177 to 801 | 443 to 1868 | 209, 769, 941 | not run |
| fs_cold | 1.03 to 1.09 ns | 0.86 ns | 23.92 ns | 115 to 119 | 235 to 433 | 602 to 1112 | 328, 558, 632 | not run |
| ff_hot_lowv | 0.94 to 0.99 ns | 0.84 ns | 24.02 ns | 138 to 144 | 182 to 307 | 452 to 783 | 267, 669, 522 | not run |
| ss_hot_highv | 0.86 to 0.91 ns | 0.72 ns | 24.10 ns | 145 to 150 | 156 to 297 | 397 to 761 | 198, 830, 383 | 2.090 V |
| tt_hot_lowv | 1.07 to 1.12 ns | 0.94 ns | 23.89 ns | 154 to 160 | 228 to 414 | 574 to 1046 | 326, 739, 660 | not run |
| ss_cold_lowrc | 1.26 to 1.32 ns | 1.06 ns | 23.68 ns | 121 to 126 | 278 to 1007 | 711 to 2628 | 324, 737, 1043 | not run |
| ff_cold_highrc | 0.63 to 0.66 ns | 0.48 ns | 24.34 ns | 87 to 88 | 88 to 171 | 221 to 425 | 110, 556, 219 | 2.064 V |

On-resistances are in ohm, lowest to highest over the 0.65, 0.9 and 1.15 V levels. ss_cold_lowrc
gives exactly the ss_cold figures of the switch on-resistance note, so R and C do not enter this
bench. The input switch has its highest on-resistance at tt_hot_lowv, still below the 172 to 180
ohm of ss_hot.

## Common mode when hot at 1.62 V
At ff_hot_lowv and tt_hot_lowv, vcm sits 10.3 to 10.6 mV above 0.9 V at the end of ph1, and
resonator2's two cells rest 19.6 to 26.7 mV above vcm, against 6.8 to 11.2 mV for resonator1's. That
misses vcm_accuracy and cell_common_mode at both crossings. At sf_cold the same two cells rest
19.5 mV below vcm, inside the row by 0.5 mV, so resonator2's common mode spans about 46 mV over the
crossings. The common-mode loops stay well damped everywhere (cm_stability 0.086 % at most).

## Settling and overshoot
resonator1's delay_sum settles to 0.381 % in ph2 at ss_hot_highv and 0.341 % at tt_hot_lowv, and
resonator2's delay_sum to 0.347 % at ff_hot_lowv and 0.322 % at ff_cold_highrc, past the 0.3 %
target that no row gates. ph1 holds within 0.275 % everywhere. At ss_cold_lowrc resonator2's
delay_unit overshoots by 2.38 % in clock 32 and 1.14 % in clock 31 on steps of 0.124 V, where every
other crossing reads 0.003 % or less. That is inside the 10 % of dm_stability, and the same cell's
settling error there is 0.03 %.

## Device voltage at 1.98 V
At both crossings at 1.98 V the booster's input inverter sets vmax_v, as at ff_cold: M2 gate to
source reads 2.090 V at ss_hot_highv and 2.064 V at ff_cold_highrc. The input switch keeps M2 gate
to source and M9 gate to drain at 2.014 to 2.021 V, as at ff_cold. At ss_hot_highv its M1 also
reads 2.083 V from gate to source (the sampled side), against 1.972 V at ff_cold_highrc. The bench
keeps only the largest figure over its three runs, so it does not tell which run or edge sets it.

## Headroom when hot
The headroom row holds resonator1's OTA with its outputs at +-0.28 V per side and asks 100 mV over
Vdsat of every device. At ss_cold it is met (102.8 mV), but when hot the PMOS and NMOS cascodes run
out: M7 keeps 19 mV at ss_hot and 27 mV at tt_hot_lowv, and M8 37 mV at ss_hot. The threshold
voltages fall and the saturation voltages rise with temperature, and the cascode bias does not
follow. At ss_hot the PMOS stack has about 150 mV of margin in all between M5 and M7 at the top of
the swing, so 100 mV on each needs a stack with lower saturation voltages. This case is kept as the
row ota_headroom_hot (ss_hot), pending.

## Impulse
On the schematic resonator2 meets 2 % at six crossings and reads 2.02 % at ff_hot_lowv, and
resonator1 reads 2.45 % at ss_hot_highv and 1.89 % at tt_hot_lowv. In both misses the packet comes
back short two clocks later: the last sample reads -0.976 in resonator1 at ss_hot_highv and -0.980
in resonator2 at ff_hot_lowv, against -1. This is how resonator1 misses at ss_hot (2.64 %, README).
ff_hot_lowv is also where ota_small showed its lowest gain in the earlier ota_ac runs (66.0 dB).
The earlier figures at sf_cold and fs_cold (4.3 % and 3.8 %) were taken with an older ota_small and
resonator1 extracted, and these runs replace them. resonator1's extraction was not run at the
crossings in these runs (see the last section for the runs on the extraction).

## Rows with supply and temperature crossed
Three rows of the project's own now run supply and temperature crossed against each locked corner's
process, R and C (`at = {vdd = [1.62, 1.98], temp = [-40, 85]}`, 16 runs each). `at` moves vdda
only, so vddd keeps its corner's value and split supplies are among the runs.

| Row | Worst run | Figure | Verdict |
|---|---|---|---|
| ota_phase_margin_crossed | ff at -40 C, 1.62 V (ota_small) | 59.86 deg; 59.89 deg on tt there, 60.18 deg on ss; 60.6 deg with ota_small's output capacitors at 5.5 um | met after the change |
| bias_startup_crossed | ff at 85 C, 1.98 V | 0.51 us | met |
| comparator_decision_crossed | ss at -40 C, vdda 1.98 V, vddd 1.62 V | 9.0 ns (4.3 ns at 85 C, 1.4 to 1.7 ns with vdda at 1.62 V); 3.28 ns worst after the comparator's latch moved to vdda | met after the change |

These come from `signoff sim` of ota_ac at tt, ss_hot and ff_cold, startup at all four corners and
comparator at ss_hot and ss_cold, with the rows in the configuration. With vdda above vddd the
preamp's output common mode rises with vdda while the latch's PMOS pair runs from vddd, so the pair
starts nearly off and the decision slows. The regenerative stage now runs from vdda, and only the
set-reset latch and the output inverters stay on vddd (comparator note).

## On the present cells
impulse and delay_step ran again at the crossings on the cells of this revision (ota with its
sinks in 2 um fingers and resonator1 from its extraction, the clock generator with mended early
lines, resonator2's wider bswitch and narrower tgate NMOS, 5 pF on vbn and vbp, 12 pF on vcm). The
impulse runs at sf_cold, fs_cold, ss_cold_lowrc and ff_cold_highrc, and delay_step at ss_hot_highv,
come from the revision before, with the same extracted layout but the earlier ota sinks, clock
generator and switches. Each is a
`signoff sim signoff/modulator.toml BENCH --corner C --samples 0 -j 1` in the scratch copy.

| Crossing | impulse, resonator1 | impulse, resonator2 | cell common mode | vcm error | cm overshoot |
|---|---|---|---|---|---|
| sf_cold | 1.14 % (before) | 1.45 % (before) | 22.1 mV (below) | 3.9 mV | 0 % |
| fs_cold | 1.04 % (before) | 1.14 % (before) | 21.2 mV (below) | 4.1 mV | 0 % |
| ff_hot_lowv | 1.41 % | 1.83 % | 19.2 mV (above) | 7.0 mV | 0 % |
| ss_hot_highv | 1.16 % | 1.42 % | 12.5 mV (before) | 4.6 mV (before) | 0 % (before, kick at 1252 ns) |
| tt_hot_lowv | 1.26 % | 1.63 % | 14.3 mV (above) | 6.4 mV | 0 % |
| ss_cold_lowrc | 1.32 % (before) | 1.48 % (before) | 17.4 mV (below) | 2.9 mV | 0 % |
| ff_cold_highrc | 1.02 % (before) | 1.19 % (before) | 19.9 mV (below) | 5.0 mV | 0 % |

resonator_impulse held at every crossing in these runs, so the impulse misses above were gone. It
misses again at ss_cold_lowrc on the revision with tgate_c2 (next section). vcm_accuracy
holds at the hot 1.62 V crossings with the fifth decoupling capacitor in vcm_divider (7.0 mV at
ff_hot_lowv, against 10.5 mV with four). cell_common_mode is met at the hot crossings, where
resonator2's cells had set it, and missed at sf_cold and fs_cold, where resonator1's delay_unit
sits under vcm as it does at ff_cold (cold common-mode note). Both misses are listed under
crossings in signoff/pending.

## With tgate_c2
impulse ran again at all seven crossings after resonator2's c2 output switches became tgate_c2, and
delay_step at the three cold crossings at 1.62 V, each as `signoff sim signoff/modulator.toml BENCH
--corner C --samples 0` in the scratch copy. delay_step now judges clocks 30 to 33 and 43 to 47
(resonator2 transfer overshoot note). These delay_step runs still judged clocks 34 to 42 as well,
and the dm figures below are the worst of their printed transfers in the judged clocks. Over all
clocks ss_cold_lowrc read 13.4 %, on the ring's last step in clock 42.

| Crossing | impulse, resonator1 | impulse, resonator2 | dm overshoot | cell common mode |
|---|---|---|---|---|
| sf_cold | 1.08 % | 0.84 % | 0.035 % | 21.7 mV (missed) |
| fs_cold | 1.15 % | 1.03 % | 0.050 % | 20.7 mV (missed) |
| ff_hot_lowv | 1.41 % | 1.77 % | | |
| ss_hot_highv | 1.15 % | 1.24 % | | |
| tt_hot_lowv | 1.27 % | 1.58 % | | |
| ss_cold_lowrc | 56.0 % (missed) | 1.83 % | 0.047 % | 17.2 mV |
| ff_cold_highrc | 1.01 % | 0.85 % | | |

At ss_cold_lowrc resonator1's packet comes back at 0.77 and then -0.44 instead of 1 and -1, with
0.11 left in the clock that should read 0. The same run without tgate_c2 reads 54.7 %, and clockgen
meets all four clock rows there (non-overlap 1.31 to 1.36 ns, lead 1.33 ns, window 23.7 ns), so
the loss looked like resonator1's own. It met 2 % on the revision before e6f4ace (table above).
The next section traces it to the bench: both copies shared one clock generator, one set of
boosters, one vcm divider and one bias cell.

## With the modulator's loads in impulse and clockgen

The impulse bench now gives each of its two copies its own clock generator, boosters, vcm divider
and bias cell (impulse loading note), and the clockgen bench now carries resonator1 from its
extraction instead of resonator1's switches and cmfb cells with wire estimates (clock generator
edges note). The input switch gained M10 (input switch turn-on note). Both benches ran at every
crossing above and at two more, ss_cold with high R and low C and ss_cold with low R and high C
(each at ss, 1.62 V, -40 C), as `signoff sim signoff/modulator.toml BENCH --corner C --samples 0`
in the scratch copy. The impulse runs came before M10, whose input switches sample the same 0.9 V
in both copies; the clockgen runs are on this revision.

| Crossing | impulse, resonator1 | impulse, resonator2 | non-overlap | early lead | window | ph2 line high | input_gate_on_ns |
|---|---|---|---|---|---|---|---|
| sf_cold | 1.14 % | 0.77 % | 1.31 to 1.38 ns | 1.29 ns | 23.63 ns | 2.017 V | 1.28 (6.99 without M10) |
| fs_cold | 1.01 % | 0.80 % | 1.13 to 1.21 ns | 1.02 ns | 23.80 ns | 2.025 V | 1.13 (4.08) |
| ff_hot_lowv | 1.44 % | 1.78 % | 0.99 to 1.09 ns | 1.09 ns | 23.92 ns | 1.927 V | 0.80 |
| ss_hot_highv | 1.29 % | 1.32 % | 0.94 to 1.01 ns | 0.84 ns | 24.00 ns | 2.261 V | 0.70 |
| tt_hot_lowv | 1.27 % | 1.51 % | 1.14 to 1.24 ns | 1.18 ns | 23.77 ns | 1.976 V | 0.96 (1.60) |
| ss_cold_lowrc | 1.27 % | 0.39 % | 1.36 to 1.46 ns | 1.33 ns | 23.55 ns | 1.943 V | 1.40 (15.72) |
| ff_cold_highrc | 1.02 % | 0.93 % | 0.69 to 0.73 ns | 0.56 ns | 24.26 ns | 2.256 V | 0.55 |
| ss_cold, high R, low C | 1.27 % | 0.33 % | 1.36 to 1.46 ns | 1.33 ns | 23.55 ns | 1.942 V | 1.40 |
| ss_cold, low R, high C | 0.98 % | 0.78 % | not run | | | | |

resonator_impulse holds at every crossing, 1.78 % at worst (resonator2 at ff_hot_lowv), and the
four clock rows and input_switch_turn_on (5 ns) hold at every crossing run. The ph2 line is the most
heavily loaded boosted line, and at ss_cold_lowrc it gives its switches 1.04 V of gate drive over
vcm, 0.32 V above the gate voltage at which a boosted switch keeps 1 % of its on conductance
(1.62 V there).

delay_step ran again at sf_cold and fs_cold on this revision: cell_common_mode still misses there
(21.6 and 20.7 mV, delay_unit_r1), with dm_stability at 0.035 and 0.050 % and vcm_accuracy at 3.7
and 5.1 mV. It was not run again at the other crossings: its deck already had one clock generator,
one set of boosters and resonator1 from its extraction.
