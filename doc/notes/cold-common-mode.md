# Common mode of the delay cells at the cold corners

Each delay cell's output common mode is held by the switched-capacitor CMFB (cmfb). In ph1 the
refresh capacitors C3 and C4 are charged to vbn - vcm, and in ph2 they are shared with the sense
capacitors C1 and C2 between the outputs and the cmfb node. The cmfb node has no DC path, so in
steady state the charge that the refresh capacitors bring to it must net to zero every clock. That
gives

    out_cm - vcm = cmfb - vbn

where cmfb is the gate voltage that the OTA's own current balance needs on M12 and M13. If the PMOS
sources, the half tail and the vbn sinks M10 and M11 do not add up at cmfb = vbn, M12 and M13 take
up the difference, and the gate voltage this costs reaches the outputs one for one. There is no
loop gain to divide it, and no arrangement of capacitors and switches referred to vbn and vcm can
add one.

## Failing case

cell_common_mode (delay_step.cm_offset_mv, at most 20 mV) reads each cell's output common mode
against vcm at 1798 ns. Cells 1 and 2 are resonator1's delay_sum and delay_unit, cells 3 and 4
those of resonator2. With resonator1 from its extraction, `signoff sim signoff/modulator.toml
delay_step --corner ss_cold` reads -19.8, -26.3, -14.1 and -15.3 mV, the same as the clean-clone
CI run. The offset falls when cold and rises when hot in both resonators.

Charge injection from the refresh switches on the top-plate side (M3/M4, M7/M8, M11/M12, M15/M16),
whose LVT PMOS has little overdrive near vbn, looked like the likely cause. The runs below show
that it is not. Note that vbn sits at 0.76 to 0.83 V over the corners, not near 0.6 V.

## Schematic view

delay_step was run through a scratch configuration with both the `layout` and the `extracted` keys
of resonator1 removed. With `layout` kept, signoff extracts the drawn cell itself with Magic and
the drawn cmfb is still simulated. A copy of the deck also saved every cell's cmfb node and the
bias lines. Averaged over clock 35 at ss_cold:

| Cell | out_cm - vcm | cmfb - vbn | Difference |
|---|---|---|---|
| 1 | -11.1 mV | -11.5 mV | +0.4 mV |
| 2 | -10.5 mV | -11.8 mV | +1.3 mV |
| 3 | -14.7 mV | -14.9 mV | +0.2 mV |
| 4 | -14.8 mV | -15.1 mV | +0.3 mV |

On the schematic the whole offset is the OTA's own cmfb - vbn. Two variants of the cmfb in a copy
of the deck, at ss_cold:

| cmfb | Cells 1 to 4 (bench) | ph2 settling |
|---|---|---|
| as drawn | -8.3, -9.3, -12.9, -13.6 mV | 0.182 % |
| every switch ideal (no charge, no overlap) | -11.9, -12.2, -14.8, -15.2 mV | 0.182 % |
| top-plate switches NMOS only (M4, M8, M12, M16 removed) | -14.6, -1.1, -18.9, -4.4 mV | 0.213 % |

The transmission gates inject a small positive charge that helps, by 1.6 to 3.6 mV at ss_cold.
At every locked corner the schematic readings sit 1 to 6.5 mV above the DC balance below, with no
temperature trend. Without the PMOS halves the clock feedthrough onto the cmfb node is no longer
cancelled, and the reading at 1798 ns lies 4.8 to 8.2 mV from each cell's average over the clock.

## OTA current balance

A DC bench with the bias cell, one ota and one ota_small, each held at out_cm = vcm by a high-gain
ideal servo on its cmfb pin, gives the cmfb - vbn that each OTA needs:

| Corner | ota | ota_small | ota sinks M10 | ota_small sources M4 |
|---|---|---|---|---|
| tt | -3.3 mV | +3.1 mV | 77.3 uA | 120.2 uA |
| ss_hot | -2.9 mV | +8.9 mV | 77.2 uA | 121.2 uA |
| ss_cold | -12.6 mV | -16.9 mV | 80.5 uA | 114.7 uA |
| ff_cold | -4.1 mV | -5.9 mV | 77.7 uA | 117.8 uA |
| ff, 85 C, 1.62 V | +3.3 mV | +20.8 mV | 74.8 uA | 124.4 uA |
| tt, 85 C, 1.62 V | +0.2 mV | +14.8 mV | 75.9 uA | 122.8 uA |

