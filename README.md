# shipeak

shipeak is a one-channel SiPM read-out IP in SKY130 for PET and gamma-probe
front-end chips. It holds the largest charge pulse of a gated window for the
chip's ADC, in two ranges (40 mV and 5 mV per photo-electron). The
discriminator opens the window, a programmable hold edge 0 to 2550 ns after
the trigger closes it, and the largest pulse is kept, so dark counts can
calibrate the SiPM gain without light. The channel runs from 1.62 to 1.98 V
and 0 to 70 °C with nothing trimmed.

```
 SiPM ─► csa ─► shaper ─┬───────────────► peakdet ─► outbuf ─► out (2 pF ADC)
 320 pF  range          └─► disc ─ trig ─► sequencer ─ charge, arm, clear, valid
 ibias, vref ─► bias ─► every block        clk, rst_n, hold_code[7:0]
```

## 1. Contents

The project holds the sources listed below.

| Path | Contents |
|---|---|
| spice/ | one hand-written SPICE subcircuit a block, the channel top `shipeak.spice` and the SiPM bench model |
| layout/peakdet.tcl | the peak detector drawn in Magic from the kit's device generators |
| rtl/sequencer.sv | the sequencer, synthesised to sky130_fd_sc_hd |
| model/shipeak.sv | the channel's real-number model, with the sequencer's RTL inside |
| flow/ | the sequencer's design configuration, constraints and clock-tree hook for the stock OpenROAD flow |
| scripts/ | synthesis, gate netlist to SPICE, kit cells for the benches, Magic's antenna check, bench measurements, power-up, model, spectrum and flow benches, the dark-count fit, crossings table, plots |
| bench/ | plain ngspice testbenches, the whole-channel fixture, the detector's loop sweep shared by both stability benches, the views of the logic (co-simulated with and without the clock buffer, reset levels), the model's block runs and the SystemVerilog testbenches of the model and the sequencer |
| signoff/ | sign-off configurations of the channel and of the drawn peak detector, their locked limits and the pending list |
| crossings/ | the configuration of the crossings of the ranges, run outside CI |
| tests/ | tests of the measurement scripts, their cases and the planted faults |
| doc/ | datasheet, design review, design notes, crossings table and figures |

## 2. Tools

The project needs ngspice 45 with its d_cosim code model and Icarus Verilog
13 (`ivlng`), Verilator 5, Yosys with read_slang, Magic, the
OpenROAD-flow-scripts under `FLOW_HOME` (default /opt/orfs/flow) with
OpenROAD, Tcl 8.6 with tcltest, Python 3 with NumPy, GNU make, the SKY130
PDK under `PDK_ROOT` (default /opt/pdk) and the sign-off command
`signoff`. `signoff` runs every bench at the corners of the specification,
checks the drawn peak detector's DRC, LVS and extraction, and holds each
figure to its limit. It runs no antenna rules, so `make layout` runs
Magic's own antenna check and fails on any violation. Its last line is the verdict, and only SIGNOFF PASS is
signed off. SIGNOFF OPEN means that every item that failed stands in
signoff/pending. Python with matplotlib and KLayout's Python module write
the figures in doc/figures and are not needed by CI. Verilator runs the
long dark-count record of the model, and Icarus every other model and
logic run.

## 3. Use

| Command | Action |
|---|---|
| `make` | builds the sequencer views and the peak-detector layout, and runs the channel bench at tt |
| `make bench BENCH=droop CORNER=ff_hot` | one bench at one corner |
| `make layout` | draws the peak detector into build/layout/peakdet.gds, runs Magic's antenna check on it and builds the kit cells that its benches include |
| `make test` | the project's own tests, then `signoff run` on every configuration in signoff/, then signoff/pending |
| `make crossings` | each block's shortest bench, the drawn detector's benches and the channel bench at the crossings of the ranges, six runs side by side, writing doc/crossings.rst (outside CI) |
| `make powerup-slow` | the power-up bench with a 100 µs supply ramp at every corner (outside CI) |
| `.ci/run` | continuous integration, which installs what is missing, calls `make test` and prints its wall and CPU time |

