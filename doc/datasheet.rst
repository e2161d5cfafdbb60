=================
shipeak datasheet
=================

1. Description
==============

shipeak is one SiPM read-out channel in SKY130 that holds the largest
charge pulse of a gated window for the chip's ADC. A charge-sensitive
preamplifier integrates the SiPM current, a shaper that cancels the
preamplifier's and the SiPM's decays forms a pulse whose height is
proportional to the charge, and a gated peak detector keeps its maximum. The discriminator opens the window, the
sequencer closes it with the hold edge after a programmed delay, and the
output buffer drives the ADC's 2 pF sample capacitor. After the hold the
sequencer resets the detector and re-arms the channel. The technique
follows the peak-detector mode of the CITIROC read-out (Use of the
Peak-Detector mode for gain calibration of SiPM sensors with ASIC CITIROC
read-out, sections 3 and 4), in which the trigger opens the window and a
delayed hold edge closes it, so that dark counts alone give a spectrum
from which the SiPM gain is fitted (same document, sections 5 and 6).

The held output rises from a 0.25 V pedestal to 0.75 V, by 40 mV per
photo-electron (p.e.) in the high range and 5 mV in the low range. The
channel runs from 1.62 to 1.98 V and 0 to 70 °C, and nothing in it is
trimmed.

2. Ports
========

The ports of the subcircuit `shipeak` are listed below in their order.

=============== ========= ====================================================
Port            Direction Description
=============== ========= ====================================================
vdd, vss        supply    1.62 to 1.98 V
in              input     SiPM anode, DC level 0.70 V, positive charge
ibias           input     10 µA sunk by the chip's bias generator
vref            input     1.20 V reference, source impedance up to 1 kΩ
vth             input     discriminator threshold, absolute
range           input     0 selects 40 mV/p.e., 1 selects 5 mV/p.e.
clk             input     100 MHz clock
rst_n           input     asynchronous reset, active low, held 10 µs after power-up
hold_code[7:0]  input     hold-edge delay in 10 ns steps
out             output    held value, 0.25 V pedestal to 0.75 V
valid           output    high while out may be converted
trig            output    discriminator output, for monitoring
=============== ========= ====================================================

3. Operation
============

3.1 Sequence
------------

The sequencer runs on clk, apart from the window flip-flop, which is
clocked by trig. Its states are listed below.

======= ============================ ====================================== ==========================
State   Entered on                   Detector                               Leaves after
======= ============================ ====================================== ==========================
ARMED   end of RESET                 charge path closed, weak sink on       trig
WINDOW  trig, after two clock stages charge path closed, sinks off          the hold edge
HOLD    hold edge                    charge path open, valid after 20 clk   250 cycles (2.5 µs)
RESET   end of HOLD, rst_n           charge path closed, strong sink on     16 cycles, trig ignored
======= ============================ ====================================== ==========================

rst_n is asserted asynchronously and released through two flip-flops on
clk, so every flip-flop leaves reset on the same edge and ARMED follows
about 18 cycles after rst_n rises. The hold edge falls hold_code × 10 ns after
the trigger, plus 0 to 10 ns because the trigger is asynchronous to clk. Codes 0 to 2 give the
synchroniser's minimum of 20 to 30 ns. valid rises 200 ns after the hold
edge, when the buffer has settled and the window switch's charge
injection has passed, and falls at the end of HOLD.

3.2 Peak detector
-----------------

While armed, the detector's loop is linear. The charger conducts the
weak sink current (10 µA), so the hold node follows the shaper baseline
and any tail at the speed of the steepest full-scale tail. When trig
sets the window flip-flop, arm falls within a few nanoseconds and the
sink is steered from the hold node to the charger output, so the current
into the hold capacitor does not step. From then on the hold node keeps
the largest value of the shaper output. At the hold edge the PMOS window
switch opens the charge path. In RESET a 30 µA sink pulls the hold node
back to the baseline with the loop closed. No reference level is
switched onto the hold capacitor.

3.3 Ranges
----------

