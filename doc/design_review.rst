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
R1 to R4, and a review of the first whole channel added S1 to S13
(section 3). Each case names the test or run that covers it and the
result of the latest run, with its corner and netlist.

2. Findings
===========

The findings are listed in the table below. The results are those of
the final sign-off run, with the peak detector as its extraction and
every other block as its hand-written SPICE with estimated wire loads.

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
     - gain_typical and gain_corners rows, channel bench. Met: 40.44 mV/p.e. at tt, 39.16 to 40.44 over the corners.
   * - DR2
     - A detector clamped below the baseline while armed saturates its
       OTA, and the loop overshoots by 20 to 60 mV when the window
       opens, so 1 p.e. reads several p.e. high.
     - high
     - The loop stays linear while armed: charging on and a weak sink,
       released by the trigger. No clamp level.
     - peak_error_1pe row (2 mV), channel bench, every corner. Met: 0.77 to 1.05 mV over the corners.
   * - DR3
     - Ladder noise on vcm is amplified 84 times with the signal, and
       reset kicks through the ladder self-trigger the channel.
     - high
     - vcm and vsh each behind their own RC low-pass of 10 µs or more,
       no reset level on the ladder, bias block and vref source
       impedance in the noise and ratio benches.
     - snr row, noise bench with the bias block. Met: 18.3 (ff_hot) to 29.3 (ss_cold).
   * - DR4
     - The synchroniser's 20 to 30 ns latency was added to the hold
       delay.
     - medium
     - The counter ends the window at code minus two cycles.
     - hold_edge_delay row at code 30 on the whole channel. Met: 304.2 ns (ff_hot) to 309.7 ns (ss_cold).
       seq_bench checks the hold edge at codes 0, 1, 2, 3, 100 and 255,
       each with the trigger early and late in the clock cycle, in the
       RTL inside the model: no failure in 365 checks.
   * - DR5
     - Hold charge dumped into a reset tap left the capacitor above the
       baseline, so 1 p.e. arriving 200 ns after a re-arm read high.
     - medium
     - Reset by a strong sink with the loop closed, 16 cycles, no
       reference.
     - rearm_error row (2 mV), rearm bench, now after a real HOLD and RESET (S4). Met: 0.00007 to 0.00064 mV over the corners.
   * - DR6
     - With Cd of 1 to 2 pF the CSA's closed-loop output resistance in
       series with Rs moved the range ratio by 2.7 to 5.5%.
     - medium
     - Cd 0.5 pF or less, CSA output node under 0.2 pF besides Cf and
       Cd, CSA gain 75 dB or more.
     - range_ratio row, ratio bench, 30 mismatch samples a corner.
       Met: 7.80 to 7.89 over the corners, 3σ of 30 samples.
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
     - pedestal_shift and pedestal_shift_stretch rows. Both met: 2.27 to 2.96 mV over the corners.
   * - DR9
     - The detector loop's crossover rises with the charger's gm, so
       60° at 1 µA fell to 13 to 29° at the tracking current.
     - medium
     - Phase margin taken at the armed sink current and at the largest
       tracking current, the lesser printed.
     - stability_peakdet row. Met on the extracted detector: 48.7° (tt) to 60.2° (ss_cold), the lesser of the two currents.
   * - DR10
     - valid rose on the hold edge, before the buffer had settled, and
       HOLD outlasted the 2.5 µs of the droop row.
     - medium
     - HOLD of 250 cycles, valid from 20 cycles after the hold edge.
     - valid_delay row on the whole channel, droop bench. Both met at every corner: valid 200.07 to 200.14 ns after the hold edge, droop 0.047 to 0.080 mV. seq_bench checks both edges of valid in every event: no failure.
   * - DR11
     - About 100 to 130 µs of whole-channel transient is 40 to 90 CPU
       minutes.
     - low
     - Benches run side by side, faults aim at short benches.
     - CI wall time in the README (see S2).
   * - R1
     - Pile-up, droop and pedestal shift are binding on the extracted
       detector, but the plan judged them on its schematic only, so a
       faulty layout would pass.
     - high
     - A configuration of kind analog for the drawn peakdet, and the
       whole-channel decks on its extracted netlist.
     - Built: signoff/peakdet.toml passes DRC, LVS, extraction and its
       two rows, and every whole-channel bench simulates the extraction.
   * - R2
     - A 12.5 p.e. pulse ignored in RESET leaves the detector high if
       the armed sink is only 2 µA, so a 1 p.e. pulse on its tail reads
       about 3 p.e.
     - high
     - Armed sink sized to follow the steepest full-scale tail (about
       10 µA on 4 pF). The sequence is in the rearm bench.
     - ignored_error row (2 mV), with ignored_in_reset to show that the
       case is the one meant. Met at every corner: 0.00069 to 0.0014 mV, now that trig releases 738 to 803 ns after the pulse (S3).
   * - R3
     - Ripple and clock are both 100 MHz, so a reading at one time
       after the hold edge sees one ripple phase, and buffer
       feedthrough at the output was not budgeted.
     - medium
     - The ripple bench takes the largest distance of the output from
       its ripple-free value over a whole period after valid, at four
       ripple-to-clock phases. Buffer feedthrough is in the budget.
     - pedestal_shift row. Met: 2.96 mV at ss_cold, the worst of four phases. The buffer passes about 2 mVpp of the ripple to out, which the 10 mV budget now carries as its own share beside the 3 mV of the held value.
   * - R4
     - The re-arm, 1 p.e. accuracy and false-trigger figures were
       printed but had no limit, so a wrong value passed.
     - medium
     - Project rows at every corner: peak_error_1pe, rearm_error,
       ignored_error and false_triggers.
     - Rows in signoff/shipeak.toml. All four met at every corner.