The whole-channel benches co-simulate the sequencer's gate netlist in Icarus
through ngspice's d_cosim, with kit cells at transistor level on its ports
(bench/sequencer_logic.spice). The channel and ripple benches, whose rows
time the sequence or pass ripple through the cells, also keep the kit
clock buffer on clk (bench/sequencer_cosim.spice). The other whole-channel
benches let the bridge read clk directly (bench/sequencer_cosim_direct.spice),
which halves their run time. Icarus' engine loads once a process, so each of
these decks is one transient of several events, each ended by a short reset
pulse once it is read. The channel_gates and power benches simulate
the same gates as transistors at tt, with `trtol=2` and a breakpoint in the
middle of every clock edge for the cells' femtofarad nodes.

## 4. Results

The table below gives the figures of the final `signoff run
signoff/shipeak.toml` in a clean clone through `.ci/run`. Each row holds
at every corner (tt, ss_cold, ff_hot and sf_cold) unless a corner is
named, and the worst figure over the corners is given with its corner. The peak detector is simulated as its
extraction from layout/peakdet.tcl in every bench that holds it, and
every other block as its schematic netlist with estimated wire loads.
The logic column says how the sequencer ran: co-simulated in Icarus, or
as the kit cells' transistors.

| Row | Limit | Worst figure (corner) | Bench | Logic | Status |
|---|---|---|---|---|---|
| gain_typical | 36 to 44 mV/p.e. at tt | 39.68 (tt) | channel | co-simulated | met |
| gain_corners | 30 to 50 mV/p.e. | 35.96 (sf_cold) | channel | co-simulated | met |
| pedestal | 200 to 300 mV | 247.1 to 257.5 | channel | co-simulated | met |
| pileup | 0.1 p.e. or less | 0.026 (ss_cold) | pileup | co-simulated | met |
| droop | 2 mV or less | 0.090 (ff_hot) | droop | co-simulated | met |
| inl_high | 1 %FS or less | 0.125 (ss_cold) | inl_high | co-simulated | met |
| inl_low | 1 %FS or less | 0.109 (ss_cold) | inl_low | co-simulated | met |
| range_ratio | 7.52 to 8.48, 3σ of 30 samples at each corner | 7.666 (ff_hot) to 7.923 (ss_cold), mean ± 3σ | ratio | none | met |
| range_ratio_nominal | 7.52 to 8.48 | 7.689 (ff_hot) | noise | none | met |
| snr | 15 or more | 17.6 (ff_hot) | noise | none | met |
| shaper_peaking | 40 to 60 ns at tt | 51.3 (tt) | noise | none | met |
| shaper_peaking_corners | 35 to 65 ns | 40.8 to 57.8 | noise | none | met |
| headroom | 0 mV or more | 24.2 (ss_cold) | headroom | none | met |
| outbuf_pair_margin | 0 mV or more, at 0.21 V | 228.8 (ff_hot) | outbuf_range | none | met |
| outbuf_gain_error | 1 mV or less | 0.62 (ff_hot) | outbuf_range | none | met |
| pedestal_shift | 10 mV or less | 2.86 (sf_cold) | ripple | co-simulated | met |
| pedestal_shift_stretch | 4 mV or less, stretch | 2.86 (sf_cold) | ripple | co-simulated | printed |
| power | 10 mW or less at tt | 8.08 (tt) | power | transistors | met |
| stability_csa_high | 45° or more | 89.2 (ss_cold) | stability | none | met |
| stability_csa_low | 45° or more | 84.2 (ss_cold) | stability | none | met |
| stability_shaper | 45° or more | 89.2 (sf_cold) | stability | none | met |
| stability_peakdet | 45° or more, least over 0.25 to 0.75 V | 60.0 (ff_hot) | stability | none | met |
| stability_buffer | 45° or more | 75.2 (sf_cold) | stability | none | met |
| weak_sink_saturation | 0 mV or more, at 0.21 V | 78.8 (ff_hot) | stability | none | met |
| peak_error_1pe | 2 mV or less | 0.32 (ff_hot) | channel | co-simulated | met |
| hold_edge_delay | 300 to 312 ns at code 30 | 306.2 to 310.1 | channel | co-simulated | met |
| valid_delay | 199 to 202 ns | 200.11 (ss_cold) | channel | co-simulated | met |
| hold_length | 2499 to 2502 ns | 2499.99 (ff_hot) | channel | co-simulated | met |
| reset_length | 159 to 162 ns | 159.98 (ss_cold) | channel | co-simulated | met |
| rearm_error | 2 mV or less | 0.004 (sf_cold) | rearm | co-simulated | met |
| ignored_error | 2 mV or less | 0.10 (sf_cold) | rearm | co-simulated | met |
| release_error | 2 mV or less | 0.38 (sf_cold) | rearm | co-simulated | met |
| ignored_in_reset | 1 | 1 | rearm | co-simulated | met |
| dead_time | 850 ns or less | 774 (ss_cold) | deadtime | none | met |
| false_triggers | 0 | 0 | ripple | co-simulated | met |
| overload_10x | 2 mV or less, tt, ss_cold, ff_hot | 0.010 (ff_hot) | overload | co-simulated | met |
| overload_100x | 2 mV or less, tt, ss_cold, ff_hot | 0.31 (ss_cold) | overload | co-simulated | met |
| overload_release | 2 mV or less, tt, ss_cold, ff_hot | 0.08 (ff_hot) | overload | co-simulated | met |
| recovery_low_10x | 2000 ns or less | 1438 (ss_cold) | recovery | none | met |
| recovery_low_100x | 5000 ns or less | 2444 (ss_cold) | recovery | none | met |
| powerup_csa, _baseline, _pedestal | 5 mV or less | 0.60 (ss_cold) | powerup | co-simulated | met |
| powerup_first_event | 2 mV or less | 0.076 (ss_cold) | powerup | co-simulated | met |
| disc_hysteresis | 10 mV or more in every sample | 11.00 (sf_cold) | disc_mismatch | none | met |
| disc_offset | ±20 mV, 3σ | 15.9 (ff_hot), mean + 3σ | disc_mismatch | none | met |
| disc_release | −20 mV or more, 3σ | -12.5 (ss_cold), mean − 3σ | disc_mismatch | none | met |
| pedestal_mismatch | 200 to 300 mV, 3σ | 224.4 to 278.2 (30 samples; 220.0 to 286.3 over 300, datasheet section 4.1) | pedestal_mismatch | none | met |
| gates_gain, gates_pedestal | as gain_typical, pedestal, at tt | 39.69 mV/p.e., 251.2 mV (tt) | channel_gates | transistors | met |
| gates_hold_edge_delay, gates_valid_delay | as the channel rows, at tt | 308.9 ns, 200.18 ns (tt) | channel_gates | transistors | met |
| gates_peak_error_1pe | 2 mV or less at tt | 0.19 (tt) | channel_gates | transistors | met |
| gates_hold_length, gates_reset_length | as the channel rows, at tt | 2500.13 ns, 159.81 ns (tt) | power | transistors | met |
| model_agreement | 15 mV or less, tt, ss_cold, ff_hot | 0.93 (ff_hot) | model | co-simulated, against the model | met |
| sequencer_bench | 0 failures | 0 failures | seq_bench | RTL in the model, Icarus | met |
| sequencer_reset | 0 unknown samples | 0 | seq_bench | RTL in the model, Icarus | met |
| sequencer_route | 0 violations | 0 | seq_flow | routed | met |
| sequencer_setup_slow, _hold_slow | 0 ns or more | 3.10, 1.03 ns | seq_flow | routed | met |
| sequencer_setup_fast, _hold_fast | 0 ns or more | 6.30, 0.26 ns | seq_flow | routed | met |
| sequencer_area | reported, stretch | 1618 µm² of cells | seq_flow | routed | printed |
| dark_spectrum_gain | 2% or less, stretch | 1.54 (tt) | spectrum | model, Verilator | met |

