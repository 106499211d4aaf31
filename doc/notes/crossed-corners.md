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
ota_ac, headroom, startup and comparator ran at all seven crossings on the schematic, and impulse at
sf_cold and fs_cold with resonator1 extracted. delay_step, clockgen and switch_ron were not run at
the crossings, and impulse was not run at the other five.

| Bench | Worst crossing | Figure | Row |
|---|---|---|---|
| ota_ac | ss_cold_lowrc | 60.1 deg phase margin (ota), 66.0 dB gain (ota_small at ff_hot_lowv) | met |
| headroom | tt_hot_lowv | 27 mV on M7; 28 mV at ss_hot_highv, 35 mV at ff_hot_lowv, 94 mV at sf_cold, 98 mV at fs_cold | missed |
| startup | ss_hot_highv | 0.54 us | met |
| comparator | ss_cold_lowrc | 1.71 ns decision, 0.15 mV kickback; the moving-input case takes the next clock everywhere | met, moving case missed |
| impulse | sf_cold | 4.3 % (resonator2), resonator1 2.4 %; fs_cold 3.8 % and 2.5 % | missed |

The bias bench first failed at every crossing because its expected OTA currents were still those of
the first loop's OTA. The bench was corrected (31.5 times iref for resonator1's OTA) and then met at
every crossing and every locked corner.

## Headroom when hot
The headroom row holds resonator1's OTA with its outputs at +-0.28 V per side and asks 100 mV over
Vdsat of every device. At ss_cold it is met (102.8 mV), but when hot the PMOS and NMOS cascodes run
out: M7 keeps 19 mV at ss_hot and 27 mV at tt_hot_lowv, and M8 37 mV at ss_hot. The threshold
voltages fall and the saturation voltages rise with temperature, and the cascode bias does not
follow. At ss_hot the PMOS stack has about 150 mV of margin in all between M5 and M7 at the top of
the swing, so 100 mV on each needs a stack with lower saturation voltages. This case is kept as the
row ota_headroom_hot (ss_hot), pending.

## Impulse
The impulse figures at the crossings follow those at the locked corners: with resonator1 drawn, its
extraction's 7.3 pF of wiring slows its cells, and resonator2's smaller OTA misses the 2 % row on its
own (README). They are listed under resonator_impulse in signoff/pending.

## Rows with supply and temperature crossed
Three rows of the project's own now run supply and temperature crossed against each locked corner's
process, R and C (`at = {vdd = [1.62, 1.98], temp = [-40, 85]}`, 16 runs each). `at` moves vdda
only, so vddd keeps its corner's value and split supplies are among the runs.

| Row | Worst run | Figure | Verdict |
|---|---|---|---|
| ota_phase_margin_crossed | ff at -40 C, 1.62 V (ota_small) | 59.86 deg; 59.89 deg on tt there, 60.18 deg on ss; 60.6 deg with ota_small's output capacitors at 5.5 um | met after the change |
| bias_startup_crossed | ff at 85 C, 1.98 V | 0.51 us | met |
| comparator_decision_crossed | ss at -40 C, vdda 1.98 V, vddd 1.62 V | 9.0 ns (4.3 ns at 85 C, 1.4 to 1.7 ns with vdda at 1.62 V) | missed, pending |

These come from `signoff sim` of ota_ac at tt, ss_hot and ff_cold, startup at all four corners and
comparator at ss_hot and ss_cold, with the rows in the configuration. With vdda above vddd the
preamp's output common mode rises with vdda while the latch's PMOS pair runs from vddd, so the pair
starts nearly off and the decision slows.
