# petite-if-modulator

petite-if-modulator is a hard macro on SKY130 that digitizes a 200 kHz channel at a 5 MHz IF. A
fourth-order bandpass switched-capacitor sigma-delta modulator, clocked at fs = 20 MHz, puts its
noise-transfer zeros at fs/4 (NTF = (1 + z^-2)^2). Each resonator is a ring of two full-cycle delay
cells, so its centre frequency is set by the clock and not by capacitor ratios. SystemVerilog logic
mixes the 1-bit stream to I and Q at fs/4 and decimates each by 25 with a sinc-cubed filter.

```
 vinp,vinn ─► resonator1 ─► resonator2 ─(delay_sum out)─► comparator ─► bit ─┬─► iq_decimator ─► i_word, q_word, valid
   50 ohm        ▲    ▲          ▲    ▲                        │             └─► bit (pin)
                 │    └── dac ◄──┴────┴────────────────────────┘
 clk ─► clockgen ─► ph1, ph1e, ph2, ph2e, latch  (every switch, comparator)
 iref ─► bias ─► OTA and preamp bias          vrefp, vrefn ─► dac, vcm divider
```

## Results

The figures below come from ngspice runs of this revision's circuits, each named in the last column.
`signoff sim` runs are single benches at one corner. The drawn ota and resonator1 are simulated from
their C-only extraction in both configurations (`make pex`, with each device's fingers merged into
one instance); every other cell from its schematic, with wire estimates on the lines between blocks.
The model and logic rows are not built yet.