The preamplifier's feedback is one unit of 4 pF (cap_mim_m3_1) and
124 kΩ (res_high_po), so its time constant is 500 ns. range = 1 switches
in seven more units at their output ends, which gives one-eighth of the
gain at the same time constant. Each unit is a separate instance, so
their mismatch averages.

3.4 Shaper
----------

The shaper's input network cancels the preamplifier's 500 ns decay, and
its feedback is a T whose zero at 176 ns cancels the SiPM's 150 ns decay,
with poles at 49, 110 and 110 ns. The 1 p.e. pulse peaks about 216 ns
after the charge arrives at tt. The zero is set above 150 ns, so that the
residual tail is spread over the corners of the resistors and
capacitors.

3.5 Dead time
-------------

After a full-scale pulse (12.5 p.e.) trig stays high for 720 to 793 ns at the
three corners (deadtime bench). A pulse arriving while trig is still high
opens no window, because the window flip-flop is clocked by trig's rising
edge. A 1 p.e. pulse arriving 20 ns after trig falls on such a tail is
held like a lone one (release_error row).

Past full scale the preamplifier's recovery section closes a diode from
its input to its output once the output is 0.50 to 0.55 V below rest,
and opens it at 0.39 to 0.45 V, so the overload's charge leaves through
the amplifier instead of waiting on the detector's capacitance. The
recovery times after 125 and 1250 p.e. in the high range (10 and 100
times full scale) are listed below, from the overload bench. The
preamplifier's return is to within 5 mV of its rest level. Overloads of
the low range were not run.

=================================== ======== ======== ========
Recovery (µs)                       tt       ss_cold  ff_hot
=================================== ======== ======== ========
trig release, 10 times full scale   1.44     1.65     1.33
trig release, 100 times full scale  1.87     2.11     1.78
Preamplifier back, 10 times         3.55     4.21     3.03
Preamplifier back, 100 times        3.86     4.53     3.38
=================================== ======== ======== ========

A 1 p.e. pulse 2 µs after 10 times full scale, 5 µs after 100 times, or
20 ns after trig falls after 10 times, at hold codes 30 and 255, is held
like a lone one (rows in section 4.1).

3.6 Start-up
------------

While rst_n is low, the bias block bypasses the resistors of the vcm and
vsh filters and the preamplifier shorts its output to its input through
a transmission gate, so the filters and the detector's 320 pF charge in
a few microseconds. Both take rst_n through a 0.1 µs low-pass, so the
start-up path opens 70 ns after rst_n rises and ignores pulses shorter
than about 60 ns. rst_n must stay low for 10 µs after the supply is up,
because the preamplifier's bias node, loaded by its folding sinks'
gates, takes 4.5 µs at ss_cold. With that, the preamplifier output, the
shaper baseline and the held pedestal settle within 0.8 mV of their
operating points at ss_cold and within 0.02 mV at the other corners
(powerup bench, 1 µs ramp). The bypass switches and
the preamplifier's gate carry charge-balancing dummies, so the shaper
output moves by less than 0.5 mV when the start-up path opens.

With a 100 µs ramp (make powerup-slow, run once on the final netlist),
the three nodes settle within 10 µV of their operating points and stay
within 5 mV from 98.9 to 100.4 µs on, at or just after the end of the
ramp, and the first event reads within 0.031 mV of a later one, at
every corner.

3.7 Real-number model
---------------------

model/shipeak.sv is the channel as real-valued SystemVerilog, with the
sequencer's RTL inside it. It advances in 1 ns steps. The SiPM current
i(t) of each avalanche (160 fC per p.e., 150 ns decay) passes through
the preamplifier and shaper as the transimpedance k·Rf followed by two
real poles at τ, the chain that remains after both pole-zero
cancellations. τ is solved so that one p.e. peaks at the measured
peaking time, and k·Rf so that it peaks at the measured gain. White
Gaussian noise drives the same two poles, scaled so that the shaper
output carries the rms noise of the .noise run. The discriminator
compares the shaper output with vth plus its offset and releases at
the hysteresis below that, after its delay. Armed or in reset, the hold
node follows the shaper with the detector's follow offset. In the
window it keeps the largest value, with a tracking error that is linear
in the height above the baseline. In HOLD it droops at the measured
rate, and out is the hold node plus the buffer's offset.

