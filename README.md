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

RESULTS_TABLE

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

DESIGN_SECTION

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