| Row | Limit | Figure | Source and run |
|---|---|---|---|
| function_typical: I/Q level of a -6 dBFS tone at 5.078125 MHz | -7 to -5 dBFS | -6.47 dBFS at tt | extracted ota and resonator1, chain in the modulator configuration's `signoff run` (clean-clone CI of 9dc8d4e, biases on the channel's lowest tracks) |
| function_corners: in-band SNDR, 1024-clock record | 55 dB | 63.8 dB worst (ss_cold); 65.7 dB at tt, 65.2 dB at ss_hot, 66.5 dB at ff_cold | the same run |
| power | 4 mW at tt | 3.86 mW (3.45, 3.39 and 4.26 mW at ss_hot, ss_cold and ff_cold) | the same run |
| ota_dc_gain, ota_ugf, ota_phase_margin (both OTAs) | 60 dB, 80 MHz, 60 deg | 65.1 dB worst, 230 MHz and 65.2 deg at ss_hot (ota_small; ota 66.4 dB, 306 MHz and 72.6 deg); 60.96 deg worst over the corners (ota_phase_margin_all, ff_cold) | ota extracted, ota_small schematic, the same run |
| resonator_impulse (own row) | 2 % | 1.72 % worst over the four corners (1.65 % on eaf791f, resonator2 at ss_hot); 1.27, 1.72 and 1.39 % at tt, ss_hot and ff_cold in `signoff sim` runs of this revision; 1.78 % worst at the nine crossings run | extracted resonator1, the same run; each copy on its own clock generator, boosters, bias and vcm divider (impulse loading note); crossings from `signoff sim` in a scratch copy with the crossings added, on the cells before the input switch's M10 (crossed-corner note) |
| dm_stability, cm_stability (drawn resonator1) | 10 % | 0.0021 % (ff_cold) and 0 % worst | extracted, resonator1 configuration's `signoff run` in the clean-clone CI run of 534069e, SIGNOFF PASS |
| dm_stability, cm_stability, cell_common_mode, vcm_accuracy (all four cells) | 10 %, 10 %, 20 mV, 10 mV | 0.07 % worst (ss_cold, where the cells with tgate read 4.83 % on resonator2's delay_sum), 0 %; cell_common_mode 13.9, 12.3, 14.7 and 15.3 mV at tt, ss_hot, ss_cold and ff_cold; vcm 7.7 mV worst (ss_hot) | extracted resonator1 with the biases on the channel's lowest tracks, `signoff sim` delay_step runs of this revision; the figure with tgate from an earlier `signoff sim` (resonator2 transfer overshoot and cold common-mode notes) |
| resonator1 layout | DRC clean, LVS match | 0 errors, LVS match; resonator1 168,040 um2, ota 6,690 um2 | `signoff run signoff/resonator1.toml --only drawn` on this revision |
| device_voltage (own, ss_cold and ff_cold) | 1.98 V | 1.980 V at ss_cold; 2.026 V at ff_cold (missed: gate-drain kicks carry nodes past the rails at 1.98 V); 1.880 and 1.900 V at tt and ss_hot | schematic, `signoff sim` stress runs of this revision with trtol=1 (clock generator edges note) |
| bias_startup, bias_startup_crossed (own) | 5 us | 0.85 us at ss_hot, 0.92 us worst over 1.62 and 1.98 V, -40 and 85 C | the same run |
| ota_headroom (own row, ss_cold) | 100 mV | 104.8 mV; 8.7 mV at ss_hot (missed, own row ota_headroom_hot) | extracted ota, headroom in the same run |
| clock rows (own) | 0.5 to 1.5 ns, 0.3 ns lead, 21 ns window | non-overlap 0.68 to 1.479 ns, lead 0.61 ns worst at the switch thresholds, window 23.5 ns at ss_cold | clockgen in the same run, with resonator1 on the lines from its extraction (clock generator edges note) |
| input_switch_turn_on (own) | 5 ns | 1.51 ns worst (ss_cold); 14.8 ns at ss_cold before the input switch's M10 | the same run (input switch turn-on note) |
| comparator_decision, kickback, moving input, crossed decision (own) | 5 ns, 2 mV | 3.28 ns worst (ss_cold), 0.23 mV; moving input 3.29 ns; 3.28 ns worst crossed | schematic, comparator in the same run (comparator note) |
| ota_phase_margin_crossed (own) | 60 deg | 60.6 deg, ota_small on ff at -40 C and 1.62 V | the same run |
| resonator_impulse_mismatch (own, ten seeds at tt) | 2 % | 1.31 % worst | extracted resonator1, the same run |
| cell_offset_mismatch (own, ten seeds at tt) | 10 mV | 9.54 mV worst of ten samples (met by this draw, about 2.1 sigma of resonator2's spread); 12.6 mV on eaf791f, where the dice fell differently; resonator2's cells spread 4.6 to 4.8 mV rms over twenty samples | extracted resonator1, delay_step in the same run and on eaf791f (cell offset mismatch note) |
| comparator offset over ten seeds (own) | 30 mV, 3 sigma | 13.7 mV above and 14.9 mV below the mean | schematic, comparator_offset at tt in the same run |
| peak_sndr, dynamic_range, sfdr, idle_noise_mismatch, model_agreement | see the specification | not built | the model comes later |
| logic rows (bench, reset test, slack, routing) | 0 failures, 0 unknowns, no negative slack | not built | the logic bench and flow come later |

The chain's spectrum at tt (Hann window over the 1024 clocks), from the chain of the clean-clone CI
run of 534069e, whose figures are those of 9dc8d4e:

![spectrum at tt](doc/spectrum_tt.png)

Design targets of the plan that are missed while their limits hold: the power target of 3.4 mW,
which the modulator misses since ota_small and then resonator1's ota were reworked (3.86 mW at tt in
the chain of the clean-clone CI run of 9dc8d4e; resonator1 settling note); the 0.3 mW target for the clock generator, boosters and input
bootstrap, which draw 324 uW at tt with the drawn resonator1's wiring on their lines (clockgen
bench, `signoff sim` of this revision; clock generator power note); and
the 0.3 % settling target of each delay cell, which delay_step reads at up to 0.99 % (ph2) and
0.96 % (ph1) at tt and 1.06 % (ph2) at ss_hot on resonator1's extracted cells (`signoff sim` runs of
this revision; 0.77, 0.79 and 1.05 % before the channel's bias block), where
the per-cell figure also takes in the capacitor ratios that the extraction shifts. The largest
errors fall on resonator1's delay_sum in clock 44, a step of 0.09 V, where 1 % is about 1 mV. The
chain's truncation tolerance misses its own 0.1 % check (truncation-tolerance note).

CI meets the specification's 30-minute aim on an otherwise idle machine. A clean-clone run of
`.ci/run` on 61242b6, with an empty HOME, took 26 minutes. The four chains (1,100 clocks each) set
its length: 15 minutes at tt, 14 at ss_hot, 15 at ss_cold and 25 at ff_cold, with up to ten
simulations sharing the eight cores. The same circuits on 9dc8d4e took 65 minutes in a clean-clone
run on this machine and 70 minutes in the project's CI, with the same figures, so the run
time depends on the machine and on what else runs on it, which was not recorded for those runs;
the longer times recorded before (66 minutes on ecd6274, over 100 minutes for the ff_cold chain on
5d84ee3) are not shown to come from the circuit (chain run-time note). The clock generator's early
phase lines had also been driven far harder than their load needed, and with them mended the
25-clock ff_cold record takes 43 % fewer Newton iterations (clock generator edges note). The
chain's limit stays at 120 minutes.

