# Chain run time

The first timed run of the whole modulator (500 MOS, 292 MIM units) took 130 s for 50 clocks at tt,
2.6 s a clock. The plan had assumed 1.1 ms a Newton iteration. The real figure was 5 ms, at 4.7
iterations and 140 time points a clock, so 1100 clocks would have taken about 47 minutes a corner.

Cause: the sparse solver's cost per iteration, not the device count alone.

Fix: the configuration sets `klu` for every run. The same 15-clock record then took 26.6 s of
analysis against 41.1 s with the default solver, with 2139 time points against 2094
(power differed by 0.04 %; the bitstreams of that short run were not compared). A corner now takes about 33 minutes on one core. The first full tt run
hit the default 30-minute limit, so the chain bench has `minutes = 70`, twice the estimate. Corners run
in parallel under `signoff run`, so the chain sets CI's length at about 40 minutes. No noise
analysis runs with KLU.
