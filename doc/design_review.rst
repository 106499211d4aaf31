Design review
=============

The plan was reviewed before design work by readers who had no part in it. They worked concrete
cases through the loop, the budgets and the run times, and each finding below was fixed in the plan
before any circuit was drawn. A second reading of the plan added R1 and R2. The first transistor
loop was then read and run (R3 to R12), and the revised plan read again (D12 to D16). R13 came
from a later run of resonator2's cells, R14 to R16 from the crossed-corner runs and R17 from a CI
run's mismatch samples. The last column names the bench or run that covers each case, or the
reason it is still open. A row marked pending stands in signoff/pending until it is covered.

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
       0, 0, +1, 0, -1 at the delay_unit output, at every corner.
   * - D3
     - Resonator1 swung to 1.3 FS (+-0.33 V per side) against a +-0.3 V OTA range, and SNDR fell to
       52.7 dB.
     - serious
     - Resonator1 scaled by 0.75 (3/8 branches, 1/3 into resonator2). Headroom is checked at
       +-0.28 V per side at ss_cold.
     - chain.sndr_db at every corner (function_corners). headroom bench at ss_cold (row
       ota_headroom): resonator1's OTA held at +-0.28 V per side, every device's drain-source margin
       above Vdsat at least 100 mV. At ss_hot the cascodes keep far less (row ota_headroom_hot,
       pending). The model's output limit is pending with the model.
   * - D4
     - The OTA targets at 0.5 pF said nothing of settling into the real loads (5 to 18 % short at the
       end of a 21 ns window).
     - serious
     - Every delay cell settles to 0.3 % in ph2 and ph1 with its real load, and each OTA is sized
       from that transient.
     - delay_step prints settle_err_ph2_pct and settle_err_ph1_pct over all four cells. No row
       gates them. Resonator1's cells meet 0.3 % at ss_hot within a few hundredths; resonator2's
       smaller OTA misses it at the slow corners (README, design targets missed).
   * - D5
     - The -74 dBFS thermal target needed OTAs of about 2.9 mW, past the power budget.
     - serious
     - Thermal target -70 dBFS, for DR near 68 dB.
     - Pending: the kT/C estimate and model.dr_db come with the model.
   * - D6
     - No plain switch conducts at 0.9 V at ss_cold with 1.62 V of gate drive.
     - serious
     - Bootstrapped IF input switch, LVT transmission gates elsewhere, sized from a switch bench.
     - switch_ron, run with ``signoff sim`` and recorded in the switch on-resistance note (no row
       binds it, so ``signoff run`` skips it). It stops at the slow corners on the reworked input
       switch (pending). The switches at vcm and the virtual grounds became
       boosted NMOS devices (R3). The input branch's third-order term is pending with the model.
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
     - signoff/resonator1.toml: DRC, LVS, the three OTA rows on the extracted ota and the two
       stability rows on the extracted resonator1. The modulator configuration also simulates both
       cells from their extraction, with each device's fingers merged (chain run-time note).
   * - R3
     - The slow-corner loss was put on the OTA from a wrong gm. Ideal vcm-side switches alone left
       3.8 % at ss_hot, 1.5 times the OTA current alone 2.8 % at ss_cold (impulse, 2 % row).
     - serious
     - Boosted NMOS switches at vcm and the virtual grounds (booster, bswitch_r1, bswitch), and
       1.5 times the current in resonator1's OTA. The note on the slow-corner switches is corrected.
     - resonator_impulse at every corner, and resonator_impulse_mismatch over ten seeds at tt.
   * - R4
     - The bootstrapped input switch put 2.22 V gate to drain on one device at ff_cold with the
       input at 1.15 V.
     - serious
     - The bootstrap pulls its gate down into the clock line itself, so no internal node swings past
       its neighbours (input switch cell). M9, which returns the gate to the line, is widened to
       8/0.15 so the gate follows the line down as ph1 falls.
     - device_voltage (1.98 V) on the stress bench at ss_cold and ff_cold, with trtol=1: 1.980 V
       at ss_cold (M9 at the opening edge), 2.026 V at ff_cold, where the gate-drain kicks of the
       clock and booster stages carry nodes past the rails (pending, clock generator edges note);
       1.880 V at tt and 1.900 V at ss_hot in `signoff sim` runs.
   * - R5
     - delay_step and impulse took vcm from an ideal source, drove the DAC plates from ideal
       sources, and impulse had no source resistance at its inputs.
     - serious
     - Both benches use the vcm_divider cell, the real dac driven by a bit through 100 ohm with
       0.2 ns edges, and 50 ohm at the inputs. In delay_step bit and bitb stay low outside the
       packet, so the plates rest at vcm.
     - delay_step and impulse as rebuilt. vcm_accuracy (10 mV) found the boosted switches pulling
       vcm high, which the divider now holds (vcm note). With the real divider cm_stability read
       11.5 % at ff_cold, where vcm's own clocked dip fell in the kick's window. delay_step now
       kicks in clock 25 and subtracts clock 24, and reads 0 % at ff_cold (common-mode kick note).
       The kick moved to 1257 ns once the mended clock generator showed that 1252 ns fell at the
       end of ph2, on its falling edge; both benches source one script for the measurement.
   * - R6
     - The table above claimed a headroom check, 0.3 % settling and switch_ron coverage that no run
       gave.
     - serious
     - A headroom bench, the settling figures stated where they miss, switch_ron recorded, and this
       table written to what was run.
     - ota_headroom at ss_cold; rows D3, D4 and D6 above.
   * - R7
     - The chain's trtol=20 had been compared with the default over 15 clocks of power only.
     - serious
     - The trtol bench runs resonator1 and resonator2 open at the DAC, with the bits of an ideal
       loop, once with trtol=20 and once with the default, and compares their outputs at the end of
       each ph1 over 100 clocks. A closed loop parts at the first differing bit, which came in the
       first clock.
     - ``make trtol`` at tt and ff_cold, recorded in the truncation-tolerance note. Gear
       integration and device bypass, tried for the ff_cold chain's run time, each differ from the
       default by more than trtol=20 does (chain run-time note), so the setting stays. Pending.
   * - R8
     - A delay cell with its common-mode loop cut passed both stability rows while its output sat
       50 mV off vcm.
     - minor
     - A row on each cell's output common mode against vcm. The offset it found came from the
       OTAs' current balance against the bias cell and from the drawn channel, which ran vbn, vbp
       and vcm beside clock lines; ota's sinks now have the bias cell's finger width, vbn and vbp
       are decoupled, and the biases and vcm take the channel's lowest tracks between vssa and vdda
       (cold common-mode note).
     - cell_common_mode (20 mV) in delay_step at every corner: 15.3 mV worst (ff_cold,
       delay_unit_r1) in `signoff sim` runs; 18.3 and 19.9 mV at the sf and fs cold crossings.
   * - R9
     - The comparator bench held its input still, while in the loop it moves up to 150 mV within
       1.5 ns of the latch edge.
     - minor
     - A moving-input case in the comparator bench.
     - comparator_moving_input (5 ns), met at every corner (3.29 ns worst) since the preamp outputs
       are equalised until the latch edge and the latch starts about 1 ns later (comparator note).
   * - R10
     - The OTA phase margin fell below 60 deg at cold corners with low capacitance.
     - minor
     - Larger compensation, traded against the ss_hot transfer (OTA compensation note).
     - ota_phase_margin_all at every corner, both OTAs, on the extracted ota (62.5 deg worst over
       the corners and crossings since its rework with resistors behind its output capacitors).
       ota_phase_margin_crossed adds 1.62 and 1.98 V, -40 and 85 C on each corner's process; the
       reworked ota_small read 59.86 deg on ff at -40 C and 1.62 V, and 60.6 deg with its output
       capacitors at 5.5 um squares.
   * - R11
     - The resonators lost charge at the crossings (sf_cold 4.9 %, ss at 1.98 V and 85 C 4.6 %).
     - serious
     - As R3, and resonator1's ota reworked (resonator1 settling note).
     - Crossed runs recorded in the crossed-corner note. On the present cells resonator_impulse
       holds at every corner and crossing (1.83 % worst, resonator2 at ff, 85 C, 1.62 V), after
       resonator2's switches were resized (resonator2 settling note).
   * - R12
     - Three mutations of measure/ passed all tests: a symmetric Hann window, RMS in place of the
       mean of abs(I + jQ), and an exclusive band edge.
     - minor
     - Known-answer tests for each. measure/worst.py, used only by its tests, was removed.
     - ``make test`` (measure/tests/test_known_answers.py); each mutation fails at least one test.
   * - R13
     - Small ph2 steps across zero rang in resonator2's cells at ss_cold (7.7 %, 15 % while the
       common mode recovered) through c2's 3.6 kOhm output gate.
     - serious
     - tgate_c2 (PMOS 25/0.35).
     - delay_step, clocks 43 to 47: 4.83 to 0.06 % at ss_cold.
   * - R14
     - resonator1's packet came back at 0.77 and -0.44 (56 %) at ss, -40 C, 1.62 V with low R and
       C: the impulse bench hung both copies on one clock generator, booster set, vcm divider and
       bias cell, and the doubled load left the boosted lines creeping up and the open resonator
       ringing at full swing.
     - minor
     - Each copy has its own set, as one modulator does (impulse loading note).
     - resonator_impulse at every corner; the nine crossings are recorded runs, 1.78 % worst
       (crossed-corner note).
   * - R15
     - The clockgen bench held resonator1's share of the line load as schematic switches with wire
       estimates; the drawn resonator1 adds 94 to 213 fF on each line. The boosted lines rise
       0.11 to 0.25 V less than the bench showed, the non-overlap at ss_cold comes within 0.03 ns
       of its 1.5 ns limit, and vddd draws 322 uW against the plan's 0.3 mW.
     - minor
     - The bench carries resonator1 from its extraction. The rows hold; the power target is listed
       as missed in the README, the boost margin is in the booster note.
     - clock rows in the clockgen bench at every corner (clock generator edges note).
   * - R16
     - At ss_cold the bootstrapped input switch's gate took 14.8 ns of ph1's 23.5 ns to rise
       (15.7 ns at ss, -40 C, 1.62 V with low R and C): ctl could fall only through a PMOS.
     - serious
     - M10, an NMOS on ph1 that pulls ctl to the bottom plate, in the cell and in resonator1's
       drawing (input switch turn-on note).
     - input_switch_turn_on (own row, 5 ns) in the clockgen bench.
   * - R17
     - resonator2's delay cells spread 4.6 to 4.8 mV rms in offset over twenty mismatch samples at
       tt, so ten samples miss the 10 mV of cell_offset_mismatch about as often as not (12.6 mV
       in one of the ten of the CI run of eaf791f).
     - serious
     - None yet: ota_small's input pair, sinks and PMOS sources need about four times their
       area, and the cmfb larger sense capacitors (cell offset mismatch note). The ten samples of
       9dc8d4e's CI run read 9.54 mV worst, so the row is met by that draw, not by margin.
     - cell_offset_mismatch in delay_step's ten samples at tt (met at 9.54 mV in the CI run of
       9dc8d4e).
   * - D12
     - The power table summed to 4.09 mW, over the 4 mW row.
     - serious
     - Table rebuilt from the chain's measured split per supply: 3.4 mW at tt.
     - power at tt (chain.power_mw): 3.86 mW in the clean-clone CI run of 9dc8d4e, after ota_small and then
       resonator1's ota took more current for their settling, so the 3.4 mW target is missed while
       the 4 mW row holds.
   * - D13
     - Boosting to vcm + vddd put 2.12 V (2.34 V in overload) from gate to source at ff_cold.
     - serious
     - Lines swing from vcm to about vcm + 0.8 vddd (booster note).
     - The clockgen bench prints each line's high level (2.45 to 2.55 V at ff_cold). The stress
       bench reads M5 at 1.68 V at most. The early lines' ringing is gone (clock generator edges
       note). ff_cold reads 2.026 V on the boosters' first inverter, from the gate-drain kicks of
       the driving stages; the 2.051 V read before was trapezoidal ringing (device_voltage,
       pending, clock generator edges note).
   * - D14
     - A booster that refills from vcm pulls vcm 12 to 30 mV low.
     - minor
     - The booster's bottom plate is driven from vddd and its line only held at vcm.
     - vcm_accuracy in delay_step (10 mV).
   * - D15
     - A boosted NMOS opens late on its edge, which can eat the 0.3 ns early lead.
     - minor
     - The lead is measured at the switch thresholds on the loaded lines.
     - clock_early_lead in the clockgen bench, with the four boosters and every line's real load.
   * - D16
     - The ff_cold chain took 70 of CI's 90 minutes before any layout work.
     - minor
     - Each chain is timed and its minutes set from it; CI's runs are recorded. The extraction's
       per-finger devices, which tripled the load time, are merged back (make pex).
     - The chain run-time note and the README. The early phase lines, driven far harder than
       their load needed, made the cold corners ring in the integrator; with them mended the
       25-clock ff_cold record takes 43 % fewer iterations, and a clean-clone CI run took 76
       minutes with the ff_cold chain at 75.
