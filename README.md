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

Every figure below comes from ngspice on the schematic netlists (no layout is drawn yet), in the
`signoff run` of this revision's circuits in a fresh clone. The chain at tt gave the same figures
under `signoff sim signoff/modulator.toml chain --corner tt`. The model and logic rows are not built
yet and stand in signoff/pending. In the same run both planted bias faults (start-up removed,
start-up stuck) failed bias_startup, as they must.

| Row | Limit | Figure | Source and run |
|---|---|---|---|
| function_typical: I/Q level of a -6 dBFS tone at 5.078125 MHz | -7 to -5 dBFS | -6.45 dBFS at tt (sinc-cubed droop 0.41 dB included); -6.80 to -6.47 dBFS at the other corners | schematic, chain |
| function_corners: in-band SNDR, 1024-clock record | 55 dB | 57.99 dB at tt, 64.25 dB at ss_hot, 65.41 dB at ss_cold, 68.52 dB at ff_cold | schematic, chain at every corner |
| power | 4 mW at tt | 2.55 mW (2.24 to 2.82 mW at the other corners) | schematic, chain at tt (transient supply and reference currents) |
| ota_dc_gain | 60 dB | 66.7 dB worst (ota_small at ss_hot); ota 67.4 to 70.6 dB | schematic, ota_ac at every corner |
| ota_ugf at ss_hot, 0.5 pF | 80 MHz | 216 MHz (ota), 185 MHz (ota_small) | schematic, ota_ac at ss_hot |
| ota_phase_margin at ss_hot, 0.5 pF | 60 deg | 63.1 deg (ota), 66.9 deg (ota_small) | schematic, ota_ac at ss_hot |
| dm_stability: delay-cell step overshoot | 10 % | 3.3 % worst (ss_cold), 0.04 % at tt | schematic, delay_step, all four cells |
| cm_stability: common-mode step overshoot | 10 % | 2.4 % worst (ss_hot), 0 % at tt | schematic, delay_step, all four cells |
| bias_startup | 5 us | 0.34 us worst (iref with the supply and 20 us late) | schematic, startup at every corner |
| resonator_impulse (own row) | 2 % | 1.7 % at tt, 0.6 % at ff_cold, 7.4 % at ss_hot, 6.9 % at ss_cold | schematic, impulse at every corner |
| peak_sndr, dynamic_range, sfdr, idle_noise_mismatch, model_agreement | see the specification | not built | the model comes later |
| logic rows (bench, reset test, slack, routing) | 0 failures, 0 unknowns, no negative slack | not built | the logic bench and flow come later |

The chain's spectrum at tt (Hann window over the 1024 clocks, from the `signoff sim` run named above):

![spectrum at tt](doc/spectrum_tt.png)

The plan's design targets that are missed while their limits hold: the clock generator draws
0.86 mW at tt against a 0.45 mW target (clockgen bench, 1.5 pF on each phase line), and the OTAs
draw about 0.75 mW (ota) and 0.32 mW (ota_small) against 0.7 and 0.25 mW (scratch transients of the
OTAs at tt; no project bench prints them). The worst delay cell settles to 0.25 % in ph2 and 0.34 %
in ph1 at tt, and to 2.9 % and 1.4 % at the slow corners, against a 0.3 % target (delay_step's
settle_err_ph2_pct and settle_err_ph1_pct).

## Tools and commands

The sign-off command `signoff` must be installed (it is on the project's machines). It judges every
row of the specification. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN
means that everything that failed is on the pending list in `signoff/pending`. The kit is sky130A
under `$PDK_ROOT`, with ngspice, xschem, Icarus Verilog and Python 3 with numpy (pytest and
matplotlib for the tests and plots).

| Command | What it does |
|---|---|
| `make chain` | runs the whole modulator on transistors at typical (-6 dBFS at 5.078125 MHz, 1024 clocks after warm-up, about 35 minutes), prints sndr_db, iq_dbfs and power_mw, and writes doc/spectrum_tt.png |
| `make test` | runs the measurement and logic tests |
| `signoff run signoff/modulator.toml` | every bench at every corner, the planted faults, and the verdict |

`make` alone netlists the xschem cells into build/xschem/. CI (`.ci/run`) builds from source, runs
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
-4 dBFS. The ring return is crossed p to n, which gives its -1 with no inverting stage.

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

### Blocks

| Cell | Contents |
|---|---|
| ota | folded cascode, LVT NMOS input pair, 200 uA tail, 110 uA output branches, 0.75 mW at tt |
| ota_small | the same topology for resonator2, 80 uA tail, 50 uA branches, 0.32 mW |
| cmfb | switched-capacitor common-mode feedback, 53 fF sense and 27 fF refresh capacitors |
| tgate | LVT transmission gate, 4/0.15 and 10/0.35 |
| input_switch | bootstrapped NMOS sampling switch for the IF |
| comparator | preamp, regenerative latch and an output latch that holds bit for a full period |
| dac | reference switches: an NMOS for vrefn, a PMOS for vrefp, LVT gates for vcm |
| bias | wide-swing cascode bias from iref with a start-up circuit |
| clockgen | non-overlapping two-phase generator with early phases, complements and the latch clock |

vcm is the midpoint of vrefp and vrefn, made by two 27 um res_high_po resistors and 10 pF of MIM.

## Files

| Folder | Contents |
|---|---|
| xschem/ | leaf cells: ota, ota_small, cmfb, tgate, input_switch, comparator, dac, bias, clockgen |
| spice/ | hand-written levels above them: MIM arrays, delay_sum, delay_unit, resonator1, resonator2, modulator |
| rtl/ | iq_decimator.sv |
| benches/ | ngspice decks, one a bench, and the Icarus replay bench for the chain's bitstream |
| measure/ | SNDR, tone and I/Q level measurement (numpy) with its tests |
| signoff/ | the locked limits (a copy, never edited), the configuration and the pending list |
| tests/ | cases written by the project, and the planted faults |
| doc/ | design review, design notes, plots |
