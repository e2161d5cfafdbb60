=================
shipeak datasheet
=================

1. Description
==============

shipeak is one SiPM read-out channel in SKY130 that holds the largest
charge pulse of a gated window for the chip's ADC. A charge-sensitive
preamplifier integrates the SiPM current, a CR-RC shaper of about 50 ns
peaking time that cancels the preamplifier's decay forms a pulse whose
height is proportional to the charge, and a gated peak detector keeps
its maximum. The discriminator opens the window, the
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
in              input     SiPM anode, DC level 0.85 V, positive charge
ibias           input     10 µA sunk by the chip's bias generator
vref            input     1.20 V reference, source impedance up to 1 kΩ
vth             input     discriminator threshold, absolute, set on each part
                          half a p.e. above the level at which noise starts
                          to fire trig, not from the pedestal at out
                          (section 3.1)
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

vth is set on each part by a scan of trig's rate against vth, half a
p.e. above the level at which noise starts to fire it. The pedestal at
out is no reference for vth, because the detector's and buffer's
offsets lie between it and the shaper output that the discriminator
compares.

3.2 Peak detector
-----------------

While armed, the detector's loop is linear. Its lvt PMOS pair folds into
NMOS sinks, and the folded output drives a degenerated NMOS whose
current a PMOS mirror copies into the charger. The charger conducts the
weak sink current (10 µA), so the hold node follows the shaper baseline
and any tail at the speed of the steepest full-scale tail. When trig
sets the window flip-flop, arm falls within a few nanoseconds and the
sink is steered from the hold node to the charger output, so the current
into the hold capacitor does not step. From then on the hold node keeps
the largest value of the shaper output. The PMOS window switch between
the charger and the hold node has its gate at an NMOS follower's drop
under the hold level while the window is open, so it cannot conduct
backwards when the sink pulls the charger output low after the peak. At
the hold edge the switch opens, and the amplifier output and the charger
gate are clamped, so no node behind the switch follows a later pulse. A
dummy on the hold node, gated by charge, takes back the charge that the
switch's gate couples in at the edge. In RESET a 30 µA sink pulls the
hold node back to the baseline with the loop closed. No reference level
is switched onto the hold capacitor.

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
its feedback of 328 kΩ and 73 fF gives the second pole, so the chain is
a CR-RC of 24 ns a pole behind the preamplifier's 31 ns rise. A charge
delivered in under 1 ns peaks 51.2 ns later at tt (40.8 to 57.9 ns over the
corners) in the high range and 51.1 ns later in the low range (noise
bench, peaking_ns and peaking_low_ns). The SiPM's 150 ns decay is left
uncancelled, because a zero on it lifts the preamplifier's white noise
several times, so a 1 p.e. SiPM pulse peaks about 118 ns after it
starts.

3.5 Dead time and overloads
---------------------------

After a full-scale pulse (12.5 p.e.) trig stays high for 663 to 774 ns
over the four corners (deadtime bench), because it releases once the
SiPM's tail has fallen below vth less the discriminator's hysteresis. A
pulse arriving while trig is still high opens no window, because the
window flip-flop is clocked by trig's rising edge. A 1 p.e. pulse
arriving 20 ns after trig falls on such a tail is held like a lone one
(release_error row).

Past full scale the preamplifier's recovery section closes a diode from
its input to its output once the output is about 0.5 V below rest, and
opens it once the detector's current has nearly gone, so the overload's
charge leaves through the amplifier instead of waiting on the detector's
capacitance. The recovery times after 10 and 100 times full scale in
each range (125 and 1250 p.e. high, 1000 and 10000 p.e. low) are listed
below, from the recovery bench, which runs the front end alone. The
preamplifier's return is its last time 5 mV or more from rest.

