# Chain run time

The first timed run of the whole modulator (500 MOS, 292 MIM units) took 130 s for 50 clocks at tt,
2.6 s a clock. The plan had assumed 1.1 ms a Newton iteration. A 15-clock record showed about 4 ms,
at 4.7 iterations and 140 time points a clock, so 1100 clocks would have taken about 47 minutes a
corner on an idle machine.

## Attempt 1: KLU
The configuration sets `klu` for every run. The same 15-clock record took 26.6 s of analysis against
41.1 s with the default solver (2139 time points against 2094, power within 0.04 %). The full tt run
still hit the 30-minute default limit, and then a 70-minute limit, with eight simulations sharing the
machine's eight threads. Under that load the 15-clock record took 74 s.

## Attempt 2: a looser truncation tolerance
With `.option trtol=20` in the chain deck, the 15-clock record under the same load took 45 s with
1104 time points against 2219, and power agreed within 0.02 %.

The full tt record with trtol=20 finished in about 48 minutes with five simulations sharing the
machine, and gave sndr_db = 57.99, iq_dbfs = -6.451 and power_mw = 2.554. The same record with the
default tolerance passed the 70-minute limit, so the two settings have not been compared over a full
record. That comparison stays open, and the SNDR at tt may move by the error that trtol=20 brings.

In the `signoff run` of the same circuits in a fresh clone, with the four corners in parallel, the
chain gave 57.99 dB at tt, 64.25 dB at ss_hot, 65.41 dB at ss_cold and 68.52 dB at ff_cold, and the
spec check took 71 minutes in all. tt and the slow corners finished in about 45 minutes, ff_cold in
about 70. The chain bench has `minutes = 110`, and the chain sets the length of CI.

## With the boosted switches and the drawn cells
A `signoff sim` of the chain at tt with the boosted switches, on schematics, took 35 minutes of wall
time and 26 CPU minutes while several other simulations shared the machine. With ota and resonator1
taken from their C-only extraction in the modulator configuration, the four chains of a whole
`signoff run` had each used 58 CPU minutes after 83 minutes of wall time, with none finished, when
that run was stopped. We first put that down to the extraction's coupling capacitors. The section
on merged fingers below shows that the device count was the cause.

