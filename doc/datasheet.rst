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
shaper baseline and the held pedestal settle within 0.1 mV of their
operating points (powerup bench, 1 µs ramp). The bypass switches and
the preamplifier's gate carry charge-balancing dummies, so the shaper
output moves by less than 0.5 mV when the start-up path opens.

With a 100 µs ramp (make powerup-slow, run once on this netlist), the
three nodes settle within 0.4 µV of their operating points and stay
within 5 mV from 99.0 to 100.3 µs on, at or just after the end of the
ramp, and the first event reads within 0.16 mV of a later one, at every
corner.

4. Characteristics
==================

The characteristics below come from the final sign-off run in a clean
clone, each with the bench that measured it. The peak detector is its
extraction from the drawn layout and every other block its schematic
with estimated wire loads. The whole-channel benches co-simulate the
sequencer's gate netlist in Icarus, except power and channel_gates,
which run it as transistors at tt. The corners are tt (1.8 V, 27 °C),
ss_cold (1.62 V, 0 °C, slow resistors and capacitors) and ff_hot
(1.98 V, 70 °C, fast resistors and capacitors). A dash marks a bench
that is run at tt only.

=============================== ============= ======== ======== ======== ==========
Characteristic                  Limit         tt       ss_cold  ff_hot   Bench
=============================== ============= ======== ======== ======== ==========
Gain, high range (mV/p.e.)      36 to 44 (tt) 40.13    39.80    39.44    channel
Pedestal (mV)                   200 to 300    250.3    251.0    249.8    channel
INL, high range (%FS)           1             0.45     0.29     0.82     inl_high
INL, low range (%FS)            1             0.084    0.057    0.15     inl_low
Range ratio, mean of 30         7.52 to 8.48  7.854    7.871    7.812    ratio
1 p.e. peak over rms noise      15            23.7     29.2     18.3     noise
Pile-up error (p.e.)            0.1           0.011    0.0099   0.016    pileup
Droop over 2.5 µs (mV)          2             0.062    0.086    0.051    droop
Pedestal shift, ripple (mV)     10            2.55     2.86     2.85     ripple
Power (mW)                      10 (tt)       5.41     \-       \-       power
1 p.e. peak error (mV)          2             1.14     0.70     1.84     channel
Hold edge at code 30 (ns)       300 to 312    304.1    307.0    309.8    channel
Hold edge to valid (ns)         199 to 202    200.07   200.14   200.07   channel
HOLD (ns)                       2499 to 2502  2500.02  2500.06  2500.02  channel
RESET after HOLD (ns)           159 to 162    159.98   159.95   159.97   channel
trig release after 12.5 p.e.    850           737      793      720      deadtime
CSA phase margin, high (°)      45            88.4     88.2     88.7     stability
CSA phase margin, low (°)       45            85.9     85.9     85.8     stability
Shaper phase margin (°)         45            102.0    102.1    105.2    stability
Detector phase margin (°)       45            48.7     60.2     57.3     stability
Buffer phase margin, 2 pF (°)   45            95.9     99.3     92.1     stability
=============================== ============= ======== ======== ======== ==========

The 1 p.e. peak over noise is taken at the shaper output, the node the
detector copies, against the rms of a .noise run of the bias block,
preamplifier and shaper with the detector and buffer as their loads.
It is an estimate, because ngspice's devices are silent in a transient.
The same run gives the noise at out with the detector tracking:
1645 µV rms at tt and 2055 µV at ff_hot, against 1706 and 2108 µV at
the shaper output, for a 1 p.e. peak over noise at out of 24.4 and 18.8.
The detector and the buffer add no noise of their own that shows,
because their loops (about 30 MHz) cut the shaper's noise above
100 MHz. Every whole-channel figure is read from the held output 5 ns
after valid rises. The trig release time is the dead time after a
full-scale pulse (section 3.5).

The rows below judge mismatch, start-up and the second events. Mismatch
is taken over 30 fixed-seed samples at each corner. The range ratio's
mean ± 3σ spans 7.80 to 7.89 over the corners, and the trip offset's
mean − 3σ and the release's stay above −0.7 and −13.6 mV.