=================================== ======== ======== ======== ========
Recovery (µs)                       tt       ss_cold  ff_hot   sf_cold
=================================== ======== ======== ======== ========
trig release, high, 10 times        1.29     1.55     1.19     1.03
trig release, high, 100 times       1.90     2.01     1.70     1.41
trig release, low, 10 times         1.27     1.44     1.15     1.02
trig release, low, 100 times        2.10     2.44     1.96     1.71
Preamplifier back, high, 10 times   3.33     4.15     2.71     2.51
Preamplifier back, high, 100 times  3.98     4.66     3.26     2.94
Preamplifier back, low, 10 times    3.40     4.12     2.76     2.59
Preamplifier back, low, 100 times   4.59     5.23     9.96     3.67
=================================== ======== ======== ======== ========

After 100 times the low range's full scale the preamplifier stays a
few millivolts from rest for several microseconds at ff_hot, because
the overload moves vcm, which returns with its filter. In the whole
channel (overload bench, high range, hold codes 30 and 255) a 1 p.e.
pulse 2 µs after 10 times full scale, 5 µs after 100 times, or 20 ns
after trig falls after 10 times, is held like a lone one (rows in
section 4.1). In these rows a 20 ns rst_n pulse ends the overload's own
event 0.35 µs (code 255) or 0.65 µs (code 30) after it. On the
channel's own sequence the next pulse is taken only once the overload's
HOLD and RESET have passed.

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
shaper baseline and the held pedestal settle within 0.62 mV of their
operating points at ss_cold and within 0.002 mV at the other corners
(powerup bench, 1 µs ramp). The vcm bypass and the preamplifier's reset
gate have lvt PMOS halves, which keep their drive at 0.85 V from a
1.62 V supply. The bypass switches and
the preamplifier's gate carry charge-balancing dummies, so the shaper
output moves by less than 0.5 mV when the start-up path opens.

make powerup-slow, with a 100 µs ramp, was last run on the earlier
front end (vcm 0.70 V), where the three nodes settled within 10 µV and
the first event read within 0.031 mV of a later one. It was not rerun
on the present netlist.

3.7 Real-number model
---------------------

model/shipeak.sv is the channel as real-valued SystemVerilog, with the
sequencer's RTL inside it. It advances in 1 ns steps. The SiPM current
i(t) of each avalanche (160 fC per p.e., 150 ns decay) passes through
the preamplifier and shaper as the transimpedance k·Rf followed by two
real poles at τ, the chain that remains after the preamplifier's
pole-zero cancellation. τ is solved so that one p.e. peaks at the measured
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
resistors and capacitors), ff_hot (1.98 V, 70 °C, fast resistors and
capacitors) and sf_cold (slow NMOS, fast PMOS, 1.98 V, 0 °C, fast
resistors and capacitors). A dash marks a bench that is not run at that
corner.