The model bench measures every parameter at its corner from block runs
of the transistor netlists, listed below, before it runs the model.

=================== ================================================================
Parameter           Block run
=================== ================================================================
Gain, each range    bias, preamplifier and shaper with the discriminator and the
                    detector as loads, pulses of 2, 5, 8 and 11 p.e. (16 to 88 in
                    the low range), rise fitted through the origin
Peaking time        same runs, mean time from the pulse to the shaper's peak
Baseline, noise     operating point and .noise of the same circuit, 1 kHz to 1 GHz
Threshold offset,   discriminator with the bias block, a 20 µV/ns ramp up and down
hysteresis          through the trip points 20 mV above the baseline
Delay               same circuit, a step to 10 mV above the rising trip point
Follow offset,      detector and buffer driven like the sequencer through kit
tracking error      buf_2 cells, CR-RC pulses of the 2 and 11 p.e. heights on the
                    baseline, the held value read 200 ns after the hold edge
Droop               same run, over the 2.2 µs that follow
Buffer offset       same run, out less the hold node, at rest and held
=================== ================================================================

4. Characteristics
==================

The characteristics below come from the final sign-off run in a clean
clone, each with the bench that measured it. The netlist column gives
what was simulated: X is the peak detector's extraction from the drawn
layout with every other block as its schematic and estimated wire
loads, S is the schematics alone, and M the real-number model. The
whole-channel benches co-simulate the sequencer's gate netlist in
Icarus, except power and channel_gates, which run it as transistors at
tt. The corners are tt (1.8 V, 27 °C), ss_cold (1.62 V, 0 °C, slow
resistors and capacitors) and ff_hot (1.98 V, 70 °C, fast resistors and
capacitors). A dash marks a bench that is run at tt only.

=============================== ============= ======== ======== ======== ========== =======
Characteristic                  Limit         tt       ss_cold  ff_hot   Bench      Netlist
=============================== ============= ======== ======== ======== ========== =======
Gain, high range (mV/p.e.)      36 to 44 (tt) 40.44    40.35    39.16    channel    X
Pedestal (mV)                   200 to 300    250.3    250.0    251.9    channel    X
INL, high range (%FS)           1             0.47     0.33     0.80     inl_high   X
INL, low range (%FS)            1             0.083    0.056    0.14     inl_low    X
Range ratio, mean of 30         7.52 to 8.48  7.855    7.871    7.813    ratio      X
1 p.e. peak over rms noise      15            23.7     29.3     18.3     noise      X
Pile-up error (p.e.)            0.1           0.0061   0.0070   0.0087   pileup     X
Droop over 2.5 µs (mV)          2             0.056    0.080    0.047    droop      X
Pedestal shift, ripple (mV)     10            2.51     2.96     2.27     ripple     X
Power (mW)                      10 (tt)       5.41     \-       \-       power      X
1 p.e. peak error (mV)          2             0.97     0.77     1.05     channel    X
Hold edge at code 30 (ns)       300 to 312    308.5    309.7    304.2    channel    X
Hold edge to valid (ns)         199 to 202    200.07   200.14   200.07   channel    X
HOLD (ns)                       2499 to 2502  2500.02  2500.06  2500.02  channel    X
RESET after HOLD (ns)           159 to 162    159.98   159.95   159.97   channel    X
trig release after 12.5 p.e.    850           750      803      738      deadtime   X
CSA phase margin, high (°)      45            88.4     88.2     88.6     stability  X
CSA phase margin, low (°)       45            85.9     85.9     85.8     stability  X
Shaper phase margin (°)         45            101.6    101.7    105.0    stability  X
Detector phase margin (°)       45            48.7     60.2     57.3     stability  X
Buffer phase margin, 2 pF (°)   45            95.9     99.3     92.1     stability  X
Model against channel (mV)      15            4.35     2.43     6.91     model      M, X
=============================== ============= ======== ======== ======== ========== =======

