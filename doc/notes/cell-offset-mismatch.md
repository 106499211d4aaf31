# Delay cell offset over mismatch

cell_offset_mismatch holds each delay cell's differential output offset at rest to 10 mV (2 % of
the 0.5 V full scale) over delay_step's ten mismatch samples at tt. The offset is the cell's output
at the end of ph1, averaged over clocks 26 to 29 while input and DAC are idle. Cells 1 and 2 are
resonator1's delay_sum and delay_unit, cells 3 and 4 those of resonator2.

## Failing case

The clean-clone CI run of eaf791f read 2.2 to 12.6 mV over the ten samples, and sample 7 missed the
row with 12.6 mV on resonator2's delay_unit (7.3 mV on its delay_sum). The same bench on d1e04d4,
the revision before, read 1.8 to 6.5 mV (`signoff sim signoff/modulator.toml delay_step --corner tt
--samples 10` on a clone of it). The two sample sets are different dice: eaf791f adds two devices
to resonator1 (M10 of each input switch, input switch turn-on note), and every mismatch draw of the
devices after them in the netlist moves, so no sample of one set matches the same-numbered sample
of the other. Over the twenty samples of both runs:

| Cell | rms | largest |
|---|---|---|
| 1, delay_sum_r1 | 1.78 mV | 3.48 mV |
| 2, delay_unit_r1 | 2.03 mV | 3.87 mV |
| 3, delay_sum_r2 | 4.83 mV | 9.55 mV |
| 4, delay_unit_r2 | 4.58 mV | 12.62 mV |

So resonator2's cells sit at about 2.1 sigma from the limit, and a set of ten samples misses it
about as often as not. The earlier set met it by its draw, not by margin.

## Where the offset comes from

The deck of sample 7 from that CI run was rerun by hand with one group of ota_small's devices
enlarged at a time, W and L scaled together so that the operating point stays, and the instance
count unchanged, so that every other mismatch draw stays where it was. Cells 3 and 4:

| Run | delay_sum_r2 | delay_unit_r2 |
|---|---|---|
| as in CI | 7.27 mV | 12.62 mV |
| input pair M1/M2 at 192/0.5 (area x 4) | 4.25 mV | 9.27 mV |
| sinks M10 to M13 at L = 4 (area x 16) | 6.94 mV | 10.18 mV |
| PMOS sources M4/M5 at 260/1.5 (area x 4) | 7.37 mV | 11.78 mV |

Read as signed shares of delay_unit_r2's 12.6 mV in this sample, the input pair gives about
6.7 mV, the sinks about 3.2 mV and the PMOS sources about 1.7 mV, which leaves about 1 mV for the
switches, the cmfb and the cascodes. Resonator1's cells keep their figures in every variant.

## What a fix needs

Halving resonator2's spread needs every one of those shares halved, so four times the area in the
input pair, the sinks and the sources:

- A 192/0.5 input pair adds an estimated 0.3 pF (not simulated) at the virtual ground, where the
  summing node carries about 1.65 pF with c2, which slows the transfer that already sets the
  impulse figure at ss_hot (1.65 %).
- M12 and M13 hang on the cmfb node, whose sense capacitors are 50 fF each, against an estimated
  70 to 100 fF of their gate capacitance now. Four times their area would divide the common-mode
  loop's sense down by several times, so the cmfb needs larger sense capacitors with them.
- ota_small's phase margin is 60.6 deg at ff, -40 C, 1.62 V, against 60 deg, and each of these
  changes moves its poles.

That is a rework of ota_small with its settling, phase margin, headroom and cmfb checked again,
which was not started here.

In the clean-clone CI run of 9dc8d4e, where resonator1's redrawn wiring moved the dice, the ten
samples read 1.60 to 9.54 mV (9.54 mV at sample 5), so the row is met by that draw and is no
longer pending. The spread has not changed: at about 4.7 mV rms, 10 mV is about 2.1 sigma, and a
later change to the cells or their wiring can draw a sample over it again. The rework above is
still what would make the row hold by margin rather than by the draw.