=============================== ============= ======== ======== ======== ======== ============ =======
Characteristic                  Limit         tt       ss_cold  ff_hot   sf_cold  Bench        Netlist
=============================== ============= ======== ======== ======== ======== ============ =======
Gain, high range (mV/p.e.)      36 to 44 (tt) 39.68    40.99    36.87    35.96    channel      X
Pedestal (mV)                   200 to 300    251.2    247.1    257.5    251.0    channel      X
INL, high range (%FS)           1             0.086    0.125    0.075    0.043    inl_high     X
INL, low range (%FS)            1             0.032    0.109    0.045    0.024    inl_low      X
Range ratio, nominal            7.52 to 8.48  7.743    7.765    7.689    7.736    noise        X
1 p.e. peak over rms noise      15            23.8     30.8     17.6     19.8     noise        X
Peaking time, high (ns)         40 to 60 (tt) 51.3     57.8     46.2     40.8     noise        X
Peaking time, low (ns)          none          51.2     53.3     46.7     41.0     noise        X
Least saturation margin (mV)    0             66.6     24.2     27.0     77.2     headroom     X
Pile-up error (p.e.)            0.1           0.0238   0.0260   0.0214   0.0226   pileup       X
Droop over HOLD (mV)            2             0.084    0.072    0.090    0.072    droop        X
Pedestal shift, ripple (mV)     10            1.98     2.35     2.34     2.86     ripple       X
Power (mW)                      10 (tt)       8.08     \-       \-       \-       power        X
1 p.e. peak error (mV)          2             0.172    0.093    0.324    0.101    channel      X
Hold edge at code 30 (ns)       300 to 312    310.1    306.2    308.2    308.9    channel      X
Hold edge to valid (ns)         199 to 202    200.05   200.11   200.05   200.07   channel      X
HOLD (ns)                       2499 to 2502  2500.00  2500.00  2500.00  2500.00  channel      X
RESET after HOLD (ns)           159 to 162    159.99   159.98   159.98   159.99   channel      X
trig release after 12.5 p.e.    850           720      774      685      663      deadtime     X
CSA phase margin, high (°)      45            90.2     89.2     90.5     90.5     stability    X
CSA phase margin, low (°)       45            85.3     84.2     85.8     85.5     stability    X
Shaper phase margin (°)         45            90.9     91.4     94.1     89.2     stability    X
Detector phase margin (°)       45            62.8     66.5     60.0     61.7     stability    X
Buffer phase margin, 2 pF (°)   45            81.5     85.2     77.5     75.2     stability    X
Buffer pair margin, 0.21 V (mV) 0             315.2    380.4    228.8    537.1    outbuf_range S
Buffer gain error (mV)          1             0.52     0.39     0.62     0.46     outbuf_range S
Model against channel (mV)      15            0.90     0.67     0.93     \-       model        M, X
=============================== ============= ======== ======== ======== ======== ============ =======

The 1 p.e. peak over noise is taken at the shaper output, the node the
detector copies, against the rms of a .noise run of the bias block,
preamplifier and shaper with the detector and buffer as their loads,
1 kHz to 1 GHz. It is an estimate, because ngspice's devices are silent
in a transient. The noise at out with the detector tracking is
1553 µV rms at tt and 1982 µV at ff_hot, against 1669 and 2107 µV at the
shaper output, for a 1 p.e. peak over noise at out of 25.4 and 18.6. The
five largest shares of the output noise power, from the same run's
device summary, are listed below.

::

   tt       xcsa.xm2 24.2%, xcsa.xm1 14.0%, xsh.xrs 6.9%, xcsa.xmsink1 5.4%, xcsa.xmsink2 4.8%
   ss_cold  xcsa.xm2 23.6%, xcsa.xm1 14.6%, xsh.xrs 8.9%, xcsa.xmtop1 4.6%, xcsa.xmtop2 4.5%
   ff_hot   xcsa.xm2 24.4%, xcsa.xm1 13.1%, xcsa.xmsink1 7.1%, xcsa.xmsink2 5.5%, xsh.xrs 5.3%
   sf_cold  xcsa.xm2 25.1%, xcsa.xm1 13.4%, xcsa.xmsink1 6.2%, xsh.xrs 6.1%, xcsa.xmsink2 5.6%

The input pair (xcsa.xm1, xcsa.xm2) carries the largest share at every
corner. The peaking time is taken from a charge delivered in under
1 ns, 1 p.e. in the high range and 8 p.e. in the low. The least
saturation margin is the smallest Vds − Vdsat over the signal path of
the preamplifier and shaper during a full-scale pulse in both ranges
(12.5 and 100 p.e.). Every whole-channel figure is read from the held
output 5 ns after valid rises. The trig release time is the dead time
after a full-scale pulse (section 3.5). The noise density at the
shaper output, from the .noise run of the model bench at tt, is shown
below.

.. image:: figures/noise_tt.png

4.1 Mismatch, start-up and second events
----------------------------------------

The rows below judge mismatch, start-up and the second events. Mismatch
is taken over 30 fixed-seed samples at every corner, and the pedestal
also over 300. The overload rows run at tt, ss_cold
and ff_hot, and the recovery rows of the low range at every corner. Start-up
settling is the worst of the preamplifier output, the shaper baseline
and the held pedestal. In the overload rows a 20 ns rst_n pulse ends
the overload's own event, so they do not show the channel's own
sequence (section 3.5).