The overload rows end each overload's own event with a 20 ns rst_n
pulse, so they do not show the channel's own sequence (datasheet,
section 3.5).

The configuration of the drawn peak detector, `signoff run
signoff/peakdet.toml`, passes DRC, LVS and extraction, and its rows on
the extracted detector alone, fed through the shaper's output impedance
and loaded by the output buffer, are listed below. Its planted layout
fault is caught by LVS. Both configurations give SIGNOFF PASS. The
items that signoff does not judge (the CI budget, the antenna rules and
Magic's count of metal4 under the MIM plates, and the parts of the front
end, logic, model and drawing still to be built) stand in
signoff/pending, which CI prints.

| Row | Limit | Worst figure (corner) | Bench | Status |
|---|---|---|---|---|
| stability_drawn | 45° or more, least over 0.25 to 0.75 V | 60.0 (ff_hot) | peakdet_stability | met |
| hold_disturb | 1 mV or less | 0.64 (ff_hot) | peakdet_hold | met |
| window_droop | 1 mV or less | 0.0035 (ff_hot) | peakdet_hold | met |
| hold_step | 0.3 mV or less | 0.059 (sf_cold) | peakdet_droop | met |
| droop_drawn | 2 mV or less | 0.0029 (sf_cold) | peakdet_droop | met |