3. Review of the first channel
==============================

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
   * - S1
     - The step grew to 0.4 ns across a clock edge in a whole-channel
       run with the gates as transistors, so flip-flops switched inside
       one step and the counters miscounted (design note 4.7).
     - high
     - The whole-channel benches co-simulate the gate netlist. The two
       runs of the gates as transistors set chgtol=1e-16 with KLU, which
       counted every cycle of a saved 560 ns run right. They now use
       trtol=2 with a breakpoint in the middle of every clock edge
       (design note 4.16), at about half the CPU time.
     - hold_edge_delay, valid_delay, hold_length and reset_length rows on
       the channel bench at every corner, and the gates_* rows at tt. Met:
       hold edge 304.2 to 309.7 ns, valid 200.07 to 200.14 ns, HOLD 2500.02 to 2500.06 ns, RESET 159.95 to 159.98 ns.
   * - S2
     - CI took 49 minutes on 8 cores and 318 CPU-minutes.
     - high
     - Whole-channel benches co-simulate the logic in Icarus, one
       transient of events each.
     - README records the final run: 52 minutes on 8 cores and 221
       CPU-minutes.
       The two benches of the gates as transistors take 52 CPU-minutes of
       it, so the 30-minute and 120 CPU-minute aims are missed (pending
       ci-time, with three attempts).
   * - S3
     - After 12.5 p.e. trig stayed high 886 ns at tt and 962 ns at
       ss_cold, so 1 p.e. 900 ns later opened no window.
     - high
     - The shaper's feedback T cancels the SiPM's 150 ns decay (design
       note 3.9). The case of 1 p.e. 20 ns after trig falls is its own
       row.
     - dead_time, ignored_error and release_error rows, every corner.
       Met: trig released after 738 to 803 ns (deadtime bench), ignored_error
       0.0014 mV or less, release_error 0.025 mV or less.
   * - S4
     - The rearm bench skipped HOLD with an rst_n pulse.
     - medium
     - The rearm bench runs 12.5 p.e. through HOLD, RESET and re-arm,
       then 1 p.e. about 186 ns after the re-arm.
     - rearm_error row, every corner. Met: 0.00064 mV or less.
   * - S5
     - rst_n released asynchronously into 17 flip-flops.
     - medium
     - Reset synchroniser of two flip-flops on clk in rtl/sequencer.sv.
     - Co-simulated and transistor runs release rst_n through it. The
       stock flow times recovery and removal of every flip-flop that
       reset_n drives: hold slack, removal included, 1.03 ns at the slow corner and 0.26 ns at the fast one with a 5% derate. seq_bench asserts rst_n in every state
       and releases it at nine phases of the clock: no failure.
   * - S6
     - A second stable state of the CSA at power-up was not ruled out.
     - medium
     - Power-up bench. It found start-up taking tens of microseconds, and
       a start-up path now acts while rst_n is low (design notes 4.10 and
       4.11).
     - powerup_csa, powerup_baseline, powerup_pedestal and
       powerup_first_event rows, every corner. Met: settled within
       0.80 mV, first event within 0.015 mV.
   * - S7
     - No mismatch run of the discriminator's hysteresis or of the
       pedestal.
     - medium
     - 30-sample benches disc_mismatch and pedestal_mismatch. The
       hysteresis failed (1.3 mV in one sample) and was redesigned
       (design note 3.7).
     - disc_hysteresis (every sample), disc_offset, disc_release and
       pedestal_mismatch (3σ) rows, every corner. Met: hysteresis 12.25 mV at least, offset within 16.6 mV and release above −13.4 mV at 3σ, pedestal 213.6 to 289.3 mV at 3σ (design note 3.10).
   * - S8
     - SNR judged at the shaper output with nothing said of out.
     - low
     - The noise bench also prints the rms noise at out with the
       detector tracking.
     - snr row met at 18.3 (ff_hot) to 29.3 (ss_cold) (shaper output). At out: 18.8 (ff_hot) to 30.5 (ss_cold), the noise at out being 3% below the shaper output's.
   * - S9
     - A 100 µs power-up ramp with the gates as transistors takes an
       hour.
     - high
     - The power-up bench co-simulates the logic, with a 1 µs ramp in CI
       and a 100 µs ramp in make powerup-slow.
     - make powerup-slow, run once on the final netlist at every corner:
       the three nodes settle within 10 µV of their operating points and
       enter 5 mV by 100.4 µs, the first event within 0.031 mV.
   * - S10
     - adc_bridge's unknown band turns clock edges into x.
     - medium
     - One threshold at half the corner's vdd, dac_bridge to vdd, and a
       flag raised by any unknown sequencer output fails the run.
     - Every co-simulated bench. No run raised the flag.
   * - S11
     - A droop read 2.5 µs after the hold edge falls on the RESET edge.
     - medium
     - The droop is read from valid to 10 ns before RESET and scaled to
       2.5 µs.
     - droop row, every corner: 0.047 to 0.080 mV. peakdet_droop reads 205 ns
       to 2.705 µs after the hold edge with HOLD held 3 µs.
   * - S12
     - The drawn detector's stability would be taken on a schematic
       that lost its wire loads.
     - medium
     - The loop break is two ports (hold, fb) joined by the channel top.
     - stability_peakdet on the extracted detector, every corner:
       48.7° (tt) to 60.2° (ss_cold). stability_drawn in signoff/peakdet.toml: 48.7° (tt) to 60.3° (ss_cold), droop_drawn 0.0006 to 0.0023 mV.
   * - S13
     - The plan's state table entered ARMED after rst_n.
     - wrong
     - Table corrected: rst_n enters RESET with clear asserted.
     - seq_bench asserts rst_n in every state and checks RESET with
       clear asserted, then the restart: no failure in 365 checks.