=============================== ============= ======== ======== ======== ======== ================= =======
Characteristic                  Limit         tt       ss_cold  ff_hot   sf_cold  Bench             Netlist
=============================== ============= ======== ======== ======== ======== ================= =======
Range ratio, mean − 3σ          7.52          7.724    7.856    7.666    7.712    ratio             X
Range ratio, mean + 3σ          8.48          7.767    7.923    7.700    7.756    ratio             X
Hysteresis, smallest (mV)       10            12.00    11.50    13.50    11.00    disc_mismatch     S
Trip offset, mean + 3σ (mV)     20            14.3     13.3     15.9     14.1     disc_mismatch     S
Pedestal, mean − 3σ (mV)        200           228.5    224.4    233.9    228.0    pedestal_mismatch X
Pedestal, mean + 3σ (mV)        300           272.2    268.1    278.2    271.3    pedestal_mismatch X
Same, 300 samples, − 3σ (mV)    200           224.1    220.0    229.5    223.7    pedestal_mismatch X
Same, 300 samples, + 3σ (mV)    300           280.3    276.4    286.3    279.6    pedestal_mismatch X
Start-up settling (mV)          5             0.001    0.605    0.000    0.000    powerup           X
First event after start (mV)    2             0.0043   0.0756   0.0050   0.0071   powerup           X
1 p.e. after re-arm (mV)        2             0.00107  0.00033  0.00314  0.00371  rearm             X
1 p.e. 900 ns behind (mV)       2             0.0332   0.0045   0.0173   0.0957   rearm             X
1 p.e. 20 ns after release (mV) 2             0.0002   0.0010   0.2786   0.3772   rearm             X
1 p.e. 2 µs after 10× (mV)      2             0.0037   0.0037   0.0097   \-       overload          X
1 p.e. 5 µs after 100× (mV)     2             0.192    0.313    0.216    \-       overload          X
1 p.e. on release, 10× (mV)     2             0.019    0.004    0.077    \-       overload          X
trig release, low, 10× (ns)     2000          1271     1438     1147     1024     recovery          X
trig release, low, 100× (ns)    5000          2101     2444     1958     1708     recovery          X
=============================== ============= ======== ======== ======== ======== ================= =======

The pedestal's samples reach every device, each finger of the extracted
detector with its own draw. The row's 30 seeds drew a narrow spread of
the detector and buffer: out less the shaper output spreads 4.8 mV rms
over them and 7.4 mV over the next 270 seeds at tt. The 300-sample
lines, from `signoff sim` of the same deck with 300 samples at each
corner, are the ones to size the ADC's input range by: 220.0 (ss_cold)
to 286.3 mV (ff_hot).

At tt the channel with the sequencer as transistors (channel_gates and
power) gave gain 39.69 mV/p.e., pedestal 251.2 mV, 1 p.e. peak error
0.189 mV, hold edge 308.9 ns and valid 200.18 ns after it, HOLD
2500.1 ns and RESET 159.81 ns, all within the channel rows. The
sequencer's own share of the supply power is 0.065 mW, included in the
power row.

The held output against charge at tt, in both ranges, is shown below
with each point's distance from the straight line through all points.

.. image:: figures/held_charge_tt.png

One event of the channel at tt is shown below. The window opens on
trig, closes 300 ns later (hold code 30), and valid rises 200 ns after
the hold edge.

.. image:: figures/channel_tt.png

4.2 Peak detector and output buffer
-----------------------------------

The drawn detector is judged on its own by `signoff run
signoff/peakdet.toml`, on its extraction, fed through the shaper's
output impedance with shaper-like pulses and loaded by the output buffer
and the ADC capacitor. Its figures at the four corners are listed below.
The loop's margin is the least over tracking levels of 0.25 to 0.75 V,
both at the armed sink (10 µA) and at a 40 µA rise, and its offset and
crossover are those of the armed loop at 0.25 V.

