# The chain's truncation tolerance

The chain runs with `.option trtol=20`, which halves its time points (chain run-time note). Before
this check it had been compared with the default tolerance (trtol=7) on power over 15 clocks only.

## Closed loop
The first comparison ran the whole modulator twice over 100 clocks at tt, once with each
tolerance, and compared the resonator outputs clock by clock up to the first clock whose bit
differed. The bits differed in the first clock, before the common mode had settled, so the closed
loop gave no window at all: a sigma-delta loop parts at its first differing decision.

## Open loop (`make trtol`, benches/trtol.sp)
The bench opens the loop at the DAC. Both resonators, the clock generator, the boosters, the bias,
the vcm divider and the dac run with the chain's input, and the dac takes the bits of an ideal model
of the loop for that input (tests/cases/trtol_bits.spice, written by make_trtol_bits.py). Each
resonator output is read at the end of ph1, where the comparator and the next stage sample it, over
clocks 10 to 109, once with trtol=20 and once with the default.

| Run | Corner | resonator1 | resonator2 |
|---|---|---|---|
| trtol=20 against 7 | tt | 8.6 % | 13.7 % |
| trtol=20 against 7 | ff_cold | 2.2 % | 12.2 % |
| trtol=10 against 7 | tt | 2.6 % | 6.5 % |

The figures are the largest difference over the 100 clocks in percent of the 0.5 V full scale
(`signoff sim` of the trtol bench and of a scratch copy with trtol=10). With the loop open the
resonators do not forget an error, so each clock's error adds to the ones before. The error that
one clock adds (d(n) + d(n-2), since the ring returns its state with a sign change two clocks
later) has a median of 0.20 % and a largest value of 2.4 % of full scale at tt with trtol=20.

## Verdict
trtol=20 misses the 0.1 % criterion by a wide margin, and so does trtol=10. The default tolerance
would lengthen every chain by about 1.7 times (ngspice note in the tool notes: 185 s against 107 s for
126 clocks), which puts the ff_cold chain past CI's limit. The chain therefore still runs with
trtol=20, and the finding stays open in signoff/pending (chain_truncation_tolerance) until either
the chain is made shorter or a tolerance is found that passes. Whether the default tolerance is
itself converged was not run: a comparison of trtol=7 against a tighter setting is the next step.