4. Review of the signed-off channel
===================================

The channel as first signed off was reviewed again as a designer would
review it: its netlists and the detector's extraction were read, a clean
clone's CI was run, held-out whole-channel cases were run on the
extracted detector with the co-simulated sequencer, the noise bench was
rerun with each device's contribution, and the detector's stability was
taken at twelve supply, temperature and process points. Its findings
and their results are listed below. The results are those of the final
sign-off run, with the peak detector as its extraction and every other
block as its schematic, at tt, ss_cold, ff_hot and sf_cold unless a row
names fewer corners. The detector's findings (T2 to T4 and T8 to T10)
were closed by its redesign and redraw. Those of the logic, model and
calibration (T11 to T13) stand open in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run, result
   * - T1
     - The shaper peaked 116 ns after a charge impulse, and the SNR row
       held only through that slow shaping. Sinks and the tail's bias
       gave two thirds of the noise power, the pair 9%.
     - high
     - Preamplifier pair at 1.43 mA a side, sinks degenerated by 107 Ω,
       tail gate filtered, shaper amplifier four times faster, CR-RC of
       24 ns a pole (design notes 6.1 to 6.3).
     - shaper_peaking 51.2 ns at tt, shaper_peaking_corners 40.8 to
       57.9 ns, snr 17.6 (ff_hot) to 30.8 (ss_cold), noise bench. The
       pair is the largest contributor, 38% of the noise power at tt,
       then Rs 7% and each sink 5%.
   * - T2
     - A 12.5 p.e. pulse in HOLD moves the held output by 5.3 mV.
     - high
     - Amplifier output and charger gate clamped in HOLD, weak sink on
       the charger output (design note 2.10).
     - hold_disturb row on the drawn detector: 0.38 to 0.64 mV
       (ff_hot), peakdet_hold, extracted, 1 and 12.5 p.e. held.
   * - T3
     - A full-scale peak held through a long window leaks back through
       the window switch, 4.67 mV at ff_hot.
     - high
     - Window switch's gate at an lvt NMOS follower's drop under hold
       in the window (design note 2.11). The comment beside XMsw is
       corrected.
     - window_droop row: 0.0035 mV or less at the four corners,
       0.13 mV at fs, 70 °C, 1.62 V (make crossings), peakdet_hold,
       extracted.
   * - T4
     - The detector loop has 42° at a 0.75 V tracking level and 38.9°
       at sf_cold.
     - high
     - Folded-cascode amplifier with a 40 kΩ load, 5 kΩ degeneration
       on the charger driver, na kept short (design notes 2.12, 2.13,
       2.15).
     - stability_drawn 60.0° (ff_hot) to 66.5° (ss_cold), least over
       0.25 to 0.75 V at the armed sink and a 40 µA rise; 58.8° at
       ff_hot without Magic's metal4-over-metal3 count ('tool:' row);
       59.5° or more at every crossing.
   * - T5
     - The preamplifier's NMOS cascode left saturation at full scale
       (0.405 V output) and compressed the gain 3.5 to 3.9% at ff_hot.
     - medium
     - vcm 0.85 V and vsh 0.45 V, cascodes and sinks re-sized
       (design note 6.4).
     - headroom row, least Vds − Vdsat over the preamplifier's and
       shaper's signal path at full scale in both ranges: 24.2 mV
       (ss_cold) to 77.2 mV (sf_cold). inl_high 0.026 to 0.11 %FS.
   * - T6
     - The shaper's input pair was in triode at ff_hot.
     - medium
     - Wide lvt loads for a low diode voltage.
     - headroom bench: the shaper's least margin is 77 mV or more at
       every corner. At the crossing of fs, 70 °C and 1.62 V the pair is
       still 34 mV into triode, listed in signoff/pending.
   * - T7
     - After 250 p.e. trig stayed high 8 µs.
     - medium
     - Latched diode clamp from the preamplifier's input to its output
       past full scale (design notes 4.13 to 4.15, 6.7).
     - overload_10x, overload_100x and overload_release rows at tt,
       ss_cold and ff_hot, hold codes 30 and 255, and
       recovery_low_10x and recovery_low_100x at every corner.
   * - T8
     - The charge lane breaks the antenna rule on XMsn's gate.
     - medium
     - Kit antenna diodes on charge, arm and clear, port lanes ended at
       their last via.
     - make layout runs Magic's antenna check: no violation (21 on the
       earlier drawing). signoff runs no antenna rules, a 'tool:' row.
   * - T9
     - Charge couples 1.07 mV into hold at the hold edge.
     - medium
     - vss lanes between hold or fb and the switching lanes, in kept
       from hold, a 4 µm dummy on hold gated by charge (design note
       2.16).
     - hold_step row: 0.035 to 0.059 mV, peakdet_droop, extracted.
   * - T10
     - The matched pairs are not drawn as the script says.
     - medium
     - Input pair, folding sinks, PMOS mirror and charger mirror each
       one diffusion, dummy-A-B-B-A-dummy with mirrored halves. XMc1
       with XMc2 and XMcs with XMnr share no terminal and are mirrored
       units side by side.
     - LVS, layout plot (datasheet section 5).
   * - T11
     - The flow routes a netlist that no bench simulates.
     - high
     - One netlist for flow and benches.
     - Open: logic-one-netlist in signoff/pending.
   * - T12
     - seq_bench's parameters are typed in and stale.
     - medium
     - Parameters from its own block runs.
     - Open: seq-bench-parameters in signoff/pending.
   * - T13
     - The dark-count fit reads 1.2 to 1.8% low over seeds.
     - medium
     - Fit with the pile-up shoulder, mean over ten seeds.
     - Open: spectrum-seeds in signoff/pending. One seed gives 1.56%.