=============================== ============= ======== ======== ======== ======== ================= =======
Characteristic                  Limit         tt       ss_cold  ff_hot   sf_cold  Bench             Netlist
=============================== ============= ======== ======== ======== ======== ================= =======
Loop phase margin, least (°)    45            62.8     66.5     60.0     61.7     peakdet_stability X
Same, without metal4 over MIM   none          61.9     65.8     58.8     60.5     peakdet_stability X
Armed offset at 0.25 V (mV)     none          1.14     -3.28    6.24     1.69     peakdet_stability X
Armed crossover (MHz)           none          25.8     23.1     26.7     30.9     peakdet_stability X
Weak sink Vds − Vdsat (mV)      0             86.6     89.1     78.8     98.7     peakdet_stability X
Pulse in HOLD, largest (mV)     1             0.472    0.385    0.638    0.397    peakdet_hold      X
Long window, 2.5 µs (mV)        1             0.0018   0.0016   0.0035   0.0027   peakdet_hold      X
Hold-edge step (mV)             0.3           0.042    0.035    0.048    0.059    peakdet_droop     X
Droop over HOLD (mV)            2             0.0022   0.0018   0.0011   0.0029   peakdet_droop     X
=============================== ============= ======== ======== ======== ======== ================= =======

The pulse in HOLD is a 12.5 p.e. pulse 90 ns, 0.6, 1.2 and 1.8 µs after
the hold edge, with 1 or 12.5 p.e. held, against the same event without
it. Most of what is left comes from the input pair, whose whole tail
current moves into XMp2 (gate on hold) while the pulse is above the held
level. The window figure is the larger change of 1 and 12.5 p.e. held
through 2.5 µs of WINDOW after the peak has passed. The "without metal4
over MIM" line repeats the sweep with the 157 fF that Magic counts under
the MIM top plates taken out of hold. The margin at each tracking level,
at the armed sink and at a 40 µA rise, is listed below.

======= ============= ============= ============= =============
Level   tt            ss_cold       ff_hot        sf_cold
======= ============= ============= ============= =============
0.25 V  62.8 / 67.1   66.5 / 74.1   60.0 / 63.8   61.7 / 64.5
0.45 V  63.4 / 67.7   67.1 / 74.9   60.6 / 64.3   62.3 / 65.1
0.65 V  64.6 / 69.9   68.8 / 81.2   61.6 / 65.6   63.5 / 66.7
0.75 V  65.4 / 72.3   70.7 / 95.9   62.1 / 66.6   64.2 / 68.1
======= ============= ============= ============= =============

The output buffer alone (outbuf_range bench, schematic, 1 kΩ and 4 pF
source, 2 pF load) keeps its input pair saturated from 0.21 V, and its
gain error over 0.25 to 0.75 V stays under 1 mV, at every corner and
crossing. The detector and buffer figures at the crossings (section
4.6) are listed below.

=============== ========== ========== ========== ========== ========== ==========
Crossing        Margin     Offset     Crossover  Pulse in   Buffer     Buffer
                (°)        (mV)       (MHz)      HOLD (mV)  pair (mV)  gain (mV)
=============== ========== ========== ========== ========== ========== ==========
ff_70c_1v62     63.7       1.29       23.8       0.70       180.4      0.65
ss_70c_1v98     62.8       3.49       23.2       0.51       352.8      0.50
sf_0c_1v98      62.2       1.52       29.0       0.35       537.1      0.46
sf_70c_1v62     66.0       -1.24      22.3       0.55       407.0      0.45
fs_0c_1v98      59.5       3.44       28.5       0.48       195.8      0.57
fs_70c_1v62     64.0       1.33       21.7       0.70       69.6       0.92
ss_fast_rc      65.1       -0.84      23.4       0.66       301.7      0.48
ff_slow_rc      60.8       3.15       27.3       0.37       307.7      0.54
=============== ========== ========== ========== ========== ========== ==========

