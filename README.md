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

RESULTS_TABLE