Add the switches' few millivolts and these are the schematic figures of delay_step, and also the
26.7 and 20.6 mV that resonator2 read at the two hot 1.62 V crossings on an earlier revision. Two geometry differences
against the bias cell set them:

- ota_small's sources M4/M5 are 10/0.75 fingers mirrored from the bias cell's 8/1 fingers. Their
  current moves from 114.7 uA at ss_cold to 124.4 uA at ff, 85 C, and M12/M13 (30 uA) must absorb
  it. With 24 fingers of 8/1 (192/1) the current stays within 119.6 to 120.1 uA and ota_small
  needs -0.3 to +3.9 mV at the same six corners.
- ota's M10/M11 (15/1) and M12/M13 (18/1) are drawn in 3 um fingers, against the 2 um fingers of
  the bias cell's M1. M10 carries 80.5 uA at ss_cold against 75 uA. With M10/M11 at 16/1 in 8
  fingers and M12/M13 at 18/1 in 9 fingers, ota needs -7.1 to -1.8 mV over the six corners (-12.6
  to +3.3 mV before). What remains at ss_cold comes from the tail and the PMOS sources.

Neither can be corrected in the bias cell, because one vbp and one vbn serve both OTAs and their
errors differ. Shortening the bias cell's PMOS reference toward L = 0.75 (at constant W/L) moves
both OTAs by 20 to 120 mV and leaves the gap between them.

## Extracted resonator1

The extraction adds -11 to -26 mV to resonator1's cells at ss_cold and ff_cold. Averaged over clock 35 at ss_cold,
cmfb - vbn is only -8.0 and -7.9 mV on those cells while out_cm - vcm is -31.1 and -34.0 mV, and
vcm itself averages 0.894 V against 0.900 V on the schematic. The drawn row couples the bias lines
strongly to clocked and signal nets:

| Nets | Coupling |
|---|---|
| vbn to bph1 | 46.6 fF |
| vbn to outp | 38.7 fF |
| vbp to bph2e | 27.3 fF |
| vbp to sumn | 24.2 fF |

vbn then ripples by 48.7 mV peak to peak every clock, against about 4 mV on the schematic. Setting these
four capacitors to zero in a copy of the extracted netlist brings the ripple to 6.8 mV, vcm's
average to 0.898 V, and the cells to -16.0, -21.6, -15.3 and -15.9 mV. The rest of the extra
offset on resonator1's cells was not traced further. The drawn cmfb's top plates carry about 14 fF
to vssa and 0.32 to 0.39 fF to each of the eight clock lines. Making the drawn cmfb's
switches ideal again makes cells 1 and 2 worse (-26.4 and -33.8 mV).

## What was tried in cmfb and bias

| Change, ss_cold, resonator1 extracted | Cells 1 to 4 | Other figures |
|---|---|---|
| none | -19.8, -26.3, -14.1, -15.3 mV | ph2 settling 0.635 % |
| C3 and C4 at 7 x 7 um | -24.3, -27.4, -18.1, -19.6 mV | ph2 settling 0.772 % |
| bias R1 at 0.35 um (2 kOhm) | -19.8, -26.3, -14.1, -15.3 mV | vbn ripple unchanged |

A larger refresh capacitor dilutes the helpful injection and loads the outputs in ph2, so the
offset and the settling both get worse. Shortening R1 changed no figure. cmfb stays as it was, and
the bias cell's only change is the decoupling described under the fix.

## Fix

The offset has to be removed where it arises. Three changes were found:

1. ota_small: sources M4/M5 at L = 1 in 8 um fingers like the bias cell (192/1 in 24 fingers for
   120 uA).