The 1 p.e. peak over noise is taken at the shaper output, the node the
detector copies, against the rms of a .noise run of the bias block,
preamplifier and shaper with the detector and buffer as their loads.
It is an estimate, because ngspice's devices are silent in a transient.
The same run gives the noise at out with the detector tracking:
1646 µV rms at tt and 2056 µV at ff_hot, against 1701 and 2103 µV at
the shaper output, for a 1 p.e. peak over noise at out of 24.4 and 18.8.
The detector and the buffer add no noise of their own that shows,
because their loops (about 30 MHz) cut the shaper's noise above
100 MHz. Every whole-channel figure is read from the held output 5 ns
after valid rises. The trig release time is the dead time after a
full-scale pulse (section 3.5). The noise density at the shaper output,
from the .noise run of the model bench at tt, is shown below.

.. image:: figures/noise_tt.png

4.1 Mismatch, start-up and second events
----------------------------------------

The rows below judge mismatch, start-up and the second events. Mismatch
is taken over 30 fixed-seed samples at each corner. The range ratio's
mean ± 3σ spans 7.80 to 7.89 over the corners, and the trip offset's
mean − 3σ and the release's stay above −0.3 and −13.4 mV. Start-up
settling is the worst of the preamplifier output, the shaper baseline
and the held pedestal.

=============================== ============= ======== ======== ======== ================= =======
Characteristic                  Limit         tt       ss_cold  ff_hot   Bench             Netlist
=============================== ============= ======== ======== ======== ================= =======
Hysteresis, smallest (mV)       10            12.75    12.25    14.25    disc_mismatch     S
Trip offset, mean + 3σ (mV)     20            15.2     14.2     16.6     disc_mismatch     S
Pedestal, mean − 3σ (mV)        200           214.0    213.6    214.9    pedestal_mismatch X
Pedestal, mean + 3σ (mV)        300           286.1    286.0    289.3    pedestal_mismatch X
Start-up settling (mV)          5             0.016    0.80     0.0015   powerup           X
First event after start (mV)    2             0.0032   0.015    0.00016  powerup           X
1 p.e. after re-arm (mV)        2             0.00008  0.00007  0.00064  rearm             X
1 p.e. 900 ns behind (mV)       2             0.00091  0.00069  0.0014   rearm             X
1 p.e. 20 ns after release (mV) 2             0.0029   0.0014   0.025    rearm             X
1 p.e. 2 µs after 10× (mV)      2             0.022    0.022    0.048    overload          X
1 p.e. 5 µs after 100× (mV)     2             0.20     0.21     0.27     overload          X
1 p.e. on release, 10× (mV)     2             0.051    0.036    0.11     overload          X
=============================== ============= ======== ======== ======== ================= =======

At tt the channel with the sequencer as transistors (channel_gates and
power) gave gain 40.42 mV/p.e., pedestal 250.4 mV, 1 p.e. peak error
0.97 mV, hold edge 307.4 ns and valid 200.21 ns after it, HOLD
2500.24 ns and RESET 159.76 ns, all within the channel rows. The
sequencer's own share of the supply power is 0.064 mW, included in the
power row.

The held output against charge at tt, in both ranges, is shown below
with each point's distance from the straight line through all points.

.. image:: figures/held_charge_tt.png

One event of the channel at tt is shown below. The window opens on
trig, closes 300 ns later (hold code 30), and valid rises 200 ns after
the hold edge.

.. image:: figures/channel_tt.png

4.2 Model and its agreement
---------------------------

The model bench measures the parameters of section 3.7 at each corner
and runs the model and the transistor channel through the same event
train: 1, 3, 6 and 12.5 p.e. in the high range, 1.5 µs apart from
1.72 µs after rst_n rises, hold code 30, each event ended by a 20 ns
rst_n pulse once read. The transistor channel is the extracted peak
detector with the other blocks as schematics and the logic
co-simulated. ngspice's transient is noiseless, so the model runs with
its noise set to zero in this comparison. The parameters and the
agreement are listed below.