5. One reviewer on the plan's changes
=====================================

The changed plan was read by one reviewer who saw only the
specification, the plan, the table above and the locked files, and
worked by hand calculation. Its findings and their results are listed
below.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run, result
   * - P1
     - 40 ns a pole with a 20 to 30 ns preamplifier rise would peak at
       64 to 73 ns, and the passives spread the time constants 1.67 to 1.
     - high
     - 24 ns a pole with a 31 ns preamplifier rise, rows split at tt and
       every corner.
     - shaper_peaking 51.2 ns (tt), shaper_peaking_corners 40.8 to
       57.9 ns, noise bench.
   * - P2
     - The SNR budget counted one transistor of the pair.
     - medium
     - Budget rebuilt on both transistors and the real time constant.
     - snr 17.6 at ff_hot and 19.8 at sf_cold, met but short of the 20
       aimed at there (design note 6.3). 23.8 at tt, 30.8 at ss_cold.
   * - P3
     - With 50 ns shaping the SiPM tail still holds trig past 900 ns.
     - high
     - Release level: the decay is left uncancelled.
     - dead_time 662 (sf_cold) to 772 ns (ss_cold), with hysteresis of
       13.9 to 16.7 mV in the deadtime bench. release_error met at every
       corner.
   * - P4
     - After 10 times full scale the detector re-arms while the shaper
       is still high, hidden at code 255.
     - high
     - Overload bench at codes 30 and 255 and 20 ns after trig falls.
     - overload rows at tt, ss_cold and ff_hot.
   * - P5
     - sf_cold declared but skipped by the specification's rows, and the
       crossings repeated ss_cold.
     - medium
     - Every row of the specification at sf_cold, crossings of ss at
       70 °C and 1.98 V and of sf and fs at both ends.
     - Every spec row at four corners. make crossings, doc/crossings.rst.