The planted faults are caught: the output buffer's Miller capacitor
returned to vss (tests/faults/outbuf_miller_to_ground.patch) by the
stability_buffer row, the gate of one low-range unit's switch tied to
vss (tests/faults/csa_range_unit_gate_on_vss.patch), which moves the
model's low-range gain, by the range_ratio_nominal row, the sequencer's
window count loaded one short (tests/faults/sequencer_window_count.patch)
by seq_bench, and the detector's load resistor wired to the wrong lane
(tests/faults/peakdet_resistor_end_on_nr.patch) by LVS.

## 5. Run time

The final `.ci/run` in a clean clone took 12 minutes of wall time on 8
cores and 74 CPU-minutes in all (705 s wall, 4,368 s user and 50 s
system), inside the specification's 30-minute aim and the 120
CPU-minute budget. Earlier clean-clone runs of the same benches, with
the same time points in each deck, took 32 minutes and 206 CPU-minutes
and 47 minutes and 324 CPU-minutes: the machine's own speed has moved
these figures by up to 4.5 times (one overload record at ff_hot took
109 s in this run, against about 7 CPU-minutes in the 206-minute run,
and a pedestal_mismatch sample about 3 CPU-seconds in `signoff sim` at
tt against 10 to 18 s then). At the present speed a
2-core machine is expected to take about 40 minutes; at the slowest speed
seen, 324 CPU-minutes would take about 160, over CI's 120. So the item
ci-time stays in signoff/pending with the attempts made to cut the time.
The largest shares of the 206-minute run were powerup (23 CPU-minutes at
four corners), the sampled rows ratio and pedestal_mismatch (41
together), ripple (19), overload (17 at three corners), power (15) and
model (13). The rearm, overload, pileup, droop, inl_high and inl_low
records read clk without the kit clock buffer, which halved their CPU
time at tt (design note 5.8).

## 6. Documents

The datasheet is doc/datasheet.rst, the plan's review with its results
is doc/design_review.rst, each design failure met so far is in
doc/design_notes.rst, and the crossings of the ranges are tabled in
doc/crossings.rst, which `make crossings` writes. The figures in
doc/figures are written by scripts/plot_datasheet.py (Python with
matplotlib) from the channel, inl_high, inl_low, model and spectrum
runs at tt of the final sign-off run, and by scripts/plot_layout.py
(KLayout's Python module) from the drawn peak detector.