The chain's SNDR moves by several dB between revisions whose loop has not changed: on 9dc8d4e it
reads 65.7, 65.2, 63.8 and 66.5 dB at tt, ss_hot, ss_cold and ff_cold, against 70.1, 71.7, 62.9
and 61.9 dB on eaf791f and 62.4, 73.9, 67.1 and 59.4 dB on ecd6274. On e6f4ace the ff_cold chain
read 57.9 dB, with its noise between 4 and 6 MHz about 9 dB above the other corners', so the
notch was shallower there. The cause is not traced yet (chain run-time note).

## Tools and commands

The sign-off command `signoff` must be installed (it is on the project's machines). It judges every
row of the specification. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN
means that everything that failed is on the pending list in `signoff/pending`. The kit is sky130A
under `$PDK_ROOT`, with ngspice, xschem, Icarus Verilog and Python 3 with numpy (pytest and
matplotlib for the tests and plots).

| Command | What it does |
|---|---|
| `make chain` | runs the whole modulator on transistors at typical (-6 dBFS at 5.078125 MHz, 1024 clocks after warm-up; 15 minutes for the tt chain in the clean-clone CI run of 534069e), prints sndr_db, iq_dbfs and power_mw, and writes doc/spectrum_tt.png |
| `make layout` | draws ota and resonator1 into build/gds/ and writes resonator1's netlist for LVS |
| `make pex` | extracts ota and resonator1 (C only) into build/pex/, with each device's fingers merged into one instance, for the modulator's benches |
| `make trtol` | compares the chain's truncation tolerance with the default at tt and ff_cold |
| `make test` | runs the measurement and logic tests |
| `signoff run signoff/modulator.toml` | every bench at every corner, the planted faults, and the verdict |

`make` alone netlists the xschem cells into build/xschem/. The modulator's benches need `make layout
pex` first. CI (`.ci/run`) builds from source, runs
`make test`, runs `signoff run` on every configuration in signoff/ and prints signoff/pending.

## Ports

| Pin | Direction | Description |
|---|---|---|
| vinp, vinn | in | IF input, 0.9 V common mode, 50 ohm source |
| clk | in | 20 MHz master clock |
| iref | in | 20 uA reference current, sunk by the macro |
| vrefp, vrefn | in | DAC references, 1.15 V and 0.65 V; full scale is their difference, 0.5 V peak differential |
| rst_n | in | logic reset, active low, synchronous |
| bit | out | 1-bit stream at 20 MS/s |
| i_word[15:0], q_word[15:0] | out | two's complement, 800 kS/s |
| valid | out | one clk period high for each I/Q pair |
| vdda, vssa | supply | OTAs, bias, preamp, DAC, vcm divider (1.62 to 1.98 V) |
| vddd, vssd | supply | clock generator, latch and output stages, logic (1.62 to 1.98 V) |

## Design

### Loop

We start from the Boser-Wooley second-order lowpass modulator and map z^-1 to -z^-2. The signal
transfer is z^-4 and the noise transfer is (1 + z^-2)^2, so the notch sits at fs/4 whatever the
capacitor ratios are. The comparator reads resonator2's delay_sum output. That node already holds
what the resonator output will be one clock later, which keeps the loop delay of the prototype.

| Branch into delay_sum | Signed gain | Units (branch : feedback) |
|---|---|---|
| IF input into resonator1 | +3/8 | 3 : 8 (150 fF units) |
| DAC into resonator1 (bit 1 gives +1) | -3/8 | 3 : 8 |
| ring return in resonator1 | -1 | 8 : 8 |
| resonator1 output into resonator2 | +1/3 | 4 : 12 (53 fF units) |
| DAC into resonator2 | +1/4 | 3 : 12 |
| ring return in resonator2 | -1 | 12 : 12 |

Resonator1 carries 0.75 of the prototype's scale, so its peak stays near +-0.28 V per side at
-4 dBFS (the plan's figure, Architecture, section Levels and full scale). The ring return is
crossed p to n, which gives its -1 with no inverting stage.

### Delay cell

Each delay cell is one fully differential folded-cascode OTA with three capacitor groups on each
side. In ph1 every branch capacitor samples its input on its bottom plate while its top plate rests
at vcm, and the feedback capacitor c2 hands its charge to the hold capacitor c3. The output therefore
holds the last value through ph1, which is when the next stage samples it. In ph2 the branch plates
are shorted p to n, the top plates join the virtual ground, and the charge lands on c2 while c3 is
reset. The output then equals the sum of the branches weighted by their ratios to c2. c2 ends ph1
with no charge, so no reset switch sits across the OTA. Early phases (ph1e, ph2e) open the switches
on the virtual ground first, so charge injection does not depend on the signal.

The feedback factor is 8/22 in resonator1's delay_sum during ph2 and 0.5 in every cell during the
ph1 hand-over. A cell that settles short keeps part of its old output, which moves the resonator's
poles as well as shrinking them, so settling matters more here than ring gain.

### Switches

At ss_cold a plain gate has almost no overdrive at 0.9 V, so the switches fall in three groups.
The IF input switch is bootstrapped. The switches whose terminals sit at vcm or at a virtual ground
(summing plates to vcm and to the virtual ground, c3 to the virtual ground, the c2 and c3 resets)
are single LVT NMOS devices whose gates hang on four boosted phase lines. Each line rests at vcm and
rises by 0.60 to 0.80 vddd with the drawn resonator1's wiring on it (1.97 to 2.20 V at ss_hot and
2.08 to 2.40 V at ff_cold over the four lines, clockgen bench in the clean-clone CI run of 534069e),
so an on switch sees 1.1 to 1.5 V of gate drive and an off switch none. One booster a phase (ph1,
ph1e, ph2, ph2e) drives its line through a MIM capacitor from vddd, and the partner line holds it
at vcm between boosts (booster note). The signal-side switches keep LVT transmission gates.

A boosted NMOS takes its channel charge from vcm when it turns on and returns part of it to the
other plate, so vcm is held by a divider of about 0.9 kOhm (140 uA from the references) with 10 pF of
MIM (vcm note).

### Blocks

| Cell | Contents |
|---|---|
| ota | folded cascode for resonator1, LVT NMOS input pair, 300 uA tail, 165 uA output branches, 0.7 pF across the outputs, about 1.1 mW (its currents at 1.8 V) |
| ota_small | the same topology for resonator2, 80 uA tail, 50 uA branches, 0.32 mW (its currents at 1.8 V) |
| cmfb | switched-capacitor common-mode feedback, 53 fF sense and 27 fF refresh capacitors |
| tgate, tgate_r1, tgate_c2 | LVT transmission gates, 2/0.15 with 10/0.35, 10/0.15 with 25/0.35, and 2/0.15 with 25/0.35 for c2 to the output in resonator2 |
| bswitch, bswitch_r1 | LVT NMOS switches on a boosted line, both 8/0.15 |
| booster | one boosted line, 0.9 pF MIM driven from vddd, held at vcm by the partner line |
| input_switch | bootstrapped NMOS sampling switch for the IF; an NMOS on ph1 pulls its control node down so that it closes in 1.51 ns at ss_cold (clockgen bench in the clean-clone CI run of 534069e) |
| comparator | preamp, regenerative latch and an output latch that holds bit for a full period |
| dac | reference switches: an NMOS for vrefn, a PMOS for vrefp, LVT gates for vcm |
| bias | wide-swing cascode bias from iref with a start-up circuit |
| clockgen | non-overlapping two-phase generator with early phases, complements and the latch clock |
| vcm_divider | two 2 um res_high_po legs from vrefp to vrefn and 10 pF of MIM |

### Layout

Resonator1 is drawn by one Magic Tcl script, layout/resonator1.tcl, from the kit's device
generators. The OTA is its own cell. Its input pair is interdigitated ABBA over BAAB with dummy
fingers, and every differential pair of devices mirrors about the cell's axis. The two delay cells
sit side by side, each with its n half mirroring its p half, one row of devices under a channel of
metal-2 tracks, and each cell's MIM units in one array ringed by shorted dummy units. Only vssa taps
the substrate; the bootstrapped input switches sit in isolated substrate tied to vssd.

![resonator1](doc/layout_resonator1.png)

## Files

| Folder | Contents |
|---|---|
| xschem/ | leaf cells: ota, ota_small, cmfb, tgate, tgate_r1, tgate_c2, bswitch, bswitch_r1, booster, input_switch, comparator, dac, bias, clockgen, vcm_divider |
| spice/ | hand-written levels above them: MIM arrays, delay_sum, delay_unit, resonator1, resonator2, modulator |
| layout/ | the Magic script that draws ota and resonator1, and the plot script |
| rtl/ | iq_decimator.sv |
| benches/ | ngspice decks, one a bench, and the Icarus replay bench for the chain's bitstream |
| measure/ | SNDR, tone and I/Q level measurement (numpy) with its tests |
| signoff/ | the locked limits (a copy, never edited), the configuration and the pending list |
| tests/ | cases written by the project, and the planted faults |
| doc/ | design review, design notes, plots |