4.3 Model and its agreement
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
Baseline (mV)                   249.9    250.2    250.1
Gain, high (mV/p.e.)            39.76    41.09    37.16
Gain, low (mV/p.e.)             5.137    5.228    4.842
Peaking time, high (ns)         118.2    132.0    106.9
Peaking time, low (ns)          115.4    127.2    104.5
Noise, high (µV rms)            1669     1333     2107
Noise, low (µV rms)             784      685      924
Threshold offset (mV)           8.20     7.12     9.72
Hysteresis, ramp (mV)           14.52    13.96    15.67
Discriminator delay (ns)        18.30    19.06    18.36
Follow offset (mV)              1.12     −3.28    6.19
Tracking offset (mV)            0.04     0.30     0.24
Tracking slope (%)              −0.295   −0.415   −0.313
Droop (µV/µs)                   4        5        4
Buffer offset (mV)              0.16     0.03     0.41
Held at 1 p.e., model (mV)      290.88   288.12   294.02
Held at 1 p.e., channel (mV)    290.88   288.13   294.34
Held at 3 p.e., model (mV)      370.17   369.97   368.11
Held at 3 p.e., channel (mV)    370.25   370.13   368.08
Held at 6 p.e., model (mV)      489.12   492.74   479.25
Held at 6 p.e., channel (mV)    489.24   493.16   479.32
Held at 12.5 p.e., model (mV)   746.83   758.73   720.05
Held at 12.5 p.e., channel (mV) 745.92   758.06   719.13
Agreement (mV), limit 15        0.90     0.67     0.93
=============================== ======== ======== ========

The model agrees with the channel within 0.93 mV at every corner
(ff_hot), at most at 12.5 p.e., where the model is linear with the gain
fitted from 2 to 11 p.e.

4.4 Dark-count calibration
--------------------------

The spectrum bench runs the model, with its parameters from its own
block runs and its noise on, under SiPM dark counts at 500 kHz with 8%
cross-talk (each avalanche fires a further cell with probability 0.08),
the threshold at half a p.e. above the shaper's baseline and hold code
255, so each window lasts 2550 ns. Verilator runs 10,000 events, and
scripts/spectrum_fit.py fits Gaussians of one shared width on a
stepped continuum to the histogram of the held values, and takes the
gain from a weighted line through the peak centres. The results are
listed below.

================================ ========
Dark-count figure (tt)           Value
================================ ========
Events                           10000
Peaks fitted                     3
Peak 1, 2, 3 (mV)                291.77, 330.77, 370.04
Peak width, shared (mV rms)      1.61
Gain from the fit (mV/p.e.)      39.03
Model's own gain (mV/p.e.)       39.65
Gain error (%), limit 2          1.54
================================ ========

The fit reads the gain low, because a second dark count inside the
2550 ns window that overlaps the first one's pulse lifts an event to a
little under twice the gain, which pulls the 2 and 3 p.e. peaks down.

.. image:: figures/dark_spectrum_tt.png

4.5 Sequencer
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

4.6 Crossings
-------------

Each block's shortest bench and the channel bench were run once at the
crossings of the specification's ranges (make crossings): ff at 70 °C
and 1.62 V, ss at 70 °C and 1.98 V, sf and fs at 1.98 V and 0 °C and at
1.62 V and 70 °C, slow transistors with fast passives at 70 °C and
1.62 V, and the reverse at 0 °C and 1.98 V. doc/crossings.rst holds the
table. The front end meets every figure there but one: SNR 17.0 or
more, peaking time 43.9 to 60.7 ns, and a saturation margin of 5 mV or
more except in the shaper's input pair at fs, 70 °C and 1.62 V, which is
34 mV into triode (design note 6.8), listed in signoff/pending. The
peak detector and the output buffer meet every figure at every crossing
(section 4.2), and the 1 p.e. peak error is 0.06 to 0.39 mV.