## ff_cold with the boosted switches
In the CI run of the schematics with the boosted switches, the ff_cold chain had not finished after
its 110-minute limit, while tt, ss_hot and ss_cold finished. A `signoff sim` of the chain at ff_cold
on an otherwise idle machine, cut to 106 clocks, took 660 s (6.2 s a clock), which pointed to about
114 minutes for the full 1,100 clocks. That did not hold for the whole record. With the next revision (ota_small reworked and the input switch's M9 widened), a
clean-clone run of `.ci/run` finished the four chains in these times, with up to ten simulations
sharing the machine for the first 35 minutes:

| Corner | Chain time | sndr_db | power_mw |
|---|---|---|---|
| tt | 27.8 min | 63.53 | 3.57 |
| ss_hot | 25.8 min | 63.16 | 3.19 |
| ss_cold | 27.3 min | 69.72 | 3.13 |
| ff_cold | 68.6 min | 69.32 | 3.93 |

The whole `.ci/run` took 69 minutes, 3.7 s a clock for the ff_cold chain. A second clean-clone run,
after ota_small's output capacitors went from 5.2 to 5.5 um squares, took 73 minutes: 28.4, 25.5,
26.7 and 72.3 minutes for tt, ss_hot, ss_cold and ff_cold, with 65.90, 68.00, 73.18 and 65.07 dB.
The SNDR of one 1024-clock record moves by several dB with such small changes. Whether the first clocks
cost more than the later ones or the two cell changes made the difference was not run apart.

The runs below, on the cells of the revision before (old ota_small and input switch), repeat the
same 25-clock record (the chain deck cut at 1.255 us, run by hand with the configuration's options)
with one change at a time. Iterations are ngspice's count for the transient,
which the run time follows when the machine's load is the same.

| Run (25 clocks) | Iterations | Time points | Rejected |
|---|---|---|---|
| ff_cold, trap, trtol=20 (the chain's setting) | 45,425 | 3,702 | 704 |
| tt, the same | 12,558 | 2,202 | 249 |
| ss_hot, the same | 12,149 | 2,266 | 288 |
| ss_cold, the same | 16,002 | 2,304 | 280 |
| ff_cold, largest step 1, 0.5 and 0.25 ns | 47,110, 50,246, 56,208 | 4,437 to 7,630 | about 680 |
| ff_cold, itl4 = 30 or 100 | 45,425 | 3,702 | 704 |
| ff_cold, gmin = 1e-10 | 46,274 | 3,717 | 692 |
| ff_cold, clock source edges 1 ns | 51,857 | 3,524 | 668 |
| ff_cold, gear, trtol=7 | 37,711 | 8,420 | 2,399 |
| ff_cold, device bypass | 45,014 (1.25 times less time) | 3,651 | 680 |

A step-by-step count after 1 us at ff_cold put most of the cost in a few time points right after
each clock edge (0.1 to 1.9 ns after it), each taking about 110 iterations, while the points between
edges took 3 to 9. Diagnostic copies that replaced one block at a time by an ideal element (the
four boosters, the input switches, the boosted NMOS switches, the transmission gates, the vcm
divider, the comparator) all stayed between 44,400 and 49,000 iterations, so none of those blocks
alone causes it. The clock generator alone with 1 pF on each line takes 16,213 iterations at ff_cold
and 13,942 at tt, so its own edges do not explain the factor of 3.6 between ff_cold and tt either.
The OTAs, their common-mode feedback and the DAC were not replaced. Temperature is what moves it: the same
record with the ff models at 27 C takes 13,880 iterations, and tt at -40 C takes 30,806.

The clock generator in its place does. With the ten phase lines driven by ideal pulses of 100 ps
edges and the same non-overlap (0.65 ns) in place of the clock generator, the ff_cold record takes
19,310 iterations and 379 rejected points, against 45,425 and 704. Its drivers were sized for
1.5 pF lines, well above the real loads, and the stress bench sees its lines pass the rails by 9 to
94 mV at their edges at ff_cold (input-switch stress note). Halving the eight line drivers (20/0.15 PMOS and
6/0.15 NMOS, in a scratch copy) did not help: 43,654 iterations, with the clock rows still met at
ff_cold and ss_hot. What in the clock generator's own switching costs the extra iterations at -40 C
is not found yet.

Neither faster setting keeps the chain's accuracy. The open-loop comparison of the truncation-tolerance
note, against trap at trtol=7 at tt, gives these per-clock errors (median and largest, in percent of
full scale, resonator1 then resonator2):

| Setting | resonator1 | resonator2 |
|---|---|---|
| device bypass, trtol=7 | 0.10 and 0.91 % | 0.50 and 4.6 % |
| gear, trtol=7 | 0.79 and 4.8 % | 1.85 and 5.5 % |
| gear, bypass, trtol=20 | 1.8 and 9.4 % | 2.8 and 13.1 % |

The chain keeps trap with trtol=20 and its 100-minute limit, which leaves ff_cold about 30 minutes
of margin.

## Merged fingers in the extraction
Magic writes each finger of a drawn transistor as a device of its own. The extracted resonator1 has
878 transistors and 214 MIM units, and each OTA alone has 326 devices where its schematic has 13,
because a schematic device is one BSIM4 instance with nf fingers. The impulse bench at ss_hot,
run by hand with `rusage all` on the decks that `signoff sim` wrote, shows where the time goes:

| Run (impulse, ss_hot) | Iterations | Time points | Load time | Analysis time |
|---|---|---|---|---|
| schematic | 27,942 | 6,382 | 103 s | 136 s |
| extraction as Magic writes it | 29,959 | 6,849 | 371 s | 484 s |

The iteration count rises by 7 % and the time spent loading devices by 3.6 times, so the
capacitors cost little and the per-finger devices cost the rest. `make pex` therefore passes the
extraction through layout/merge_fingers.py, which writes the fingers of each device (same gate,
body, model, width and length between the same two nets) as one instance with nf fingers and the
summed drain and source areas and perimeters. Capacitors pass unchanged. resonator1 drops to 132
transistors, and the OTA's devices keep their schematic names, so the headroom bench probes them as
before (102.86 mV at ss_cold on the extracted OTA, as on its schematic).

The two forms of the same extraction agree closely but not exactly. At ss_hot the merged netlist
gives the OTA 68.08 dB, 167.8 MHz and 64.19 deg where the per-finger one gives 67.88 dB,
165.7 MHz and 64.59 deg, and resonator1's impulse error reads 5.43 % against 5.78 %
(`signoff sim` of ota_ac and impulse on each). The impulse bench took 3 min 13 s on the merged
netlist against 8 min 33 s on the per-finger one and 2 min 40 s on the schematic, with other
simulations sharing the machine.

With the merged extraction of ota and resonator1 (landed OTA, before resonator1's settling change)
the chain took 31.7 minutes at tt and 85.2 minutes at ff_cold, each a `signoff sim` with four to
eight other simulations sharing the machine. tt read 66.5 dB, -6.25 dBFS and 3.69 mW, and ff_cold
69.1 dB. The schematic chains had taken 28.4 and 72.3 minutes in the last clean-clone CI run, so
the extraction costs ff_cold about 18 %, and CI's length follows the ff_cold chain.

A clean-clone run of `.ci/run` on the revision that also reworked resonator1's ota, compacted its
layout and added the comparator's equaliser then failed after 101 minutes. Its chains took 46.5
minutes at tt, 41.5 at ss_hot and 46.0 at ss_cold, with up to ten other simulations sharing the
machine, and read 66.24, 64.94 and 71.35 dB, and 3.85 mW at tt. The ff_cold chain had used 92
CPU minutes when the chain's 100-minute limit stopped it, against 85 CPU minutes in the `signoff
sim` above. The limit is now 120 minutes, which no CI run has tried yet, and a CI run on the
extracted cells takes over 100 minutes, against the 90 minutes asked of it.

## The clock generator's early lines
The cost at ff_cold came from the clock generator's early lines. They carry only a booster input
each (ph1eb and ph2eb carry nothing in the modulator), yet they had the same 12/40 um drivers as the
heavy late lines, so they switched in 20 to 28 ps at ff_cold. On nodes that fast the trapezoidal
rule rings from step to step, and the truncation test rejects point after point. The early chains
are now small and each early line carries a 7 x 7 um MIM capacitor. The clock generator edges note
has the evidence, the sizes and the clock rows.

One statement above needs correcting. The clock generator alone with 1 pF on each line did not show
the cost because those loads slow the edges, and the same 1 pF loads added inside the chain cut
ff_cold from 49,512 to 31,302 iterations. So the clock generator's own edges do explain most of the
factor between ff_cold and tt, which also answers the question left open above. The ideal phase
lines now take 24,608 iterations at ff_cold on the current cells, against 19,310 on the cells of the
earlier runs.

The 25-clock record on the current cells, with the chain's options (trap, trtol=20, klu, one
thread), run by hand with `rusage all` from the deck that `signoff sim` wrote:

| Run (25 clocks) | Iterations | Time points | Rejected | Analysis time |
|---|---|---|---|---|
| ff_cold, landed clock generator | 49,512 | 3,924 | 764 | 166 s |
| tt, landed clock generator | 14,289 | 2,555 | 440 | 50 s |
| ff_cold, ideal phase lines with 100 ps edges | 24,608 | 4,788 | 469 | 52 s |
| ff_cold, new clock generator | 28,018 | 3,172 | 649 | 114 s |
| tt, new clock generator | 14,099 | 2,560 | 474 | 55 s |

Other simulations shared the machine during these runs, so the iteration counts are the better
comparison. ff_cold now needs 43 % fewer iterations, twice tt's count instead of 3.5 times, and tt
is unchanged. Power at tt on the same record went from 3.850 to 3.847 mW.

A `signoff sim` of the full chain at ff_cold on the new clock generator, with four to six other
simulations sharing the machine, had used 61 CPU minutes after 62 minutes of wall time when it was
stopped unfinished. The CI run below gives the full record's time.

A clean-clone run of `.ci/run` with an empty HOME on the revision with the new clock generator
(and, in the same revision, ota's sinks at the bias cell's finger width, resonator2's switches
resized and more decoupling on vbn, vbp and vcm) passed in 76 minutes. The chains started together
and took these times, with up to ten simulations sharing the eight cores for most of the first 50
minutes:

| Corner | Chain time | sndr_db | power_mw |
|---|---|---|---|
| tt | 41 min | 63.83 | 3.85 |
| ss_hot | 41 min | 69.68 | 3.44 |
| ss_cold | 50 min | 74.79 | 3.38 |
| ff_cold | 75 min | 57.88 | 4.25 |

ff_cold took 75 minutes against more than 100 in the run before, which fits the 25-clock record
(the analysis time there fell from 166 s to 114 s). Its SNDR fell to 57.88 dB, against 65 to 69 dB
on earlier revisions, and its noise between 4 and 6 MHz sits about 9 dB above that of the other
corners in the same run, so the notch is shallower at ff_cold. Which of the revision's changes did
this, or whether trtol=20 lets it through, has not been run apart.

The clean-clone run on ecd6274 (resonator2's c2 output switches as tgate_c2, delay_step 600 ns
longer) passed in 66 minutes with an empty HOME:

| Corner | Chain time | sndr_db | power_mw |
|---|---|---|---|
| tt | 37 min | 62.35 | 3.85 |
| ss_hot | 37 min | 73.87 | 3.44 |
| ss_cold | 45 min | 67.12 | 3.38 |
| ff_cold | 65 min | 59.39 | 4.25 |

The times are the file times of each chain's deck and log in the run's folder. For the last seven minutes
ten scratch delay_step runs shared the machine with the ff_cold chain.


The clean-clone run on eaf791f (the input switch's M10 in the cell and in resonator1's drawing,
the impulse and clockgen benches on the modulator's loads) ran in 34 minutes with an empty HOME, and the configuration gave SIGNOFF FAIL on cell_offset_mismatch alone, which is now
pending (cell offset mismatch note):

| Corner | Chain time | sndr_db | power_mw |
|---|---|---|---|
| tt | 21 min | 70.05 | 3.86 |
| ss_hot | 21 min | 71.67 | 3.44 |
| ss_cold | 25 min | 62.86 | 3.38 |
| ff_cold | 34 min | 61.94 | 4.26 |

The chain deck did not change, and M10 is the only change in the circuit that it simulates, so the
bootstrap's closing edge as it was before M10 (1.34 ns at tt and 14.8 ns at ss_cold, input switch
turn-on note) looks like what cost the time; the time points were not counted to show it. The SNDR moved
by up to 7.7 dB at tt between the two runs, in both directions over the corners.

The clean-clone run on 9dc8d4e (resonator1 redrawn with the biases and vcm on the channel's lowest
tracks, the stress bench at trtol=1) ran in 65 minutes with an empty HOME, and the configuration
gave SIGNOFF FAIL only on the pending row of cell_offset_mismatch, which that draw met. The
clean-clone run on 61242b6, whose circuits, decks and layout script are those of 9dc8d4e (it
changes only documents and signoff/pending), ran in 26 minutes and gave SIGNOFF OPEN, with every
figure of the report the same to the last digit:

| Corner | Chain time, 9dc8d4e | Chain time, 61242b6 | sndr_db | power_mw |
|---|---|---|---|---|
| tt | 37 min | 15 min | 65.66 | 3.86 |
| ss_hot | 36 min | 14 min | 65.18 | 3.45 |
| ss_cold | 39 min | 15 min | 63.83 | 3.39 |
| ff_cold | 64 min | 25 min | 66.54 | 4.26 |

This disproves the diagnosis above. The same circuit, simulated the same way, took between 25 and
65 minutes here (and 70 minutes in the project's CI on 9dc8d4e), so the swings in the run time
recorded in this note come from the machine and what else it was running, which was not recorded
for those runs, not from the circuit. M10 is not shown to have shortened the eaf791f run, and the
slow runs of ecd6274 and 5d84ee3 are not shown to come from the bootstrap's edges. The time points were not counted in any of these
runs. Each stayed inside the 120 minutes of the chain's limit.