=============================== ============= ======== ======== ======== =================
Characteristic                  Limit         tt       ss_cold  ff_hot   Bench
=============================== ============= ======== ======== ======== =================
Hysteresis, smallest (mV)       10            12.5     11.75    13.75    disc_mismatch
Trip offset, mean + 3σ (mV)     20            16.6     15.3     18.6     disc_mismatch
Pedestal, mean − 3σ (mV)        200           219.7    219.3    221.4    pedestal_mismatch
Pedestal, mean + 3σ (mV)        300           282.7    282.6    285.0    pedestal_mismatch
Start-up settling (mV)          5             0.0072   0.10     0.0010   powerup
First event after start (mV)    2             0.10     0.083    0.16     powerup
1 p.e. after re-arm (mV)        2             0.010    0.0022   0.0069   rearm
1 p.e. 900 ns behind (mV)       2             0.011    0.0071   0.0080   rearm
1 p.e. 20 ns after release (mV) 2             0.0033   0.0040   0.046    rearm
=============================== ============= ======== ======== ======== =================

At tt the channel with the sequencer as transistors (channel_gates and
power) gave gain 40.38 mV/p.e., pedestal 250.1 mV, 1 p.e. peak error 1.13 mV, hold edge 303.0 ns and valid 200.21 ns after it, HOLD 2500.24 ns and RESET 159.76 ns, all within the channel rows. The sequencer's own share of the supply power is
0.064 mW, included in the power row.

The held output against charge at tt is shown below.

.. image:: figures/inl_high_tt.png

One event of the channel at tt is shown below. The window opens on
trig, closes 300 ns later (hold code 30), and valid rises 200 ns after
the hold edge.

.. image:: figures/channel_tt.png

The drawn peak detector (160 × 93 µm, 14,984 µm²) is shown below: the
hold capacitor's four units inside a ring of twelve dummies, the OTA pair
and mirror interdigitated with dummies, and the steering pair and window
switch each between dummies.

.. image:: figures/peakdet_layout.png

4.1 Crossings
-------------

Each block's shortest bench was run once at the crossings of the
specification's ranges (ss at 0 °C and 1.62 V, ff at 70 °C and 1.62 V,
slow transistors with fast resistors and capacitors at 70 °C and
1.62 V, and the reverse at 0 °C and 1.98 V). Every judged figure is met
there, and doc/crossings.rst holds the table. The detector's tracking
phase margin is least with fast transistors and slow passives, 45.9°.

4.2 Known limitations
---------------------

The discriminator decides 27 to 50 ns after the shaper crosses vth at
1 p.e., where the overdrive builds slowly, so the hold edge lies 302 to
312 ns after trig at code 30 depending on the trigger's phase against
clk. A pulse arriving within the dead time of section 3.5 after a
full-scale pulse opens no window. The whole-channel benches place their
first pulse 145 ns after the start-up path opens, so their first-event
figures carry part of the 10 mV release bump of section 3.6. The real-number model, the sequencer's
self-checking bench and stock flow, and the dark-count spectrum are not
built yet.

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
          bypass while rst_n is low
csa       lvt PMOS pair (7000/0.35 µm, 1 mA each), cascoded folded         2.2 mA
          cascode, 4 pF and 124 kΩ feedback, seven switched range units,
          transmission-gate reset while rst_n is low
shaper    two-stage Miller amplifier, Rs 110 kΩ, Cd 0.5 pF, Rpz 1 MΩ,      0.3 mA
          feedback T of 2 × 356 kΩ, 2 × 309 fF and 371 fF to vss
disc      lvt PMOS pair (40/1 µm), diode loads with cross-coupled pair at  0.17 mA
          0.6, 2 µA hysteresis sink steered by the output, second stage,
          inverters
peakdet   lvt PMOS OTA, PMOS charger and cascode window switch, 4 pF MIM,  0.09 mA
          steered 10 µA weak sink, 30 µA reset sink, drawn in Magic
outbuf    unity-gain two-stage Miller amplifier, lvt PMOS input            0.26 mA
sequencer sky130_fd_sc_hd gates, 19 flip-flops with the reset              logic
          synchroniser, clock buffers
========= ================================================================ ==========

The currents are design values at tt. The power row of section 4 is the
measured figure of the whole channel.
