Design review
=============

The plan was reviewed before design work by readers who had no part in it. They worked concrete
cases through the loop, the budgets and the run times, and each finding below was fixed in the plan
before any circuit was drawn. A second reading of the plan added R1 and R2. The last column names
the bench or run that covers each case, or the reason it is still open. A row marked pending stands
in signoff/pending until it is covered.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - The comparator read the resonator2 output, which adds one clock to a z^-2 loop. A numpy loop
       diverged (-41 dB SNDR at -6 dBFS).
     - serious
     - The comparator reads resonator2's delay_sum output, which runs one clock ahead.
     - chain.sndr_db and chain.iq_dbfs at tt (function_typical). The model's packet test is pending
       with the model.
   * - D2
     - The branch signs were missing. With the DAC subtracting into both resonators the loop hit its
       rails in 11 clocks.
     - serious
     - Signed gains: input +3/8, DAC into resonator1 -3/8, resonator1 into resonator2 +1/3,
       DAC into resonator2 +1/4, ring returns -1 (crossed wiring).
     - impulse bench (the project's row resonator_impulse, 2 % at most): one DAC packet must read
       0, 0, +1, 0, -1 at the delay_unit output. The sign pattern holds at every corner; the slow
       corners miss the 2 % and are pending.
   * - D3
     - Resonator1 swung to 1.3 FS (+-0.33 V per side) against a +-0.3 V OTA range, and SNDR fell to
       52.7 dB.
     - serious
     - Resonator1 scaled by 0.75 (3/8 branches, 1/3 into resonator2). Headroom is checked at
       +-0.28 V per side at ss_cold.
     - chain.sndr_db at every corner (function_corners). The model's output limit is pending with
       the model.
   * - D4
     - The OTA targets at 0.5 pF said nothing of settling into the real loads (5 to 18 % short at the
       end of a 21 ns window).
     - serious
     - Every delay cell settles to 0.3 % in ph2 and ph1 with its real load, and each OTA is sized
       from that transient.
     - delay_step prints settle_err_ph2_pct and settle_err_ph1_pct over all four cells.
   * - D5
     - The -74 dBFS thermal target needed OTAs of about 2.9 mW, past the power budget.
     - serious
     - Thermal target -70 dBFS, for DR near 68 dB.
     - Pending: the kT/C estimate and model.dr_db come with the model.
   * - D6
     - No plain switch conducts at 0.9 V at ss_cold with 1.62 V of gate drive.
     - serious
     - Bootstrapped IF input switch, LVT transmission gates elsewhere, sized from a switch bench.
     - switch_ron, run with ``signoff sim`` at each corner (no row binds it, so ``signoff run`` skips
       it). The impulse bench showed the switches' share of the slow-corner loss, and resonator1
       now uses tgate_r1. The input branch's third-order term in the model is pending with the model.
   * - D7
     - settle_us against the bias's own final value passed a dead bias, and a late iref was never
       run.
     - serious
     - settle_us is the record length unless every current ends within 10 % of iref times its
       ratio. iref is run with the supply and 20 us late.
     - startup bench and the planted faults bias_no_startup and bias_startup_stuck.
   * - D8
     - The chain run was estimated at 300 transistors. The circuit holds about 480, so a corner
       takes about 20 minutes.
     - minor
     - Only bit and the supply currents are saved, and no planted fault aims at a chain row.
     - A timed 50-clock run (130 s at tt), then full runs: the circuit holds 500 MOS and 292 MIM
       units, and a full corner took about 48 minutes with KLU and trtol=20 while five runs shared
       the machine. The chain bench has minutes = 100 (chain run-time note).
   * - D9
     - A 1024-clock SNDR moves by about +-5 dB with input phase alone.
     - minor
     - The input phase is fixed (37 degrees) and recorded in the chain bench.
     - chain.sndr_db. chain.model_sndr_db is pending with the model.
   * - D10
     - SFDR needs a longer record than SNDR.
     - minor
     - SFDR uses at least 262,144 samples.
     - Pending with the model bench.
   * - D11
     - Without a swing limit the model never recovers from overload.
     - minor
     - The model carries the OTA output limit and prints its recovery after a 1.5 FS burst.
     - Pending with the model.
   * - R1
     - Stability was judged on delay_sum alone. delay_unit has a feedback factor of 0.5 against 0.36,
       so it crosses over higher with the same OTA, and resonator2's smaller OTA was not run.
     - serious
     - delay_step runs all four delay cells in ph2 and ph1, and ota_ac runs both OTA sizes. Each
       printed value is judged.
     - delay_step.dm_overshoot_pct, ota_ac for ota and ota_small.
   * - R2
     - The OTA rows apply to the extracted layout, but only schematics are run.
     - serious
     - Analog configurations for the drawn OTA and resonator1, with ota_ac and delay_step on the
       extracted netlists.
     - Pending: no layout is drawn yet.