6. Review of the front end at 50 ns shaping
===========================================

The channel with the rebuilt preamplifier and shaper was read and rerun
after it was signed off: a clean clone's CI, the per-device noise
summaries, the crossings table, and whole-channel cases on the deck of
the channel bench. Its findings and their results are listed below.
The findings that belong to the front end are the next piece of work,
and each stands open in signoff/pending under the key named.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run, result
   * - U1
     - At fs, 70 °C, 1.62 V the detector held its pedestal 28 mV under
       the baseline and the 1 p.e. peak error was 80.9 mV. At sf, 0 °C,
       1.98 V its loop had 39.7°.
     - high
     - The pair's drains sat at the charger driver's gate, out of
       headroom with a fast lvt PMOS at low supply. The pair now folds
       into NMOS sinks (design note 2.12).
     - make crossings: peak_error_1pe 0.06 to 0.39 mV, detector offset
       at the armed sink -1.2 to 3.5 mV with 21.7 to 29.0 MHz of
       crossover, loop 59.5° or more at every crossing.
   * - U2
     - A 12.5 p.e. pulse in HOLD still moved the held output 4.6 mV,
       and a full-scale peak through a 2550 ns window read 1.4 mV low.
     - high
     - T2 and T3.
     - hold_disturb and window_droop rows (section 4, T2 and T3).
   * - U3
     - The nominal range ratio sits 2.8 to 4.2% low at every corner.
     - medium
     - Low range's units sized to centre the ratio.
     - Open: ratio-centring.
   * - U4
     - vcm follows the pair's tail, so the pair works at about 0.72 of
       its devices' transconductance.
     - high
     - vcm held stiff against XM2's gate.
     - Open: front-end-gm.
   * - U5
     - The shaper's pair is 34 mV into triode at fs, 70 °C, 1.62 V, and
       a glitch seen with wider loads was left untraced.
     - medium
     - Pair saturated at every crossing, glitch traced.
     - Open: crossing-shaper-pair (make crossings: -34.3 mV).
   * - U6
     - Closer or larger earlier pulses approach the 0.1 p.e. pile-up
       limit.
     - medium
     - Pile-up stated against spacing and size.
     - Open: pileup-spacing.
   * - U7
     - make test took 148 CPU-minutes, two thirds of the overload record
       in the kit clock buffer on clk.
     - medium
     - The clock reaches the co-simulated logic without the buffer in
       the records that have no timing or ripple row (design note 5.8).
     - Those six records took 54% less CPU at tt. make test in a clean
       clone: 32 minutes and 206 CPU-minutes on 8 cores, with range_ratio
       at four corners and the detector's new benches. The budget is
       missed: ci-time in signoff/pending.
   * - U8
     - make powerup-slow was last run on the earlier front end.
     - low
     - Rerun.
     - Open: powerup-slow-rerun.
   * - U9
     - SNR 17.6 at ff_hot and 19.8 at sf_cold, short of the 20 aimed at.
     - medium
     - Non-pair noise cut.
     - Open: snr-target.
   * - U10
     - SiPM dark current moves the shaper baseline 62 mV per µA.
     - medium
     - Baseline holder with the trim DAC.
     - Open: baseline-holder.