4.7 Known limitations
---------------------

The hold edge lies 300 to 312 ns after trig at code 30 (hold_edge_delay
row), depending on the trigger's phase against clk. A pulse arriving
within the dead time of section 3.5 after a full-scale pulse opens no
window.

The 1 p.e. peak over noise meets its row at every corner but is under
20 at ff_hot and sf_cold, because the 50 ns shaping leaves the SiPM's
150 ns decay uncancelled and the input pair carries under half of the
noise power (design note 6.3).

A pulse that arrives in HOLD still moves the held output while it lasts,
by up to 0.64 mV at the four corners and 0.70 mV at the crossings
(section 4.2), through the charge of the detector's input pair.

The model is linear from the shaper to the output, and its noise is
white noise shaped by the same two poles as the signal, scaled to the
rms of the .noise run, because ngspice gives no noise in a transient.
The dark-count fit reads the gain low, because dark counts that overlap
in the 2550 ns window lift events to just under whole multiples of the
gain (section 4.4), and one seed is run.

The sequencer's slacks come from the flow's own extraction with nominal
interconnect at both corners, on a netlist that the flow synthesises
again. The sequencer's routed layout was not checked for DRC or LVS,
because the channel has no layout of its own yet, and its gate netlist
is simulated in the channel benches without wire loads.

CI's run time follows the machine's speed: the final clean-clone run
met the specification's 30-minute aim and 120 CPU-minute budget, and
earlier runs of the same benches missed both (README, section 5).

5. Blocks
=========

The blocks are listed below, one SPICE subcircuit each in spice/. Every
bias current is mirrored from the 10 µA taken at ibias, and vcm (0.85 V)
and vsh (0.45 V) are taps of a res_high_po ladder on vref, each behind
its own low-pass of 2.4 MΩ and 13.5 pF or 6.7 pF, bypassed while rst_n
is low.

========= ================================================================ ==========
Block     Topology                                                         Current
========= ================================================================ ==========
bias      lvt PMOS cascode mirrors, ladder taps with RC filters, filter    60 µA
          bypass while rst_n is low, a transmission gate on vcm
csa       lvt PMOS pair (14000/0.35 µm, 1.43 mA each), cascoded folded     3.3 mA
          cascode with 107 Ω sink degeneration, filtered tail gate, 4 pF
          and 124 kΩ feedback, seven switched range units,
          transmission-gate reset while rst_n is low, latched diode clamp
          from in to fb past full scale
shaper    two-stage Miller amplifier (about 450 MHz), CR-RC of 24 ns a      0.57 mA
          pole: Rs 31.5 kΩ, Cd 0.8 pF, Rpz 625 kΩ, feedback 328 kΩ and
          73 fF
disc      lvt PMOS pair (56/1.4 µm), diode loads with cross-coupled pair   0.17 mA
          at 0.6, 2 µA hysteresis sink steered by the output, second
          stage, inverters
peakdet   lvt PMOS pair folded into NMOS sinks, degenerated charger        0.13 mA
          driver and lvt PMOS charger mirror, cascode window switch with
          its gate under hold, clamps in HOLD, 4 pF MIM, steered 10 µA
          weak sink, 30 µA reset sink, drawn in Magic
outbuf    unity-gain two-stage Miller amplifier, lvt PMOS input            0.26 mA
sequencer sky130_fd_sc_hd gates, 19 flip-flops with the reset              logic
          synchroniser, clock buffers, 1618 µm² of cells routed by the
          stock flow
========= ================================================================ ==========

The currents are design values at tt. The power row of section 4 is the
measured figure of the whole channel.

The drawn peak detector (135 × 99 µm, 13,389 µm², 84 extracted
devices) is shown below: the hold capacitor's four units inside a thin
metal4 edge, the input pair, folding sinks and both mirrors each as one
diffusion with dummies at its ends, hold between vss lanes on the quiet
side of the rows, and the switching lanes on the far side.

.. image:: figures/peakdet_layout.png