2. ota: M10/M11 and M12/M13 in 2 um fingers like the bias cell's M1 (16/1 in 8 fingers and 18/1 in
   9 fingers).
3. resonator1's layout: keep vbn and vbp away from bph1, bph2e and the outputs, or shield them.

Changes 1 and 2 were first tried in copies of the delay_step deck. In the extracted view the ota
change was made on the merged devices of the extracted resonator1, and ota_small is a schematic in
both views.

| Corner | View | Before, cells 1 to 4 | After 1 and 2, cells 1 to 4 |
|---|---|---|---|
| tt | schematic | -0.6, -1.5, +4.8, +4.1 mV | |
| ss_hot | schematic | +3.6, +2.5, +13.0, +12.1 mV | +1.1, -0.2, +8.1, +7.2 mV |
| ss_cold | schematic | -8.3, -9.3, -12.9, -13.6 mV | -2.4, -3.4, +3.0, +2.4 mV |
| ff_cold | schematic | +1.0, +1.0, -4.0, -4.5 mV | +4.6, +4.7, +4.5, +4.1 mV |
| ss_cold | extracted | -19.8, -26.3, -14.1, -15.3 mV | -8.3, -15.3, +1.2, +0.1 mV |

The other delay_step figures moved little on the schematic (ph2 settling 0.180 against 0.182 % at
ss_cold, 0.279 against 0.286 % at ss_hot, dm overshoot 2.0 against 1.4 % at ss_cold, vcm error
within 1.1 mV). In the extracted view at ss_cold the ph1 settling error rose from 0.409 to 0.552
%, which the longer ota_small sources are the likely cause of.

### What went in

Change 2 went in, in xschem/ota.sch and in the drawing script, whose capacitor now also keeps low
enough for the resistor's strap to reach its top plate when the sinks get shorter. The drawn OTA
passes DRC and LVS at 6,690 um2. The bias cell gained 5 pF of MIM on vbn (to vssa) and on vbp (to
vdda), so that the coupled clock and output lines move them less.

Change 1 did not go in. resonator2's impulse error at ss_hot reads 1.79 % with the present
ota_small (resonator2 settling note), and the heavier fold node of 192/1 sources would cost some of
that margin. It was not run on the impulse bench.

Change 3 was tried only in part. Routing the cmfb's top and bottom plates as quiet tracks (only
supplies, biases or empty tracks beside them) passed DRC and LVS but moved delay_unit_r1 from -17.7
to -18.2 mV at tt and from -23.3 to -23.9 mV at ff_cold, so it was dropped. Moving vbn and vbp
themselves away from the clock lines was not tried.

Results on the extracted resonator1, `signoff sim signoff/modulator.toml delay_step --corner C`,
with the clock generator, resonator2 switches and vcm decoupling of the same revision:

| Corner | Cells 1 to 4 | cell_common_mode |
|---|---|---|
| tt | -8.9, -17.7, -0.0, -0.7 mV | 17.7 mV, met |
| ss_cold | -8.4, -14.5, -14.7, -15.5 mV | 15.5 mV, met |
| ff_cold | -13.1, -23.3, -9.2, -9.3 mV | 23.3 mV, missed |
| tt, 85 C, 1.62 V (crossing) | -3.9, -14.0, +14.3, +13.6 mV | 14.3 mV, met |
| ff, 85 C, 1.62 V (crossing) | -4.7, -14.8, +19.2, +18.6 mV | 19.2 mV, met |

The row stayed open at ff_cold. delay_unit_r1 sat 8 to 10 mV further from vcm than delay_sum_r1
at every corner.

## Bias tracks in the channel

The channel's rule let the biases and vcm shield the quiet nets, so each of them ran the length of
the row beside a clock line or an output. On the extraction before this change that put 47 fF
between vbn and bph1, 39 fF between vbn and outp, 28 fF from vbnc and from vbp to bph2e, and 57 and
51 fF from vcm to bph2 and bph1e.

