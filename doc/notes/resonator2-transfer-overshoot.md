# Resonator2 transfer overshoot

In ph2 the feedback capacitor c2 (0.64 pF in resonator2) reaches the cell's output through a
transmission gate, so the gate's on-resistance sits inside the OTA's feedback loop for the whole
transfer. At ss_cold that resistance puts a pole near 70 MHz into the loop, and small steps ring.

## Failing case

The four delay cells were run as schematics in a line with both rings opened: each delay_sum's ring
input at vcm, and each delay_unit's output loaded in ph1 by a copy of its ring branch. The
modulator's clock generator, boosters, bias, vcm divider, dac (bit toggling every clock) and
comparator sat around them, the supplies ramped from 0 V over 1 us, and after 40 clocks the input
stepped by -6 dBFS, changing sign every third clock. That case read resonator2's cells at ss_cold
overshooting in their ph2 transfer by up to 12.8 % (delay_unit_r2) against the 10 % of
dm_stability, with the peak 2.3 to 3 ns into ph2, for example from a held +32 mV to a final -86 mV.

A scratch copy of that case here read the worst overshoot below (a scratch script over the written
waveforms, with the step taken from the value 0.3 ns before ph2 rises and the final value 1 ns
before ph2 falls).

| Clocks | Output common mode of resonator2 | delay_sum_r2 | delay_unit_r2 |
|---|---|---|---|
| 43 to 49 | 0.81 to 0.86 V, still recovering | 12.1 % | 15.0 % |
| 50 to 60 | 0.88 V, settled | 7.7 % | 7.6 % |

So the misses over 10 % came while the common mode was still recovering after the supply ramp, and
the settled figure is 7.7 %. In that run the common mode of resonator2 fell to about 0.1 V around
1.6 us and took until clock 50 to return. We have not traced this, and no project bench ramps the
supplies while the cells run.

delay_step had judged dm_stability on the DAC packet of clocks 30 to 33 alone. There resonator2's
transfers start from rest or end near zero, and the bench read 1.07 % at ss_cold.

## Cause

The transmission gate (tgate, LVT NMOS 2/0.15 with PMOS 10/0.35) is weakest where neither half has
much drive. switch_ron at ss_cold reads 3.6 kOhm at 0.8 V, 2.7 kOhm at 0.9 V and 0.94 kOhm at
1.15 V. On a small transfer around zero each output ends between about 0.8 and 0.95 V, where the gate
and c2 make a pole at 70 to 90 MHz in the feedback path. The lower the output common mode, the
closer both outputs sit to the peak, which is why the recovering common mode rang most.

ota_small's own margin is not the cause. ota_ac gives it the least margin at ff_cold, where the
gate is strong and delay_step reads 0.009 %.

## Bench

delay_step now carries three more packets in clocks 36 to 40, which bring both rings back to rest
in the loop's difference equations. The inputs and DAC packets of clocks 42 to 47 then swing
resonator2's cells from rest to about +55, -75 and +110 mV, so each later step crosses zero from a
held value of the other sign. dm_stability and the settling figures read clocks 30 to 33 and 43
to 47.

On the landed cells this reads 4.83 % at ss_cold (`signoff sim signoff/modulator.toml delay_step
--corner ss_cold`), on delay_sum_r2 in clock 45, a step of 59 mV up from rest. The ring is there,
but with closed rings and a settled common mode it stays under the 10 % of the row, so the bench
does not show the miss itself.

A step that stops short of zero from the same side does not measure the loop's stability. A first
version of the added clocks moved delay_sum_r2 from -110 to -21 mV, and that read 26.0 % on the
landed cells and 25.5 % with the fix below. c2 starts each ph2 empty, so the output heads for zero and passes its
final value before the branch charge has arrived through the branch's own short (the waveform peaks
at +1 mV and then settles to -21 mV). The ring's last steps in clocks 41 and 42 are of this kind,
which is why clocks 34 to 42 are not judged. With the stronger c2 switch they read up to 13.4 % at
ss, -40 C, 1.62 V with low R and C (4.46 % on the landed cells), which we read as the loop
reaching zero sooner.

