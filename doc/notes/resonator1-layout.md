# Resonator1 layout

Resonator1 is drawn by layout/resonator1.tcl as one row of devices under one channel of metal 2
tracks, with each delay cell's MIM array above the channel. Every device terminal rises on metal 3
(a capacitor plate on metal 4) to the track of its net. The two delay cells sit side by side,
delay_unit_r1 right of delay_sum_r1, and each cell is mirrored about its own centre, with the n half
on the left.

## Floorplan

Each cell's row starts at the cell's centre. The OTA sits 7 um under the row (1 um before), so a
strip of the row over it is free, and the switches on the virtual ground and the output go there, next to the
OTA pins. The row skips a window around each OTA pin riser and around the OTA's vssa risers. Going
out from the centre, each half holds:

1. the bswitches from the summing plate and from c3's top plate to the virtual ground,
2. the c2 and c3 output tgates,
3. the ring tgate (delay_sum_r1) or the input tgate (delay_unit_r1),
4. the common-mode feedback,
5. the four bswitches to vcm,
6. the ph2 short of a plate pair, on one half only, and in delay_sum_r1 the bootstrapped input
   switch.

The OTA's pin positions come from proc ota (the global ota_pins), so a resized OTA moves its risers
and the windows with it.

The top plates of each array row (summing plates, c2 and c3) join on metal 5 and drop at the centre
of the array, one lane a row, which is where their switches are. The lanes sit 4.8 to 12 um from the
centre, 1.2 um clear of the OTA's bias pins. The bottom plates still leave at the array's outer
edge. Each unit's top contact covers a quarter of the unit (ccov 26 in the kit's generator), because
the full contact puts metal 4 over the bottom plate and adds about 9 fF a unit between the plates.
The dummies keep the full contact and its short.

The script draws resonator1 twice as a draft and then for good. The drafts fix the spacing of the
two cells (the two facing halves plus 4 um) and the number of tracks, which sets the height of the
arrays. The track packer places the longest nets first. A quiet net (an output, a virtual ground, a
summing or capacitor plate, the cmfb node) may only have a supply, a bias, vcm or an empty track on
the next track. The two halves of a net that stays on one side of the centre share one track, so p
and n see mirrored neighbours. The packer stops the build if two risers of different nets would
meet.

## Parasitics

Totals from build/extracted/resonator1.spice (Cw lines, fF), before and after:

| Net | Before | After |
|---|---|---|
| sump, sumn (delay_sum_r1 outputs) | 270, 258 | 236, 240 |
| outp, outn | 269, 218 | 251, 216 |
| xsum_vgp, xsum_vgn | 166, 164 | 105, 104 |
| xunit_vgp, xunit_vgn | 162, 162 | 102, 103 |
| xsum_c2op, xsum_c2on | 145, 143 | 105, 104 |
| xsum_ringplp, xsum_ringpln | 184, 153 | 128, 108 |
| xsum_sump, xsum_sumn | 178, 177 | 107, 105 |
| xunit_inplp | 152 | 105 |
| ph1, ph1b, ph2, ph2b | 241, 263, 223, 235 | 175, 213, 185, 196 |
| all capacitors | 7289 | 6273 |
| between two signal nets | 2129 | 1507 |

The virtual grounds lose a third, mostly the c2 plate coupling (xsum_vgp to xsum_c2op 69 fF before,
32 fF after). The outputs gain less, because 97 fF of each is inside the OTA (outp to outn 33 fF,
out to fold 30 fF) and the output tracks still cross from one cell to the other. The cell is
874.5 x 188.6 um (164,900 um2) against 1085.4 x 221.3 um (240,200 um2) before.

## Impulse

resonator_impulse reads the taps of one DAC packet, which should be 0, 0, +1, 0, -1 within 2 %. The
figures at ss_hot come from `signoff sim signoff/modulator.toml impulse --corner ss_hot --samples 0`,
the schematic one as reported in the resonator2 settling note:

| Layout | impulse_r2 | impulse_r3 | impulse_r4 | Error |
|---|---|---|---|---|
| schematic | 0.985 | | -0.974 | 2.65 % |
| extraction, before | 0.9692 | 0.0144 | -0.9457 | 5.43 % |
| extraction, after | 0.9793 | 0.0169 | -0.9611 | 3.89 % |

The same run on the extraction of the new layout at every corner:

| Corner | impulse_r2 | impulse_r3 | impulse_r4 | Error of resonator1 |
|---|---|---|---|---|
| tt | 0.9935 | 0.0126 | -0.9883 | 1.26 % |
| ss_hot | 0.9793 | 0.0169 | -0.9611 | 3.89 % |
| ss_cold | 0.9929 | 0.0114 | -0.9869 | 1.31 % |
| ff_cold | 0.9960 | 0.0129 | -0.9929 | 1.29 % |

