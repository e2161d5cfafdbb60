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

After a full-scale pulse (12.5 p.e.) trig stays high for @@DEAD@@ at the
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
shaper baseline and the held pedestal settle within @@SETTLE@@ of their
operating points (powerup bench, 1 µs ramp).

4. Characteristics
==================

The characteristics below come from the full sign-off run of the
schematic netlists (every block hand-written SPICE with estimated wire
loads, no layout yet), each with the bench that measured it. The
corners are tt (1.8 V, 27 °C), ss_cold (1.62 V, 0 °C, slow resistors and
capacitors) and ff_hot (1.98 V, 70 °C, fast resistors and capacitors).
A dash marks a bench that is run at tt only, and "open" a figure that is
missed or not measured at that corner and stands in signoff/pending.

=============================== ============= ======== ======== ======== ==========
Characteristic                  Limit         tt       ss_cold  ff_hot   Bench
=============================== ============= ======== ======== ======== ==========
Gain, high range (mV/p.e.)      36 to 44 (tt) 39.59    39.63    38.21    channel
Pedestal (mV)                   200 to 300    251.6    250.9    253.6    channel
INL, high range (%FS)           1             0.26     0.14     0.52     inl_high
INL, low range (%FS)            1             0.047    0.030    0.092    inl_low
Range ratio, 3σ of 30 samples   7.52 to 8.48  7.831    7.837    7.787    ratio
1 p.e. peak over rms noise      15            21.8     26.8     16.9     noise
Pile-up error (p.e.)            0.1           open     0.041    0.023    pileup
Droop over 2.5 µs (mV)          2             0.028    0.026    open     droop
Pedestal shift, ripple (mV)     10            4.08     4.53     4.01     ripple
Power (mW)                      10 (tt)       5.41     \-       \-       power
1 p.e. peak error (mV)          2             0.49     0.35     0.56     channel
Hold edge at code 30 (ns)       300 to 312    301.4    308.2    309.8    channel
Hold edge to valid (ns)         199 to 202    200.4    200.5    open     channel
CSA phase margin, high (°)      45            88.5     88.2     88.8     stability
CSA phase margin, low (°)       45            85.9     85.9     85.9     stability
Shaper phase margin (°)         45            108.0    108.1    112.0    stability
Detector phase margin (°)       45            55.2     66.1     63.5     stability
Buffer phase margin, 2 pF (°)   45            95.9     99.3     92.1     stability
=============================== ============= ======== ======== ======== ==========

The noise figure is an estimate from a .noise run of the bias block,
preamplifier and shaper, because ngspice's devices are silent in a
transient. Every whole-channel figure is read from the held output 5 ns
after valid rises.

The held output against charge at tt is shown below.

.. image:: figures/inl_high_tt.png

One event of the channel at tt is shown below. The window opens on
trig, closes 300 ns later (hold code 30), and valid rises 200 ns after
the hold edge.

.. image:: figures/channel_tt.png

4.1 Known limitations
---------------------

The sequencer's gate netlist counts wrongly in some whole-channel runs,
which shortens HOLD and RESET and moves valid. The figures marked open
in the pile-up, droop and valid rows come from it. At ss_cold the
discriminator stays high on the tail of a 12.5 p.e. pulse for more than
900 ns, so a 1 p.e. pulse arriving then opens no window. The peak
detector, its layout and the real-number model are not yet drawn or
built.

5. Blocks
=========

The blocks are listed below, one SPICE subcircuit each in spice/. Every
bias current is mirrored from the 10 µA taken at ibias, and vcm (0.70 V)
and vsh (0.43 V) are taps of a res_high_po ladder on vref, each behind
its own low-pass of 2.4 MΩ and 13.5 pF or 6.7 pF.

========= ================================================================ ==========
Block     Topology                                                         Current
========= ================================================================ ==========
bias      lvt PMOS cascode mirrors, ladder taps with RC filters            60 µA
csa       lvt PMOS pair (7000/0.35 µm, 1 mA each), cascoded folded          2.2 mA
          cascode, 4 pF and 124 kΩ feedback, seven switched range units
shaper    two-stage Miller amplifier, Rs 110 kΩ, Cd 0.5 pF, Rpz 1 MΩ,      0.3 mA
          Rf2 700 kΩ, Cf2 70 fF, τ = 50 ns
disc      lvt PMOS pair with cross-coupled loads, second stage, inverters  0.17 mA
peakdet   lvt PMOS OTA, PMOS charger and cascode window switch, 4 pF MIM,  0.09 mA
          steered 10 µA weak sink, 30 µA reset sink
outbuf    unity-gain two-stage Miller amplifier, lvt PMOS input            0.26 mA
sequencer sky130_fd_sc_hd gates, 19 flip-flops, clock buffers              logic
========= ================================================================ ==========

The currents are design values at tt. The power row below is the
measured figure of the whole channel.
