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
that run was stopped. The extraction's coupling capacitors more than double the chain's cost, so the
modulator configuration keeps the schematics until the chain is shorter.