=============================== ======== ======== ========
Model parameter or figure       tt       ss_cold  ff_hot
=============================== ======== ======== ========
Baseline (mV)                   257.0    257.1    258.9
Gain, high (mV/p.e.)            40.28    40.24    38.75
Gain, low (mV/p.e.)             5.141    5.121    4.994
Peaking time, high (ns)         215.5    239.7    199.8
Peaking time, low (ns)          215.0    238.8    199.7
Noise, high (µV rms)            1700     1374     2102
Noise, low (µV rms)             743      673      842
Threshold offset (mV)           8.24     7.12     9.91
Hysteresis, ramp (mV)           14.59    13.96    15.99
Discriminator delay (ns)        17.36    17.90    17.73
Follow offset (mV)              −4.86    −5.47    −4.98
Tracking offset (mV)            −2.06    −1.70    −2.14
Tracking slope (%)              0.083    0.047    0.213
Droop (µV/µs)                   26       37       21
Buffer offset (mV)              0.32     0.11     0.78
Held at 1 p.e., model (mV)      290.68   290.27   291.42
Held at 1 p.e., channel (mV)    290.80   290.44   291.06
Held at 3 p.e., model (mV)      371.32   370.80   369.10
Held at 3 p.e., channel (mV)    371.64   371.09   369.33
Held at 6 p.e., model (mV)      492.29   491.60   485.61
Held at 6 p.e., channel (mV)    492.70   492.03   486.51
Held at 12.5 p.e., model (mV)   754.38   753.32   738.06
Held at 12.5 p.e., channel (mV) 750.03   750.89   731.15
Agreement (mV), limit 15        4.35     2.43     6.91
=============================== ======== ======== ========

The largest difference is at 12.5 p.e., where the chain compresses
slightly while the model is linear with the gain fitted from 2 to 11 p.e.

4.3 Dark-count calibration
--------------------------

The spectrum bench runs the model, with its parameters from its own
block runs and its noise on, under SiPM dark counts at 500 kHz with 8%
cross-talk (each avalanche fires a further cell with probability 0.08),
the threshold at half a p.e. above the baseline and hold code 255, so
each window lasts 2550 ns. Verilator runs 10,000 events, and
scripts/spectrum_fit.py fits Gaussians of one shared width on a
stepped continuum to the histogram of the held values, and takes the
gain from a weighted line through the peak centres. The results are
listed below.

================================ ========
Dark-count figure (tt)           Value
================================ ========
Events                           10000
Peaks fitted                     3
Peak 1, 2, 3 (mV)                291.50, 331.33, 370.92
Peak width, shared (mV rms)      1.70
Gain from the fit (mV/p.e.)      39.80
Model's own gain (mV/p.e.)       40.32
Gain error (%), limit 2          1.28
================================ ========

The fit reads the gain low, because a second dark count inside the
2550 ns window that overlaps the first one's pulse lifts an event to a
little under twice the gain, which pulls the 2 and 3 p.e. peaks down.

.. image:: figures/dark_spectrum_tt.png

4.4 Sequencer
-------------

The sequencer's self-checking testbench (bench/seq_bench.sv) runs the
RTL inside the model in Icarus. It places avalanches so that the
model's trigger lands early and late in the clock cycle, and checks
the hold edge at codes 0, 1, 2, 3, 100 and 255 against the times of
section 3.1, both edges of valid, HOLD and RESET, triggers in HOLD
and RESET, and rst_n asserted and released in every state and at nine
phases of the clock. Its reset test drives every logic input unknown,
asserts rst_n, and samples the outputs every nanosecond. The stock
OpenROAD flow (scripts/flow.sh) synthesises, places and routes the
sequencer on sky130hd and times it one corner at a time with the
flow's extracted parasitics and a 5% derate. The results are listed
below.

==================================== ========== ========
Sequencer figure                     Limit      Value
==================================== ========== ========
Testbench failures, of 365 checks    0          0
Outputs unknown after reset          0          0
Detailed-route violations            0          0
Setup slack, slow corner (ns)        0 or more  3.10
Hold slack, slow corner (ns)         0 or more  1.03
Setup slack, fast corner (ns)        0 or more  6.30
Hold slack, fast corner (ns)         0 or more  0.26
Standard-cell area (µm²)             reported   1618
==================================== ========== ========