Note that the bench prints the larger of the two resonators' errors as impulse_err_pct, so at tt it
shows resonator2's 1.31 %. At ss_hot the loss is still in r2 and r4, while at the other corners the
odd tap r3 is the largest error. The layout recovers about half of what the extraction lost at ss_hot
but does not reach the 2 % of the row there.

## Common-mode step on the new layout

On this layout the cm_stability row of signoff/resonator1.toml first read 23 % to 43 % at tt, ss_hot
and ss_cold, where the old layout had read 0 %. That bench still measured the undershoot after the
kick in clock 36 against the end of the same phase, which also counts the clocked common-mode
movement of the phase edges (common-mode kick note), and the new track order changes how the clock
lines reach the outputs. The bench now kicks in clock 25, before the packet, and subtracts clock 24,
as delay_step in the modulator configuration does. With the reworked ota it reads 0 % at tt and 2.0
and 2.8 % at ss_cold (delay_sum_r1, delay_unit_r1), and dm_stability 0.007 % at most
(`signoff sim signoff/resonator1.toml delay_step`).

## With the reworked OTA

The OTA was then reworked for resonator1's settling (resonator1 settling note) and redrawn inside
the same floorplan, its pins taken from proc ota. resonator1 is then 163,620 um2 and the ota 6,689
um2. On the extraction (`signoff sim signoff/modulator.toml impulse`) resonator1 reads:

| Corner | impulse_r2 | impulse_r3 | impulse_r4 | Error of resonator1 |
|---|---|---|---|---|
| tt | 0.9955 | 0.0119 | -0.9916 | 1.19 % |
| ss_hot | 0.9917 | 0.0120 | -0.9843 | 1.57 % |
| ss_cold | 0.9948 | 0.0103 | -0.9915 | 1.03 % (run with the 360 uA tail) |
| ff_cold | 0.9959 | 0.0129 | -0.9927 | 1.29 % (run with the 360 uA tail) |

So resonator1 meets the 2 % row on its extraction at every locked corner. The odd tap r3, about
1.2 %, is now the largest error at every corner but ss_hot. It comes from the coupling between signal
tracks, which the extraction adds and the schematic does not have (0.3 to 0.5 % there).

## Attempts that did not help

The steps were judged one at a time at ss_hot, each on the one before. Where no signoff run is
named, the figure comes from ngspice on the signoff deck of the impulse bench with only
resonator1's netlist swapped, which reads within 0.01 % of the signoff run.

| Change | Error at ss_hot |
|---|---|
| row from the centre, lowered OTA, top plates at the centre, ccov 26, spaced quiet tracks | 5.17 % (signoff sim) |
| vcm bswitches ahead of the cmfb, only supplies as shields, quiet two tracks from loud | 5.22 % |
| each device's two buses rising on either side of it | 5.81 % (signoff sim) |
| the same without the split buses, p and n tracks mirrored | 5.33 % (signoff sim) |
| no quiet track within two tracks of another signal | 5.25 % |
| cmfb back ahead of the vcm bswitches | 4.48 % |
| biases and vcm as shields again, next-track rule only (the layout kept) | 3.89 % (signoff sim) |
| the kept layout with quiet tracks two tracks from loud ones | 3.94 % |
| the kept layout with quiet tracks two tracks from any other signal | 4.33 % |

The kept layout differs from the first row of the table only in the mirrored tracks, which alone
took the error from 5.17 % to 3.89 %.

Two rows of devices facing each other across the channel were tried first and given up. The upper
row's metal 4 drops land on metal 3 pads at their tracks, and those meet the lower row's metal 3
risers wherever the two rows overlap.

To find what costs charge we deleted groups of capacitors from the extracted netlist and reran the
bench at ss_hot. On the first layout above (5.17 %), deleting the top-to-bottom plate couplings in
the arrays (433 fF) gave 5.07 %, the couplings between the two cells 5.13 %, the couplings of the
clock lines to signal nets 4.97 %, and every other coupling between two signal nets 3.46 %. On the
later layouts, the switches' own source-to-drain couplings (5.16 % against 5.22 %) and the
couplings between bottom plates of neighbouring array rows (5.80 % against 5.81 %) did not matter
either, and those inside or at the OTA, which the layout cannot change, gave 4.92 % against 5.22 %.
The remaining track-to-track couplings between signal nets (265 capacitors) took 5.81 % to 3.84 %.
So the wiring between different signal nets, and how evenly it falls on p and n, costs more charge
than the plate coupling or the total capacitance.