## Fix

c2's two output switches in delay_sum_r2 and delay_unit_r2 are now tgate_c2, the same 2/0.15 NMOS
with a 25/0.35 PMOS. At ss_cold it reads 1.40, 2.23, 1.05 and 0.37 kOhm at 0.65, 0.8, 0.9 and
1.15 V (switch_ron). The NMOS half stays small, because that half is what costs resonator2's impulse
at ss_hot. The clockgen bench carries the four new gates on ph2.

## Attempts

Each overshoot comes from the scratch copy of the open-ring case at ss_cold, clocks 43 to 60. Each
impulse figure comes from `signoff sim signoff/modulator.toml impulse --corner ss_hot`, except the
18/0.35 line, which ran that run's deck with the gate edited.

| c2 output switch | Open-ring overshoot, worst | impulse, resonator2 at ss_hot |
|---|---|---|
| tgate, landed | 15.0 % (7.7 % once settled) | 1.79 % |
| tgate_r1, 10/0.15 with 25/0.35 | 0.0 % | 2.03 %, missed |
| 2/0.15 with 18/0.35 | 3.2 % | 1.82 % |
| kept: 2/0.15 with 25/0.35 | 3.0 % | 1.86 % |

The open-ring figures of the two PMOS-only gates are slow tails at the end of the 10 ns window and
not rings.

## Results

`signoff sim signoff/modulator.toml BENCH --corner C` on the cells with tgate_c2, schematic cells
for resonator2 and the extracted resonator1.

| Figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| delay_step dm_stability, landed cells | | | 4.83 % | |
| delay_step dm_stability | 0.010 % | 0.015 % | 0.059 % | 0.009 % |
| delay_step cell_common_mode | 17.4 mV | 12.5 mV | 15.2 mV | 23.0 mV (pending) |
| delay_step vcm_accuracy | 3.6 mV | 6.1 mV | 3.8 mV | 3.5 mV |
| impulse, worst resonator | 1.18 % | 1.86 % | 1.08 % | 1.28 % |
| clockgen non-overlap, lead, window | | | 1.31 to 1.39 ns, 1.26 ns, 23.7 ns | 0.65 to 0.67 ns, 0.59 ns, 24.3 ns |

At the seven crossings of the crossed-corner note impulse reads 1.77 % worst at six of them
(resonator2 at ff, 85 C, 1.62 V, where the landed cells read 1.83 %). At ss, -40 C, 1.62 V with low
R and C resonator1 reads 56.0 % (resonator2 1.83 %), and 54.7 % on the landed cells, so that miss
is not from this change (crossed-corner note). It was later traced to the impulse bench, whose two
copies shared one clock generator and one set of boosters (impulse loading note). delay_step at sf_cold, fs_cold and ss_cold_lowrc
reads dm_stability at 0.035, 0.050 and 0.047 %. Each of these is a `signoff sim` in a scratch copy
whose limits file had the crossings added.

The clean-clone CI run of ecd6274 gives the same four-corner figures as these runs.

## Mismatch samples

delay_step also runs ten mismatch samples at tt for cell_offset_mismatch, and no row judges their
overshoot. In the CI run of ecd6274 four samples print dm_overshoot_pct at 277, 191, 119 and 23 %,
three of them in the packet's clocks 30 to 33. The same bench before clocks 36 to 47 were added, on
the cells with tgate, prints 142, 104, 9.7 and 2.1 % for those samples (`signoff sim
signoff/modulator.toml delay_step --corner tt --samples 10` on 3bfe4b5). In those samples resonator2
already carries a ring when the packet arrives (in sample 7 delay_sum_r2's step in clock 30 reads
-73 mV instead of about +125 mV), so some of the packet's steps stop short of zero from the same
side, which the overshoot figure cannot judge. Where that ring comes from has not been traced.