The flow's slow corner is ss at 100 °C and 1.60 V and its fast corner
ff at −40 °C and 1.95 V. The area counts every placed cell, tap cells
included and fillers left out, in a core of 60 × 60 µm. The slacks
include the recovery and removal checks, and they use the flow's own
extraction at nominal interconnect at both corners. trig has a clock of its own, and the paths
between it and clk are bounded to one period with their hold and
removal checks cut, because the window flip-flop is read through the
two-stage synchroniser. rst_n's removal check is cut for the same
reason at the reset synchroniser, and everything that reset_n drives is
timed with recovery and removal in the clk domain.

4.5 Crossings
-------------

Each block's shortest bench was run once at the crossings of the
specification's ranges (ss at 0 °C and 1.62 V, ff at 70 °C and 1.62 V,
slow transistors with fast resistors and capacitors at 70 °C and
1.62 V, and the reverse at 0 °C and 1.98 V). Every judged figure is met
there, and doc/crossings.rst holds the table. The detector's tracking
phase margin is least with fast transistors and slow passives, 45.9°.

4.6 Known limitations
---------------------

The hold edge lies 300 to 312 ns after trig at code 30 (hold_edge_delay
row), depending on the trigger's phase against clk. A pulse arriving
within the dead time of section 3.5 after a full-scale pulse opens no
window.

The model is linear from the shaper to the output, so it reads up to
6.9 mV above the transistors at 12.5 p.e., where the chain
compresses. Its noise is white noise shaped by the same two poles as the
signal, scaled to the rms of the .noise run, because ngspice gives no
noise in a transient. The dark-count fit reads the gain about 1.3% low,
because dark counts that overlap in the 2550 ns window lift events to
just under whole multiples of the gain (section 4.3).

The sequencer's slacks come from the flow's own extraction with nominal
interconnect at both corners. The sequencer's routed layout was not
checked for DRC or LVS, because the channel has no layout of its own
yet, and its gate netlist is simulated in the channel benches without
wire loads.

CI runs longer than the specification's 30-minute aim and the
120 CPU-minute budget (README, section 5).

5. Blocks
=========

The blocks are listed below, one SPICE subcircuit each in spice/. Every
bias current is mirrored from the 10 µA taken at ibias, and vcm (0.70 V)
and vsh (0.43 V) are taps of a res_high_po ladder on vref, each behind
its own low-pass of 2.4 MΩ and 13.5 pF or 6.7 pF, bypassed while rst_n
is low.

========= ================================================================ ==========
Block     Topology                                                         Current
========= ================================================================ ==========
bias      lvt PMOS cascode mirrors, ladder taps with RC filters, filter    60 µA
          bypass while rst_n is low by 1 µm switches with dummies
csa       lvt PMOS pair (7000/0.35 µm, 1 mA each), cascoded folded         2.2 mA
          cascode, 4 pF and 124 kΩ feedback, seven switched range units,
          transmission-gate reset with half-size dummies while rst_n is
          low, latched diode clamp from in to fb past full scale
shaper    two-stage Miller amplifier, Rs 110 kΩ, Cd 0.5 pF, Rpz 1 MΩ,      0.3 mA
          feedback T of 2 × 356 kΩ, 2 × 309 fF and 371 fF to vss
disc      lvt PMOS pair (56/1.4 µm), diode loads with cross-coupled pair   0.17 mA
          at 0.6, 2 µA hysteresis sink steered by the output, second
          stage, inverters
peakdet   lvt PMOS OTA, PMOS charger and cascode window switch, 4 pF MIM,  0.09 mA
          steered 10 µA weak sink, 30 µA reset sink, drawn in Magic
outbuf    unity-gain two-stage Miller amplifier, lvt PMOS input            0.26 mA
sequencer sky130_fd_sc_hd gates, 19 flip-flops with the reset              logic
          synchroniser, clock buffers, 1618 µm² of cells routed by the
          stock flow
========= ================================================================ ==========

The currents are design values at tt. The power row of section 4 is the
measured figure of the whole channel.

The drawn peak detector (160 × 93 µm, 14,984 µm²) is shown below: the
hold capacitor's four units inside a ring of twelve dummies, the OTA pair
and mirror interdigitated with dummies, and the steering pair and window
switch each between dummies.

.. image:: figures/peakdet_layout.png