7. Two reviewers of the as-built channel
========================================

Two more reviewers read the as-built circuits and the project's own
benches, with short runs on the decks of the sign-off run. Their
findings and the results are listed below.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run, result
   * - X1
     - 10,000 p.e. drives in to 2.95 V at tt, so the gates on in see
       2.7 to 2.8 V.
     - high
     - Switched shunt for overload current.
     - Open: input-overstress.
   * - X2
     - At fs, 70 °C, 1.62 V the buffer's pair was in triode at the
       pedestal and its gain error over the range was 3.33 mV.
     - medium
     - Mirror 64/0.6 µm with the output device in ratio, pair
       24/0.6 µm, a MIM capacitor from vbp to vdd (design note 2.18).
     - outbuf_pair_margin and outbuf_gain_error rows: pair margin at
       0.21 V 69.5 mV or more and gain error 0.92 mV or less at every
       corner and crossing, outbuf_range, schematic.
   * - X3
     - The detector's weak sink was out of saturation at the pedestal
       and carried 7.9 to 8.8 of its 10 µA.
     - medium
     - Sink and every ib mirror built of 6/1 µm units, XMsa 2/0.5 µm
       (design note 2.14).
     - weak_sink_saturation row at 0.21 V: 78.8 to 98.7 mV at the four
       corners (extracted), 64.3 mV or more at every crossing.
   * - Y1
     - range_ratio's 30 samples ran at tt alone.
     - high
     - The locked row names the four corners.
     - range_ratio at the four corners, 30 samples each: mean − 3σ
       7.666 (ff_hot) to mean + 3σ 7.923 (ss_cold), ratio bench.
   * - Y2
     - disc_offset lets the trip sit above the 1 p.e. peak.
     - medium
     - Limit tied to each corner's peak, or the trim DAC.
     - Open: disc-offset-peak.
   * - Y3
     - The overload rows end each overload's event with an external
       reset.
     - medium
     - Overload rows on the channel's own re-arm.
     - Open: overload-own-sequence.
   * - Y4
     - The droop row skipped 200 ns and scaled, and read a third of the
       real droop.
     - low
     - Read from 10 ns after the hold edge to the end of HOLD (2489 ns),
       unscaled, at 1 and 12.5 p.e. (design note 2.17).
     - droop row 0.072 to 0.090 mV (ff_hot), droop bench, the worse
       of 1 and 12.5 p.e.; droop_drawn 0.0011 to 0.0029 mV on the
       drawn detector alone.

8. The datasheet against the runs
=================================

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run, result
   * - Z1
     - vth's reference, the overload rows' external reset and the
       pedestal's 300-sample spread were unstated.
     - medium
     - Datasheet sections 2, 3.1, 3.5 and 4.1.
     - pedestal_mismatch, 300 samples, extracted detector: 220.0
       (ss_cold) to 286.3 mV (ff_hot).