The following runs are copies of the ff_cold delay_step deck (`signoff sim`, then rerun by hand)
with chosen coupling capacitors of the extracted resonator1 removed. The first row is the deck as
it is. The cells are read at 1798 ns as in the bench. In clock 28, with the rings at rest, the
same deck reads -16.3, -22.5, -10.1 and -10.3 mV, so these are offsets that the cells hold, not a
differential signal seen through the common mode.

| Couplings removed | Cells 1 to 4 |
|---|---|
| none | -12.7, -22.9, -8.2, -8.5 mV |
| every one, except to the supplies | +0.9, +0.4, -3.9, -4.3 mV |
| biases and vcm to every net but the supplies and one another | -1.7, -10.5, -1.8, -2.0 mV |
| biases and vcm to the eight clock lines only | +2.5, -6.8, +1.2, +0.9 mV |
| biases, without vcm, to every net outside the OTAs | -4.5, -13.6, -5.8, -6.0 mV |
| cmfb nodes and refresh top plates of both cells to every net but the supplies, vbn, vcm and the cell's own OTA and cmfb nodes | -10.9, -13.4, -8.6, -8.8 mV |
| delay_unit_r1's cmfb node alone, as above | -12.8, -16.2, -8.2, -8.4 mV |
| delay_unit_r1's refresh top plates alone, as above | -13.1, -19.8, -8.4, -8.7 mV |

The bias lines carry most of what the drawing adds, and they reach resonator2's schematic cells as
well, because the bench's bias cell and vcm divider serve both resonators. The channel now lays
vssa, vbn, vbnc, vcm, vbpc, vbp and vdda on its seven lowest tracks, in that order, and places the
other nets above them as before. On the new extraction the biases and vcm keep 36, 22, 17, 35 and
93 fF to nets outside the OTAs, against 123, 75, 70, 83 and 199 fF, and the largest of these left
are vcm's 7 to 8 fF to ph1, ph1b and bph2 in the row. resonator1 passes DRC and LVS (`signoff run
signoff/resonator1.toml --only drawn`) at 168,040 um2, against 165,650 um2.

A second variant also put the two cmfb nodes on the lowest track, below vssa. Their couplings to
clocks and outputs fell from about 40 to 20 fF and became the same in both cells, yet delay_step
at ff_cold read -15.9, -26.1, -5.1 and -5.4 mV, so it was dropped. Why the cmfb node moved the
cells the other way was not traced.

`signoff sim signoff/modulator.toml BENCH --corner C --samples 0` on the new drawing. The crossings
ran in a scratch copy whose limits file had them added.

| Corner | Cells 1 to 4 | cell_common_mode | Before | vcm_accuracy |
|---|---|---|---|---|
| tt | -3.1, -13.9, +5.3, +4.7 mV | 13.9 mV | 17.4 mV | 6.4 mV |
| ss_hot | -4.7, -12.3, +12.2, +11.3 mV | 12.3 mV | 12.3 mV | 7.7 mV |
| ss_cold | -9.6, -14.7, -13.4, -14.2 mV | 14.7 mV | 15.1 mV | 3.1 mV |
| ff_cold | -1.3, -15.3, -4.0, -4.4 mV | 15.3 mV | 22.9 mV | 5.4 mV |
| sf, -40 C, 1.62 V | +0.9, -6.7, -18.3, -18.2 mV | 18.3 mV | 21.6 mV | 2.9 mV |
| fs, -40 C, 1.62 V | -11.7, -19.9, +1.3, +0.3 mV | 19.9 mV | 20.7 mV | 6.5 mV |

The "before" column is the clean-clone CI run of eaf791f for the corners and the crossed-corner
runs of the same revision. The row now holds at every locked corner and at both cold crossings that
missed it, at fs by 0.1 mV only. resonator2's cells at sf_cold are set by ota_small's source
geometry (change 1, not made). delay_unit_r1 still sits 5 to 14 mV below delay_sum_r1.

The change costs some settling. resonator_impulse reads 1.27 % at tt, 1.72 % at ss_hot and 1.39 %
at ff_cold, against 1.23, 1.65 and 1.30 % before, and the clockgen rows move by 15 ps at most
(non-overlap at ss_cold 1.479 ns against its 1.5 ns limit).
