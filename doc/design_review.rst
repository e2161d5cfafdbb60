==========================
shipeak plan design review
==========================

1. Scope
========

The plan of the channel was reviewed before the first circuit was
designed, by reviewers who received only the requirements and the plan.
They worked concrete cases through it by hand and reported only faults
that they could show with a failing case. The plan was then fixed. A
second reading of the plan against the requirements added the cases
R1 to R4. Each case below names the test or run that covers it and the
result of the latest run, with its corner and netlist.

2. Findings
===========

The findings are listed in the table below. "Schematic" means the
hand-written SPICE of every block with estimated wire loads.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run, result
   * - DR1
     - Pole-zero cancellation makes the pulse gain k·τf/τ rather than
       Cd/Cf2, and the CSA's closed-loop rise costs 2 to 5% more, so
       the channel gain fell to 34 to 36 mV/p.e. at tt.
     - high
     - k = Rf2/(Rs + Rpz) set near 0.64, vsh = 0.43 V.
     - gain_typical and gain_corners rows, channel bench. Met: 39.59 mV/p.e. at tt, 38.21 to 39.63 over the corners.
   * - DR2
     - A detector clamped below the baseline while armed saturates its
       OTA, and the loop overshoots by 20 to 60 mV when the window
       opens, so 1 p.e. reads several p.e. high.
     - high
     - The loop stays linear while armed: charging on and a weak sink,
       released by the trigger. No clamp level.
     - peak_error_1pe row (2 mV), channel bench, every corner. Met: 0.35 to 0.56 mV over the corners.
   * - DR3
     - Ladder noise on vcm is amplified 84 times with the signal, and
       reset kicks through the ladder self-trigger the channel.
     - high
     - vcm and vsh each behind their own RC low-pass of 10 µs or more,
       no reset level on the ladder, bias block and vref source
       impedance in the noise and ratio benches.
     - snr row, noise bench with the bias block. Met: 16.9 (ff_hot) to 26.8 (ss_cold).
   * - DR4
     - The synchroniser's 20 to 30 ns latency was added to the hold
       delay.
     - medium
     - The counter ends the window at code minus two cycles.
     - hold_edge_delay row at code 30 on the whole channel. The Icarus
       bench at codes 0, 1, 2, 3, 100 and 255 is not built yet
       (pending). Met: 301.4 ns (tt) to 309.8 ns (ff_hot).
   * - DR5
     - Hold charge dumped into a reset tap left the capacitor above the
       baseline, so 1 p.e. arriving 200 ns after a re-arm read high.
     - medium
     - Reset by a strong sink with the loop closed, 16 cycles, no
       reference.
     - rearm_error row (2 mV), rearm bench. 0.014 mV at tt and 0.018 mV at ff_hot. No value at ss_cold, where the bench stops in its next run (R2), so the row is open.
   * - DR6
     - With Cd of 1 to 2 pF the CSA's closed-loop output resistance in
       series with Rs moved the range ratio by 2.7 to 5.5%.
     - medium
     - Cd 0.5 pF or less, CSA output node under 0.2 pF besides Cf and
       Cd, CSA gain 75 dB or more.
     - range_ratio row, ratio bench, 30 mismatch samples a corner.
       Met: 7.787 at ff_hot, 3σ of 30 samples.
   * - DR7
     - A tail falling through vth in ARMED spends 25 ns in a 3 mV
       hysteresis band under 6 mVpp of ripple, so trig re-fires.
     - medium
     - Hysteresis 10 mV or more, ripple crest at the shaper output
       2 mV or less.
     - false_triggers row, ripple bench. Met: no false edge at any corner.
   * - DR8
     - A 3 mV crest plus 3 mV of switch drive gives up the 4 mV stretch
       row.
     - medium
     - Crest 2 mV, switch drive 1 mV.
     - pedestal_shift and pedestal_shift_stretch rows. pedestal_shift met at 4.53 mV (ss_cold). The 4 mV stretch row is missed at every corner (4.01 to 4.53 mV).
   * - DR9
     - The detector loop's crossover rises with the charger's gm, so
       60° at 1 µA fell to 13 to 29° at the tracking current.
     - medium
     - Phase margin taken at the armed sink current and at the largest
       tracking current, the lesser printed.
     - stability_peakdet row. Met: 55.2° (tt) to 66.1° (ss_cold), the lesser of the two currents.
   * - DR10
     - valid rose on the hold edge, before the buffer had settled, and
       HOLD outlasted the 2.5 µs of the droop row.
     - medium
     - HOLD of 250 cycles, valid from 20 cycles after the hold edge.
     - valid_delay row on the whole channel, droop bench. valid_delay met at tt and ss_cold (200.4 and 200.5 ns) and missed at ff_hot (180.2 ns), where the gate netlist miscounts inside the channel. droop is missed at ff_hot for the same cause. Both are open.
   * - DR11
     - About 100 to 130 µs of whole-channel transient is 40 to 90 CPU
       minutes.
     - low
     - Benches run side by side, faults aim at short benches.
     - CI wall time in the README. 54 minutes of sign-off time on 8 cores.
   * - R1
     - Pile-up, droop and pedestal shift are binding on the extracted
       detector, but the plan judged them on its schematic only, so a
       faulty layout would pass.
     - high
     - A configuration of kind analog for the drawn peakdet, and the
       whole-channel decks on its extracted netlist.
     - Not built yet. The layout, its configuration and the extracted
       runs stand in signoff/pending.
   * - R2
     - A 12.5 p.e. pulse ignored in RESET leaves the detector high if
       the armed sink is only 2 µA, so a 1 p.e. pulse on its tail reads
       about 3 p.e.
     - high
     - Armed sink sized to follow the steepest full-scale tail (about
       10 µA on 4 pF). The sequence is in the rearm bench.
     - ignored_error row (2 mV), with ignored_in_reset to show that the
       case is the one meant. Met at tt and ff_hot (0.017 and 0.025 mV). At ss_cold trig is still high on the 12.5 p.e. tail when the 1 p.e. pulse arrives, so no window opens and the row has no value. It is open.
   * - R3
     - Ripple and clock are both 100 MHz, so a reading at one time
       after the hold edge sees one ripple phase, and buffer
       feedthrough at the output was not budgeted.
     - medium
     - The ripple bench takes the largest distance of the output from
       its ripple-free value over a whole period after valid, at four
       ripple-to-clock phases. Buffer feedthrough is in the budget.
     - pedestal_shift row. Met: 4.53 mV at ss_cold, the worst of four phases. The buffer passes about 2 mVpp of the ripple to out, which the 10 mV budget now carries as its own share beside the 3 mV of the held value.
   * - R4
     - The re-arm, 1 p.e. accuracy and false-trigger figures were
       printed but had no limit, so a wrong value passed.
     - medium
     - Project rows at every corner: peak_error_1pe, rearm_error,
       ignored_error and false_triggers.
     - Rows in signoff/shipeak.toml. peak_error_1pe and false_triggers met at every corner. rearm_error and ignored_error are open at ss_cold (see DR5 and R2).

3. Review of the first channel
==========================

The first whole channel was read and run, with the state and counter
nets of a whole-channel run saved, and the changes it brought to the
plan (logic simulation, reset synchroniser, start-up, crossings, the
drawn detector) were worked through by one more reviewer who saw only
the requirements and the changed plan. Its findings and their results
are listed below. "Extracted" means the drawn peak detector's extraction
with every other block as its schematic, and "co-simulated" means the
sequencer's gate netlist in Icarus with kit cells on its ports.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run, result
@@S_ROWS@@
