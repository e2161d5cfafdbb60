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
| rtl/sequencer.sv | the sequencer, synthesised to sky130_fd_sc_hd |
| scripts/ | synthesis, gate netlist to SPICE, bench measurements |
| bench/ | plain ngspice testbenches, one a figure prefix |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| tests/ | tests of the measurement scripts, their cases and the planted faults |
| doc/ | datasheet, design review and design notes |

## 2. Tools

The project needs ngspice 45, Yosys with read_slang, Tcl 8.6 with tcltest,
GNU make, the SKY130 PDK under `PDK_ROOT` (default /opt/pdk) and the
sign-off command `signoff`. `signoff` runs every bench at the corners of the
specification and holds each figure to its limit. Its last line is the
verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every
item that failed stands in signoff/pending.

## 3. Use

| Command | Action |
|---|---|
| `make` | builds the sequencer netlist and runs the channel bench at tt, printing the held values |
| `make bench BENCH=droop CORNER=ff_hot` | one bench at one corner |
| `make test` | the project's own tests, then `signoff run` on every configuration in signoff/, then signoff/pending |
| `.ci/run` | continuous integration, which installs what is missing and calls `make test` |

## 4. Results

The table below gives the figures of the latest full sign-off run
(`signoff run signoff/shipeak.toml` from a clean clone, every block as
its schematic netlist, no layout yet). Each row holds at every corner
unless a corner is named. The worst figure over the corners is given,
with its corner. Rows marked open stand in signoff/pending with their
reason.

| Row | Limit | Worst figure | Bench | Status |
|---|---|---|---|---|
| gain_typical | 36 to 44 mV/p.e. at tt | 39.59 mV/p.e. (tt) | channel | met |
| gain_corners | 30 to 50 mV/p.e. | 38.21 mV/p.e. (ff_hot) | channel | met |
| pedestal | 200 to 300 mV | 253.6 mV (ff_hot) | channel | met |
| pileup | 0.1 p.e. or less | no value at tt; 0.041 p.e. (ss_cold) | pileup | open |
| droop | 2 mV or less | 247 mV (ff_hot); 0.028 mV (tt) | droop | open |
| inl_high | 1 %FS or less | 0.52 %FS (ff_hot) | inl_high | met |
| inl_low | 1 %FS or less | 0.092 %FS (ff_hot) | inl_low | met |
| range_ratio | 7.52 to 8.48, 3σ of 30 samples | 7.787 (ff_hot) | ratio | met |
| snr | 15 or more | 16.9 (ff_hot) | noise | met |
| pedestal_shift | 10 mV or less | 4.53 mV (ss_cold) | ripple | met |
| pedestal_shift_stretch | 4 mV or less, stretch | 4.53 mV (ss_cold) | ripple | missed, stretch |
| power | 10 mW or less at tt | 5.41 mW (tt) | power | met |
| stability_csa_high | 45° or more | 88.2° (ss_cold) | stability | met |
| stability_csa_low | 45° or more | 85.9° (ff_hot) | stability | met |
| stability_shaper | 45° or more | 108.0° (tt) | stability | met |
| stability_peakdet | 45° or more | 55.2° (tt) | stability | met |
| stability_buffer | 45° or more | 92.1° (ff_hot) | stability | met |
| peak_error_1pe | 2 mV or less | 0.56 mV (ff_hot) | channel | met |
| hold_edge_delay | 300 to 312 ns at code 30 | 309.8 ns (ff_hot) | channel | met |
| valid_delay | 199 to 202 ns | 180.2 ns (ff_hot) | channel | open |
| rearm_error | 2 mV or less | no value at ss_cold; 0.018 mV (ff_hot) | rearm | open |
| ignored_error | 2 mV or less | no value at ss_cold; 0.025 mV (ff_hot) | rearm | open |
| ignored_in_reset | 1 | no value at ss_cold; 1 (tt, ff_hot) | rearm | open |
| hold_length | 2499 to 2502 ns at tt | 2500.2 ns (tt) | power | met |
| reset_length | 159 to 162 ns at tt | 99.9 ns (tt) | power | open |
| false_triggers | 0 | 0 | ripple | met |
| model_agreement, sequencer rows, dark_spectrum_gain | | not built yet | | open |

The sign-off verdict is SIGNOFF OPEN: every item that fails stands in
signoff/pending. The sequencer's gate netlist counts wrongly in some
whole-channel runs (doc/design_notes.rst, note 4.7), which accounts for
the pileup, droop, valid_delay and reset_length rows. At ss_cold the
discriminator is still triggered by the tail of a 12.5 p.e. pulse 900 ns
later, so the rearm bench's ignored-pulse run opens no window there.

The planted fault (tests/faults/outbuf_miller_to_ground.patch, the
buffer's Miller capacitor returned to vss) is caught by the
stability_buffer row.

The full run took 54 minutes of sign-off time on 8 cores, about 3.6 CPU
hours, most of it in the whole-channel transients. A 0.9 µs run of the
channel takes about 2.5 minutes, of which the sequencer's 1262
transistors take nearly all. On a 2-core machine the run would exceed
CI's 120 minutes.

## 5. Documents

The datasheet is doc/datasheet.rst, the plan's review with its results
is doc/design_review.rst, and each design failure met so far is in
doc/design_notes.rst. The figures in doc/figures are written by
scripts/plot_datasheet.py (Python with matplotlib, which CI does not need) from the channel and inl_high runs at tt.
