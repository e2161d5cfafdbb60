====================
shipeak design notes
====================

Each entry records a design failure met while the blocks were designed
or put together, with its cause and the fix. Figures are from the
schematic netlist at the corner named.

1. Preamplifier
===============

1.1 Model bins of wide devices
------------------------------

A 5000 µm single-finger pfet_01v8_lvt found no model bin. Wide devices
are now split into fingers with nf, so each finger stays inside the
binned widths.

1.2 Cascode bias diode at the rail
----------------------------------

A pfet_01v8 diode of w = 1 µm and l = 6 µm at 10 µA put the cascode gate
at 0.03 V, because the device's threshold is near 1 V. It was shortened
to l = 1 µm.

1.3 Mirror headroom at ss_cold
------------------------------

The top PMOS mirror left only 0.33 V at its gate node at 1.62 V, with a
source-gate voltage of 1.29 V. It was widened to 160/0.5 µm.

1.4 Loop gain stuck at 60 to 65 dB
----------------------------------

The lvt input pair has an output conductance of 0.7 to 2.4 mS at 1 mA,
so the folding node was only 1.5 to 4 kΩ. Each pair drain was cascoded
with an lvt PMOS whose gate follows an lvt NMOS diode that tracks the
pair's Vsg, and the folding sinks were lengthened to 4 µm. The gain rose
to about 73 dB, still short of the 75 dB target (section 6).

1.5 Mirror ratios moved with the reference length
-------------------------------------------------

Changing the reference diode's length changed every mirror ratio. All
NMOS mirrors on ib now share l = 4 µm.

1.6 vcm moved with the tail
---------------------------

The noise bench gave a 1 p.e. peak over noise of 13.6 at tt. The 14 pF
of the vcm filter is comparable to the 20 pF gate of the reference-side
input device, so vcm followed the tail and nearly doubled the output
noise. Twelve MIM units (20.4 pF) were placed on vcm inside the
preamplifier, where they draw no current, and the figure rose to 21.7.

2. Peak detector and output buffer
==================================

2.1 NMOS window switch at ss_cold
---------------------------------

At ss_cold a full-scale 0.75 V was held 186 mV low, because an NMOS
window switch cannot pass 0.75 V from a 1.62 V gate. The window switch
is a PMOS cascode driven by the inverted charge signal, and the bias and
tail PMOS were widened for headroom.

2.2 Input pair out of headroom at ff_hot
----------------------------------------

At ff_hot a 0.25 V input had 19 mV of offset, because the pair's drains
ran out of headroom over the NMOS mirror. The mirror is now a wide lvt
device, and the pair's bodies are on vdd so that body effect raises the
source-gate voltage most at the low end.

2.3 Sink switched off at the trigger
------------------------------------

Switching the weak sink off at the trigger left the hold node 30 to
37 mV high, which the window then kept. The sink is now steered from the
hold node to the charger output when arm falls, so the current reaching
the hold node does not step. A first fix, a PMOS copy of the sink fed
into the charger diode, gave errors of ±1.3 mV that moved with the
corner and was replaced.

2.4 Doubly integrating loop
---------------------------

Rz and Cc compensation of the loop amplifier made the loop doubly
integrating, and the detector held its own overshoot, 2 to 14 mV and
growing with amplitude. The loop now has one integrator, the hold
capacitor, with the amplifier output loaded by a resistor to a replica of
the charger-driver gate voltage.

2.5 Lag as the window closes
----------------------------

With a 20 kΩ load on the amplifier output, the loop lagged as the window
switch turned off and held 1 p.e. 1.3 mV low. An 80 kΩ load brought the
error to -0.5 mV.

2.6 Tracking lag at ss_cold
---------------------------

At ss_cold the charger gate fell to 0.16 V on a fast rise and the
tracking lag reached 90 mV. The charger and its diode were widened to
w = 16 µm, which brought the lag to 39 mV.

2.7 Buffer ripple at the output
-------------------------------

The output buffer passed 4 mVpp of a 100 mVpp supply ripple, mostly
through the drain junction of its load PMOS into the 2 pF sample
capacitor. Shorter and fewer load units halved it.

2.8 Loop phase margin lost to wiring at na
------------------------------------------

The first drawn detector had a tracking phase margin of 37.1° at tt,
against 55.2° on the schematic. With the 80 kΩ load, node na sets the
loop's second pole, and its extraction showed 32 fF of wiring. Runs of
the schematic with 30 fF added to one node at a time cost 14° on na,
3.7° on nw, 1.7° on nc and under 1° on nd and tail. XMp2 now sits
directly over XMn2 with a short metal3 riser between them, both are
two-finger devices sharing the na drain, XRl's na end lies beside the
riser, and the na tracks have a clear pitch either side. na carries
10.5 fF and the margin is 48.7° at tt on the extracted netlist.

2.9 Latch-up rule on the PMOS rows
----------------------------------

Magic's full rules reported LU.3 on the PMOS rows, whose top tap lay
more than 15 µm from the lowest p-diffusion. Each PMOS row now has a tap
on both sides.

2.10 Held value disturbed in HOLD
---------------------------------

A 12.5 p.e. pulse arriving 90 ns after the hold edge moved the held
output 4.28 mV at tt and 4.99 mV at ff_hot with 1 p.e. held
(peakdet_hold, schematic). Behind the open window switch the amplifier
and charger kept following the input, so na, nc and nw swung rail to
rail and coupled into hold and fb. In HOLD the amplifier output na is
now clamped to vss by XMqa and the charger gate nc to vdd by XMqc, and
the weak sink holds nw at vss. The same bench then gave 0.24 to 0.53 mV
on the schematic. What remains is the input pair's own charge: a pulse
above the held level moves the whole tail current into XMp2, whose gate
is hold. A stronger na clamp (2/0.15 µm) kept the folding node f2 from
moving and cut the figure by 0.1 mV at ff_hot, but it moved f2 at the
hold edge and raised the hold-edge step from 0.06 to 0.22 mV, so the
weak clamp was kept.

2.11 Window switch conducting backwards
---------------------------------------

A full-scale peak held through 2.5 µs of WINDOW fell 2.85 mV at ff_hot
and 13.8 mV at fs, 70 °C, 1.62 V (peakdet_hold, schematic). Once the
input falls below the peak the weak sink pulls nw to vss, and XMsw,
whose gate was at 0 V, conducted from a 0.75 V hold in subthreshold.
Its gate in the window now sits at vgw, an NMOS follower's drop under
hold, so that hold never exceeds the gate by more than about 0.5 V. A
standard-vt follower left 7.0 mV at the fs crossing, because its drop
there is 0.7 V. The lvt follower (XMfg, 4/0.5 µm at 2.5 µA) gave
0.19 mV there and under 0.01 mV at the four corners.

2.12 Loop amplifier out of headroom at the fs crossing
------------------------------------------------------

At fs, 70 °C, 1.62 V the detector held its pedestal 34 mV under the
input (peakdet_stability at 0.25 V, schematic), and the loop crossed at
4 MHz. XMp2 sat at Vsd 0.11 V against Vdsat 0.22 V. The pair's drains
must sit at the charger driver's gate, about 0.65 V, while the tail sits
only one lvt Vsg (0.51 V) above a 0.25 V input. Widening the pair moves
Vsg and Vdsat together, so it cannot help. The pair now folds into NMOS
sinks at about 0.25 V with NMOS cascodes and a PMOS mirror above them,
and the offset at that crossing fell to 0.6 mV.

2.13 Phase margin falling with the tracking current
---------------------------------------------------

The folded amplifier's higher output resistance left 1° to 27° with the
80 kΩ load. With 40 kΩ the margin was 44° to 56°, and the tracking
crossover was twice the armed one because XMcs's gm grows with the
charger current. A 5 kΩ source resistor on XMcs, and the same on the
replica XMnr, holds the loop gain nearly flat from 10 to 40 µA and gave
70° to 74° on the schematic at tt, sf_cold and the sf and fs crossings. The 40 µA
tracking case then could not be carried at ss_cold, where the standard
PMOS charger diode needed 1.22 V of Vsg and left XMcs in triode, so the
charger mirror is lvt. Its short devices copied 10.9 µA into the charger
at 0.25 V and 13.1 µA at 0.75 V as nw moved, which moved the armed
offset by 3.4 mV over the range at ss_cold. At 16/0.75 µm the change is
2.4 mV, nearly linear in the level, and the least margin on the
schematic is 67.6° (ff_hot) to 73.0° (ss_cold) at the four corners.

2.14 Weak sink out of saturation
--------------------------------

At the 0.25 V pedestal the weak sink XMwk (2/1 µm) sat 50 mV out of
saturation at fs, 70 °C, 1.62 V and carried 7.8 of its 10 µA, because
XMsa dropped 60 mV. Every NMOS mirror on ib is now built of 6/1 µm
units and XMsa is 2/0.5 µm, and the stability bench prints the sink's
Vds - Vdsat with the armed loop at the 3 sigma low pedestal (0.21 V):
78.8 to 98.7 mV at the four corners (extracted) and 66.5 mV at fs,
70 °C, 1.62 V (schematic).

2.15 Detector redrawn for the folded-cascode loop
-------------------------------------------------

The layout script no longer matched the folded-cascode schematic and was
redrawn. Every size is in one table at the head of layout/peakdet.tcl.
The input pair, the folding sinks, the PMOS mirror and the charger mirror
are each one diffusion, dummy-A-B-B-A-dummy, each letter two fingers
around its drain. The input pair's dummies have every terminal on tail,
because a vdd column would short the tail. XMc1 with XMc2 and XMcs with
XMnr share no terminal, so each is drawn as two mirrored units side by
side. XMm2's drains sit over XMqa, between XMc2 and XMcs, and XRl's head
is one track above, so na is a short metal2 track with three metal3 vias.
hold lies between two vss lanes on the quiet side of the rows, the
switching lanes are on the far side, and every track stack has a vss
track between hold or fb and its switching tracks. Port lanes end at
their last via. Kit antenna diodes sit beside XMsc, XMan and XMsn on
clear, arm and charge, and the schematic carries them. Magic's antenna
check, which make layout now runs, finds no violation on this drawing
and 21 on the earlier one. The hold capacitor is a 2 x 2 array of
22 µm units inside a 0.6 µm metal4 edge on vss.

The extracted wiring of the first redraw is given below.

=====================================  ==========
Capacitance (extracted)                fF
=====================================  ==========
na, total wiring                       8.4
hold to vss                            218.4
of it, metal4 over metal3 under MIM    156.9
hold to nw                             1.17
hold to chb, arm, clear, armb          0.18, 0.07, 0.07, 0.01
hold to charge, in                     below 0.01
fb to in                               1.05
fb to charge, chb, arm, armb, clear    below 0.01
=====================================  ==========

The metal4 over metal3 figure is the top plates' area over the bottom
plate, 1868 µm², at 84 aF/µm², which the top plate shields in silicon.
The drawn detector's stability deck repeats its sweep with it taken out.

2.16 Hold-edge step on the drawn detector
-----------------------------------------

The first redraw stepped the hold node 0.23 mV at tt and 0.29 mV at
ff_hot across the hold edge (peakdet_droop, extracted), against 0.04 to
0.07 mV on the schematic. Saved nets showed chb rising 1.98 V while every
other node near hold moved less than 0.2 V, so the rise of XMsw's gate
coupled about 0.6 fF into hold. A PMOS dummy XMsd with both diffusions
on hold and its gate on charge, which falls at the same edge, takes the
charge back. At 3 µm the ff_hot step was 0.16 mV, at 5 µm -0.16 mV at
full scale, and at 4 µm it is 0.06 mV or less at the four corners.

2.17 Droop read over a scaled part of HOLD
------------------------------------------

The droop row skipped the 200 ns after the hold edge and scaled the rest
to 2.5 µs, while the hold node settles exponentially after the edge. It
now reads the held output from 10 ns after the hold edge to the last
nanosecond of HOLD (2489 ns), unscaled, at 1 and 12.5 p.e., and the
drawn detector's droop bench does the same on the hold node from 30 ns
after the edge.

2.18 Buffer input pair in triode at the pedestal
------------------------------------------------

At fs, 70 °C and 1.62 V (crossing fs_70c_1v62) the buffer's input pair
was in triode at the bottom of the held range. With 0.21 V at the input,
the pedestal's 3σ low end, XMp1 had a Vsd of 0.151 V against a Vdsat of
0.200 V. The pair's threshold there is 0.364 V (0.613 V at tt), so its
sources sat at 0.74 V, while the 12/0.5 µm lvt mirror held the
first-stage nodes near 0.58 V. The outbuf_range bench (buffer alone,
schematic) gave a pair margin of −49.3 mV, an offset of 5.69 mV at
0.21 V and a gain error of 3.33 mV over 0.25 to 0.75 V, against the
buffer's 1 mV share of the INL budget. Where the pair was saturated the
loop gain was still only 55 to 58 dB, so the gain error was 1.03 mV at
ff_hot and 1.24 mV at ff_70c_1v62.

The mirror is now 64/0.6 µm and XMcs ten units of the same, so the
first-stage nodes sit lower and the second stage has more gain. The pair
is 24/0.6 µm. The longer pair adds gain, and the extra width lowers its
Vsg, so the tail keeps its headroom at 0.75 V and ss_cold (6.0 mV,
against 9.3 mV before). The pair's gate area is kept small on purpose.
Its sources follow vdd through the body effect, and its gate couples that
ripple into the hold node. At tt a 100 mVpp, 100 MHz supply ripple put
0.40 mVpp on the hold node with the 16/0.5 µm pair, 0.71 mVpp with
24/0.6 µm and 1.66 mVpp with 48/0.7 µm. The new sizes alone raised the
ripple at out from 1.91 to 2.18 mVpp at tt. Most of it comes from vbp,
which lagged vdd by 2.4 mVpp across the load's gate, and a 0.5 pF MIM
capacitor from vbp to vdd (XCbp) brings that to 0.9 mVpp. Cc, Rz, the
tail and the load are unchanged.

The table gives the pair margin, the offset at 0.21 V and the gain error
from the outbuf_range bench, schematic netlist, before and after the
change.

============  ===============  ===============  ===============
Corner        Pair margin      Offset, 0.21 V   Gain error
              (mV)             (mV)             (mV)
============  ===============  ===============  ===============
tt            210.3 to 315.2   0.71 to 0.42     0.67 to 0.52
ss_cold       285.1 to 380.4   0.39 to 0.25     0.46 to 0.39
ff_hot        110.2 to 228.8   1.53 to 0.75     1.03 to 0.62
sf_cold       442.3 to 537.1   0.26 to 0.16     0.54 to 0.46
ff_70c_1v62   63.9 to 180.4    1.90 to 0.79     1.24 to 0.65
ss_70c_1v98   239.9 to 352.8   0.65 to 0.37     0.65 to 0.50
sf_0c_1v98    442.3 to 537.1   0.26 to 0.16     0.54 to 0.46
sf_70c_1v62   299.1 to 407.0   0.50 to 0.28     0.57 to 0.45
fs_0c_1v98    89.6 to 195.8    1.35 to 0.65     0.94 to 0.57
fs_70c_1v62   −49.3 to 69.5    5.69 to 1.36     3.33 to 0.92
ss_fast_rc    190.8 to 301.7   0.68 to 0.37     0.64 to 0.48
ff_slow_rc    204.4 to 307.7   0.84 to 0.50     0.72 to 0.54
============  ===============  ===============  ===============

The buffer's phase margin in the stability bench (schematic) fell from
89.9 to 102.1° to 74.3 to 88.4° over the four corners and eight
crossings, least at ss_fast_rc, and 75.2° at sf_cold. Settling from
0.25 to 0.75 V to within 0.5 mV into 2 pF takes 25 to 39 ns, the supply
current is unchanged (0.247 mA at tt), and the ripple at out in
outbuf_range is 1.54 to 1.83 mVpp, against 1.77 to 1.98 mVpp before. In
the ripple bench the pedestal shift at sf_cold is 2.76 mV, against
3.11 mV before (earlier detector).

3. Bias, discriminator and sequencer
====================================

3.1 Bias reference in triode
----------------------------

A long pfet_01v8 mirror of 4/4 µm needed 1.57 V of source-gate voltage
at 10 µA, because the device's threshold is near 1.0 V. The reference
device went into triode and the ibias pin sat at 25 mV. The mirrors and
their cascodes are pfet_01v8_lvt.

3.2 Hysteresis lost at ff_hot
-----------------------------

With 2/1 µm and then 6/0.5 µm decision loads the discriminator's
hysteresis fell to 0 to 5 mV at ff_hot, against 14 mV at tt. The loads'
high gate-source voltage pushed the lvt pair toward triode, and the
output conductance of short loads ate the positive feedback. The loads
are wider and at least 0.7 µm long, and the pair is 20/1 µm.

3.3 Hysteresis steep in the load ratio
--------------------------------------

At ff_hot a cross-coupled to diode ratio of 1.12 gave 8 mV of hysteresis
and 1.2 gave 23 mV. The ratio was set to 1.14 (12 to 17.5 mV over the
corners). Mismatch moves the ratio, and note 3.7 records how that
design failed its mismatch run and was replaced.

3.4 Slow discriminator with long loads
--------------------------------------

With 1 µm long loads the delay at 10 mV overdrive was 22 ns, because the
off-side node fell to about 0.1 V and had to recharge a large gate
capacitance. Loads of 0.7 µm brought it to 13 ns.

3.5 Synthesis check on black-box cells
--------------------------------------

Yosys `check -assert` reported nets used but not driven, because the kit
cells were black boxes without pin directions. The Liberty file is now
read with `read_liberty -lib` before the design.

3.6 Isolation cells in the mapped netlist
-----------------------------------------

abc mapped some gates to lpflow isolation cells, which have extra supply
pins. Both dfflibmap and abc now exclude `sky130_fd_sc_hd__lpflow_*`.

3.7 Hysteresis lost to mismatch
-------------------------------

The hysteresis came from cross-coupled loads 1.14 times as wide as the
diodes. In 30 mismatch samples its sigma was 4.2 to 4.6 mV at every
corner, and one sample at ff_hot fell to 1.3 mV, because the ratio sat
only 14% above the point where the hysteresis vanishes. The hysteresis
now comes from a 2 µA sink that the output steers onto the load of the
losing side, so the input must pass the threshold by that current over
the pair's gm. The cross-coupled pair is kept at 0.6 of the diodes for
gain, below its latching point. Over 30 samples a corner the hysteresis
lies between 12.1 and 16.1 mV with a sigma of 0.55 mV. A wider pair
(40/1 µm) and longer loads (1.4 µm) brought the offset sigma from 4.5 to
2.8 mV, and the second-stage NMOS are 2 µm long, because a short mirror
put the trip point more than 30 mV above vth.

3.8 Trip points read from a ramp
--------------------------------

A slow ramp read too much hysteresis, because the decision slows near
the trip point: 11.7 mV at 4 µV/ns and 11.2 mV at 1 µV/ns against
10.9 mV from held steps, at ff_hot. The mismatch bench bisects each trip
point with held steps instead.

3.9 Trigger held by the SiPM decay after full scale
---------------------------------------------------

After a 12.5 p.e. pulse, trig stayed high for 886 ns at tt and 962 ns at
ss_cold, so a 1 p.e. pulse 900 ns later opened no window. The shaper
cancelled only the preamplifier's 500 ns RfCf, and the SiPM's 150 ns
decay left about 1.1% of full scale at 900 ns, above the release level.
Narrower hysteresis cannot help, because the exponential reaches a
release 10 mV higher only about 100 ns sooner. The shaper's feedback is
now a T (Ra, Rb with Ca, Cb across them and Csh from the middle to vss),
whose zero at (Ra ∥ Rb)(Ca + Cb + Csh) = 176 ns cancels the decay and
whose 110 ns poles shape the pulse. Ra + Rb equals the former feedback
resistor, so the gain and the baseline are unchanged. The release fell
to 720 to 795 ns over the corners, and the SNR rose at every corner. The
zero is set above 150 ns so that the residual tail is spread over the
±21% of the RC corners. Full cancellation into a 50 ns CR-RC was
rejected, because the zero also lifts the preamplifier's white noise: a
scratch bench of it gave an SNR of 12.3 at tt.

3.10 Trip offset over its limit after a netlist change
-------------------------------------------------------

After four devices were added to the bias block (section 4.12), every
mismatch sample of the discriminator drew new values, and its rising
trip point read 20.8 mV above vth at mean plus 3σ at ff_hot, over the
20 mV limit that it had met at 18.6 mV. The offset's σ was 3.3 mV around
a mean of 10.9 mV, so the margin had rested on the draw. The input pair
(now 56/1.4 µm), the diode and cross-coupled loads (26.6/2 and 16/2 µm)
and the second stage (8.5/2.8 and 5.7/1.4 µm) each got twice the area
at the same W/L, so their bias points stay where they were. With the
same 30 samples at ff_hot, σ fell to 2.3 mV and mean plus 3σ to
16.6 mV. Doubling the pair alone gave 18.8 mV, and the pair with the
loads 18.3 mV. The larger devices slow the decision: the delay at 10 mV
overdrive rose from 9.6 to 17.4 ns at tt (17.9 ns at ss_cold, model
bench), inside the 20 ns target, and trig's release after 12.5 p.e.
from 737 to 750 ns at tt.

3.11 Trigger turned back on a slow tail
---------------------------------------

With the redesigned detector the ripple bench at tt counted one false
trigger on the 12.5 p.e. tail in ARMED, as with the wider shaper loads
of note 6.8. Saved nets of the discriminator showed the cause. On the
tail's 0.13 mV/ns fall the second stage's output sec rose through the
first inverter's threshold at about 15 mV/ns, so n1 sat near mid-rail
for several nanoseconds. A rising supply edge tipped n2 over and trig
fell. As the hysteresis sink switched sides, outb fell 6 mV and sec
dipped 15 mV, n1 rose back over its threshold, trig rose 1.3 ns after
its fall, and fell again 0.9 ns later. The hysteresis is right in steady
state but acts too slowly to carry the output stage across. A 1 x 1 µm
MIM capacitor from n2 to sec, which switches in the same direction as
sec, now kicks sec across the threshold as the output switches. It draws
no current, so the trip points stay where they were. A 2 x 2 µm one did
the same but slowed the decision at 10 mV overdrive from 17.4 to 20.4 ns
at tt and 21.5 ns at ss_cold (model bench), over the 20 ns target. With
1 x 1 µm the ripple bench counted no false trigger at the four corners,
trig fell once on the tail at tt, the delay at ss_cold is 19.1 ns, and
trig's release after 12.5 p.e. at ss_cold is 774 ns (deadtime bench).

4. Channel
==========

4.1 First pulse inside the power-up RESET
-----------------------------------------

The first channel runs placed the pulse 70 ns after rst_n rose. The
sequencer stays in RESET for 16 cycles after rst_n, so the trigger was
ignored and the window opened late. The benches now release rst_n at
5 ns and place the first pulse at 220 ns, 50 ns after RESET ends.

4.2 False operating point with device bypass
--------------------------------------------

ngspice's device bypass cut a fifth of the run time, but with it the
operating point put the preamplifier output at 0.10 V and the shaper at
0.90 V, a state from which the channel never recovered. Bypass is not
used. A second stable state of the preamplifier at power-up was not ruled
out by this, so start-up is shown by the power-up bench (note 4.10).

4.3 Second event on the tail of the first
-----------------------------------------

Starting RESET early with a reset pulse puts the re-arm about 900 ns
after a 12.5 p.e. pulse, when the shaper is still 8 mV above its
baseline. The 1 p.e. that follows then reads 2.2 mV above a lone one
although the detector has recovered, because it rightly holds the peak
of the pulse on the tail. Second events are therefore judged by the gap
between the hold node and the shaper's own peak in the window, against
the same gap of a lone pulse.

4.4 Run time of the whole channel
---------------------------------

A 0.76 µs run of the channel took 130 s with the sequencer's gates and
5 s with the sequencer replaced by fixed sources. The sequencer's 1262
transistors switch at every clock edge and set the run time, so the
whole-channel decks are kept short: the first pulse at 220 ns, the hold
code at 30 (300 ns), and the reading taken just after valid.

4.5 Counter racing through on a slow clock edge
-----------------------------------------------

With the sequencer's gates driven straight from the 1 ns clock edge, the
hold edge came 60 ns late in one run and never in another, valid rose
160 ns after the hold edge instead of 200 ns, and the HOLD counter was
seen stepping from 7 to 10. The Icarus bench of the same netlist, which
has no edge rates, showed nothing. A race on the slow clock edge was
suspected, so synthesis now places a clkbuf_8 on clk (and on trig), as
the clock tree of the laid-out block will. This did not cure the fault
(notes 4.6 and 4.7).

4.6 One-hot state lost at ff_hot
--------------------------------

Yosys' FSM pass recoded the four states one-hot. In the transistor run
at ff_hot the RESET bit cleared on the edge that should have set the
ARMED bit, and no state bit was set again, so the sequencer stayed in a
code with no state, kept clear asserted and ignored every trigger. The
same netlist ran correctly at tt, and the fault was not traced to one
gate. Synthesis now keeps the RTL's binary state code (`synth -nofsm`),
with which the RESET to ARMED edge passed at ff_hot in a run of the
sequencer alone. Inside the channel the counters still go wrong (note
4.7), so this change did not remove the cause.

4.7 Sequencer counts wrongly inside the channel
-----------------------------------------------

With the binary state code, the sequencer alone counted correctly at
ff_hot, but inside the whole channel the counters went wrong in some
runs: RESET timed at 100 ns instead of 160 ns, a 2 µs window closed
after 595 ns, and valid came 180 ns after the hold edge. The state and
counter nets of a pile-up run at tt were saved around the failing edges.
ngspice's step grew to 0.4 ns across a clock edge, so the flip-flops
switched inside one step and their outputs rang by 70 to 80 mV after
each edge. The default chgtol of 1e-14 C is larger than the charge on a
cell's femtofarad nodes, so the truncation-error check never limited the
step there. The logic was never at fault, and notes 4.5 and 4.6 treated
symptoms of the same cause. Runs that simulate the cells as transistors
now set step control fit for such nodes (section 5), and every other
whole-channel run co-simulates the gate netlist in Icarus (note 4.8).
Each whole-channel bench prints the hold-edge and valid delays of every
event it ran, and the channel bench times HOLD and RESET at every corner.

4.8 Co-simulated logic loads once a process
-------------------------------------------

The first co-simulated channel deck ran an operating point and then a
transient, and the transient reported "mismatched XSPICE/co-simulator
input counts: 11/0" with every sequencer output low. Icarus' VVP engine
inside d_cosim runs once a process and cannot be reloaded by a second
analysis or by reset. Each whole-channel deck is therefore a single
transient holding a train of events. A 20 ns reset pulse ends an event
once its held value is read, the hold code can change between events,
and the discriminator threshold is sampled from the shaper baseline by a
bench switch that opens at 50 ns, in place of the operating point that
set it before. The power-up bench, which needs the operating point, is a
command bench that runs it in a process of its own.

4.9 Ignored pulses that were not ignored
----------------------------------------

In the first event train of the re-arm bench, the two 12.5 p.e. pulses
meant to rise inside RESET were placed 40 ns before RESET ended. The
trigger follows a 12.5 p.e. pulse by 44 ns at tt, and RESET ends 194 ns
after a reset pulse, so both triggers rose just after RESET and opened
windows. The pulses now come 80 ns after the reset pulse, about 70 ns
before RESET ends, and the ignored_in_reset row checks both.

4.10 Start-up took tens of microseconds
---------------------------------------

The first power-up run ramped the supply in 1 µs and held rst_n low for
6 µs more. When rst_n rose, the preamplifier output sat at the rail
(1.79 V) and the shaper at 17 mV, against 0.70 V and 0.26 V at the
operating point. It was no second stable state but two slow paths: the
vcm filter, 80 µs with the preamplifier's decoupling, and the detector's
320 pF, which the preamplifier charges only through its 124 kΩ feedback
resistor, about 25 µs with its output at the rail. While rst_n is low,
the bias block now bypasses both filter resistors, and the preamplifier
shorts its output to its input, so it charges the detector itself.

At ss_cold the same run still failed. The nets of the bias block,
preamplifier and shaper were saved over the ramp: the preamplifier's ib
node carries the 120 pF of its folding sinks' gates, which its 20 µA
charges in 4.5 µs, and only then did the amplifier drive its output, to
the rail. The NMOS reset switch then conducted too little at 0.7 V from
a 1.62 V gate to pull it back. The reset switch is now a transmission
gate, and rst_n must stay low for 10 µs after the supply is up. A boost
of the ib current while rst_n is low was tried and dropped, because it
unbalanced the amplifier and the release kicked its output to the rail.

4.11 Reset pulses that disturbed the front end
----------------------------------------------

With the start-up path of note 4.10 driven straight from rst_n, the
20 ns reset pulses that end an event in the whole-channel benches closed
the preamplifier's reset gate while the preamplifier was still 0.8 µs
into its 500 ns tail, and dumped Cf's charge into the shaper. The shaper
baseline fell from 0.263 to 0.229 V and was still 10 mV low 260 ns
later. Both blocks now take rst_n through 50 kΩ and 2 pF (0.1 µs), so a
pulse shorter than about 60 ns leaves the start-up path open. A first
choice of 0.5 µs kept the path closed until 350 ns after rst_n rose, past
the first pulse of every bench at 220 ns, which then read 4 mV low and
spoiled every figure that used it as a reference. 0.1 µs releases the
path 70 ns after rst_n rises.

4.12 First event on the start-up path's release
-----------------------------------------------

The datasheet plot of the final channel run showed the shaper 10 mV
above its baseline when the first pulse arrived at 220 ns. The bias
block, preamplifier and shaper were run alone with rst_n released and
their nets saved: when the start-up path opens, 75 ns after rst_n rises,
the preamplifier output steps 6 mV down and recovers with its 500 ns
feedback constant, and the shaper turns the step into a bump of 11 mV at
tt, 5.5 mV at ss_cold and 18 mV at ff_hot that lasts about a
microsecond. The preamplifier's reset gate was first blamed, but with
the bias block's bypass held closed the gate alone gave 0.2 to 0.5 mV.
The cause is the bypass switch of the vcm filter, which leaves about
100 µV on vcm as it opens, and vcm reaches the preamplifier output with
its noise gain of about 80. The vsh switch adds 1 to 2.5 mV through the
shaper. Releasing the preamplifier 1.5 µs after the bypass still left 2
to 3 mV from vsh. The bypass switches are now 1 µm wide instead of 4 µm,
each with a 0.6 µm dummy on the filter side driven by the opposite
phase, and the preamplifier's gate has half-size dummies on its input.
The bump is now 0.20 mV at tt, 0.32 mV at ss_cold and 0.42 mV at
ff_hot. The narrower switches slow the start-up, so the baseline now
stays within 5 mV from 8.0 µs after the supply ramp starts at ss_cold
(7.0 µs before), still inside the 11 µs for which the powerup bench
holds rst_n low.

4.13 Channel blind after an overload
------------------------------------

In the first run of the overload bench at tt, a 125 p.e. pulse (10
times the high range's full scale) held the preamplifier output at
0.07 V and trig high for 4.5 µs, so the 1 p.e. pulse 2 µs later opened
no window. After 1250 p.e. the input rose from 0.70 to 1.28 V and trig
stayed high to the end of the run, 25 µs later (30 µs in a run of the
front end alone). The saved nets showed the cause: past full scale
the amplifier's output reaches its floor, the charge that Cf cannot take
stays on the detector's 320 pF, and only Rf drains it, at 5 to 10 µA.
The shaper follows the output's DC level with its gain of 0.64 and sits
at 0.65 V the whole time.

The preamplifier now has an overload recovery section. A latch sensing
in − fb closes at 0.50 to 0.55 V, past the 0.28 to 0.31 V of full
scale, and switches the gate of a 40 µm clamp transistor to in, which
makes it a diode from in to fb. The amplifier's output sinks the
detector's current through it while the pulse lasts, and the latch opens
at 0.39 to 0.45 V, once that current has decayed. Cf keeps its charge,
so the output then returns with the feedback constant, which the
shaper's pole-zero network cancels. These runs were made on the earlier
front end (vcm 0.70 V). On the final one, with the clamp at 10 µm (note
6.7), trig falls 1.20 to 1.56 µs after 10 times full scale and 1.71 to
2.02 µs after 100 times (ff_hot to ss_cold, overload bench), and every
1 p.e. pulse is held within 0.3 mV of a lone one.

On the earlier front end, two microseconds after 10 times full scale
the 1 p.e. pulse was held 1.9 to 4.3 mV above a lone one, because the
shaper was still on the overload's tail while the preamplifier returned
(3.0 to 4.2 µs to within 5 mV of rest). That pulse is therefore judged by the gap between the
hold node and the shaper's own peak, as second events are (note 4.3).
Five microseconds after 100 times full scale the tail is gone and the
held value itself is compared.

4.14 Overload clamp that oscillated
-----------------------------------

The first recovery path sank the input's excess charge to vss through an
NMOS mirror driven by a comparator on in − fb. In a run of the front end
at tt it oscillated through the overload, and the preamplifier output
swung between 0.1 and 1.65 V. Cf turns the sink's current into output
voltage at 250 mV/ns per mA, so in the few nanoseconds that the
comparator needs to release, the sink drains volts' worth of charge. A
clamp between in and fb is a feedback element instead, whose current
follows in − fb without delay, so nothing has to act within
nanoseconds. With the clamp switched to a diode by the latch, the same
run recovered without ringing.

4.15 Hold detector's channel across Cf
--------------------------------------

The latch's hold detector (XMoff, 40/0.5 µm) first had its source on fb
and its drain switched. An AC run of the recovery section alone showed
the capacitance from in to fb rising from 12 fF at rest to 71 fF at
full scale (in − fb of 0.35 V) at tt, and from 17 to 88 fF at ff_hot,
because the channel forms under the gate as in − fb nears its
threshold. Across Cf's 4 pF that is a gain change of up to 1.8% at full
scale. Its source is now switched instead, so that with the latch open
the channel has nothing to connect to, and the capacitance from in to fb
rises only from 1.1 to 2.9 fF at tt and from 1.3 to 3.7 fF at ff_hot,
0.06% of Cf. The 70 fF that the section adds from in to vss does not
enter the gain.
4.16 Trigger moved by a cheaper step control
--------------------------------------------

The runs with the sequencer's gates as transistors used chgtol=1e-16
(note 4.7), at 6.3 to 6.6 CPU-minutes a microsecond of channel at tt. A
first probe of a cheaper step control moved the 1 p.e. trigger by 6.5 ns.
Its settings were not kept, and the 6.5 ns was not repeated. The trigger
is a sensitive reading, because the 1 p.e. pulse passes vth at 0.33 mV/ns
and trig rises 42 ns later, so 0.1 ns is about 30 µV at the shaper.

The channel_gates deck was run to 400 ns with trig, the shaper and
preamplifier outputs, vth, the discriminator's internal nodes and the
sequencer's state nets saved, under several step controls, and compared
with the chgtol=1e-16 run. vth agreed to 1 µV in every run, and the
discriminator's first stage followed the shaper to about 10 µV, so
neither the threshold nor the discriminator's high-impedance nodes moved
the trigger. Two numerical effects did.

ngspice's EXP source sets no breakpoint, so the 0.14 ns rise of the SiPM
pulse can fall inside one step, and the trapezoidal rule then delivers the
wrong charge. With a 5 ns maximum step and the ripple sources parked, one
step ran from 219.74 to 221.36 ns, the 1 p.e. pulse came out 0.2 mV low at
the shaper and trig rose 0.83 ns late. A breakpoint at the pulse start
brought the shaper back to within 0.02 mV and trig to within 0.05 ns. The
chgtol=1e-16 run resolved the rise only because the fixture's idle ripple
sources have corners every 0.5 to 1 ns of each clock period, one of them
at 220 ns.

trig rises in 0.4 ns, and its time is interpolated between time points.
chgtol does not shorten the step there, because trig's 90 fF carries far
more than a femtocoulomb. With a 1 ns maximum step two steps spanned the
edge and the reading moved by 0.31 ns, while the shaper and the
discriminator's first stage agreed to 10 µV. trtol=1 brought the steps
across the edge to 30 to 90 ps and the reading back to within 0.02 ns.
Both effects grow with the step across the event.

Both benches now run trtol=2 with the default chgtol, a breakpoint source
with corners at 2.5, 2.7, 7.5 and 7.7 ns of every clock period (the middle
of each clock edge), one at the pulse start, and the ripple sources parked
past the run (now by the fixture itself, which starts each phase with
its gate). Most steps at the edges are 20 to 70 ps. In
920 ns runs with the state nets saved, every state and counter bit matched
the chgtol=1e-16 run in all 92 cycles and every edge came within 36 ps.
trtol=1 kept every edge within 12 ps but took 64% of the iterations of
chgtol=1e-16, against 56% for trtol=2. The table compares the two settings
at tt.

=========================  ===============  ===============
Figure                     chgtol=1e-16     trtol=2
=========================  ===============  ===============
1 p.e. hold delay          307.401 ns       307.403 ns
3 p.e. hold delay          309.108 ns       309.117 ns
Valid delay                200.214 ns       200.211 ns
Gain                       40.418 mV/p.e.   40.418 mV/p.e.
Pedestal                   250.353 mV       250.353 mV
1 p.e. peak error          0.9687 mV        0.9687 mV
HOLD (power)               2500.24 ns       2500.23 ns
RESET (power)              159.758 ns       159.764 ns
Channel power              5.4132 mW        5.4144 mW
Sequencer power (power)    0.0636 mW        0.0648 mW
channel_gates CPU time     699 s            378 s
power CPU time             1308 s           761 s
=========================  ===============  ===============

The held 1 and 3 p.e. values agree to 1 µV, and the edges of trig,
charge, clear and valid to 12 ps. The sequencer's own power, which no row
judges, came out 2% higher.

5. Model and logic benches
==========================

5.1 Model set-up taking 22 s
----------------------------

The first model searched its shaping time by bisection over a peak time
found on a 0.05 ns grid, 3.2 million evaluations of the pulse in Icarus,
which took 22 s before the first step. The peak time is now bisected on
the sign of the pulse's analytic slope, and the set-up takes
milliseconds.

5.2 Trigger at time zero
------------------------

The model's testbench left vth at 0 V until the threshold was sampled at
50 ns, so the discriminator fired at 8 ns and opened a window before the
first pulse. The threshold now follows the shaper 20 mV above it until
the sample is taken, as the fixture's sampling switch does.

5.3 Dark-count spectrum of single photo-electrons only
------------------------------------------------------

The first Verilator build of the dark-count run gave 3000 events, all
within 8 mV of the 1 p.e. peak, while Icarus gave cross-talk events at
2 and 3 p.e. Verilator takes the seed argument of $urandom as a new seed
at every call, so the arrival times and the cross-talk draws repeated
themselves. The model and the dark-count testbench now draw from their
own 64-bit xorshift generators, which give the same numbers in both
simulators.

5.4 Verilator build of 22 MB
----------------------------

Verilator unrolled the model's nested set-up bisections into 22 MB of
C++, which took 87 s to compile. The build now limits loop unrolling to
one pass (--unroll-count 1), which leaves 0.2 MB and 21 s of compile.

5.5 Step size of the co-simulated benches
-----------------------------------------

make test overran its CPU budget, and the co-simulated benches, which
take most of it, run with a 0.5 ns maximum step. The channel bench was
run at tt with 1 ns and 2 ns instead. Every figure came out the same to
five digits and the run took 2% less CPU, because the step is set by
the clock edges, not by the limit: the run kept 25,724 time points in
4.1 µs, 0.16 ns on average, nearly all at the kit cells on the logic's
ports as they switch. The limit stays at 0.5 ns.

5.6 Droop read from the detector's settling
-------------------------------------------

The model's first detector run drove the peak detector alone with a
one-pole CR-RC pulse peaking at the measured 216 ns, and gave a droop of
121 µV/µs at tt, against 0.06 to 0.09 mV over 2.5 µs in the droop row.
The hold node was saved through HOLD: it settled 0.18 mV in the first
microsecond after the valid time and then stayed within 5 µV, because
the slow pulse was still falling through HOLD and pulled the hold node
through the open window switch. The detector run now takes the shaper's
own pulses from the bias block, preamplifier and shaper, and gives 14 to
37 µV/µs at tt, in line with the droop row.

5.7 Dark-count testbench refused by Icarus
------------------------------------------

The dark-count testbench seeded its generator in the set-up block above
the generator's declaration. Verilator, which runs the record, accepted
that, but Icarus stopped with a declaration after use. The generator now
comes first. A 200-event run gave the same held values from the
Verilator builds before and after the move and from Icarus.

5.8 Kit clock buffer in every co-simulated record
-------------------------------------------------

make test took 148 to 150 CPU-minutes against its budget of 120, and the
co-simulated whole-channel benches take most of it. In these benches the
sequencer's gates run in Icarus, and kit cells at transistor level
receive clk and trig and drive charge, arm, clear and valid. The clock
receiver, a clkbuf_2 switching every 5 ns, kept the steps short at every
clock edge of the whole record, while the other cells switch only at an
event. With a wire in its place the overload record took less than half
the CPU time with the same error figures.

The logic view is now split into three files. bench/sequencer_logic.spice
holds the trigger receiver, the bridges, the gates and the output
drivers. bench/sequencer_cosim.spice puts the kit clock buffer in front
of them, and bench/sequencer_cosim_direct.spice lets the bridge read clk
with its single threshold at vdd/2. The channel bench, whose rows time
the sequence, and the ripple bench, whose ripple moves the clock edges
through the cells, keep the buffer, as do the power-up and model
benches. The rearm, overload, pileup, droop, inl_high and inl_low benches
read clk directly. The trigger receiver and the output drivers stay
transistors in every view, because the detector's switches must see real
edges and drive. A `.if` on a deck parameter was tried first, but with a
`.if` anywhere in the deck ngspice evaluates `.param` lines in file
order, and the corner header that signoff writes defines the kit's
resistor and capacitor parameters after the model files that use them,
so the deck did not load.

The channel and ripple benches at tt printed every figure unchanged
through the split view with the buffer. Without the buffer the bridge
takes each clock edge at the first time point past vdd/2, and most hold
edges come 0.18 to 0.23 ns later at tt and up to 0.1 ns later at
ff_hot. Gains moved by 0.05%, from another cause. The SiPM pulse's
0.14 ns rise falls inside one step in both views, at a different place
on the time grid, so each pulse delivers a slightly different charge:
the 3 p.e. shaper peak of the pileup bench came out 0.054 mV higher.
Every row's figure is a difference from a lone pulse or a residual from
a fit, in which this cancels. The table compares the runs before and after the
change, with the peak detector as the extraction of its drawn layout and
every other block as its schematic netlist. CPU time is the user and
system time of `signoff sim` for the one bench, with the two runs of a
bench made side by side on a shared machine, so the seconds are higher
than in a CI run.

=====================  ========  ==========================  ==============  ==============
Bench                  Corner    Row                         Kit buffer      Direct
=====================  ========  ==========================  ==============  ==============
rearm                  tt        rearm_error                 0.00008 mV      0.00001 mV
rearm                  tt        ignored_error               0.0314 mV       0.0316 mV
rearm                  tt        release_error               0.0659 mV       0.0658 mV
rearm                  tt        CPU time                    302 s           149 s
overload               tt        overload_10x                0.0008 mV       0.0010 mV
overload               tt        overload_100x               0.1962 mV       0.1993 mV
overload               tt        overload_release            0.0527 mV       0.0525 mV
overload               tt        CPU time                    714 s           304 s
overload               ff_hot    overload_10x                0.0184 mV       0.0182 mV
overload               ff_hot    overload_100x               0.2365 mV       0.2378 mV
overload               ff_hot    overload_release            0.1163 mV       0.1174 mV
overload               ff_hot    CPU time                    955 s           354 s
pileup                 tt        pileup                      0.02386 p.e.    0.02386 p.e.
pileup                 tt        gain, no row                39.837 mV/p.e.  39.855 mV/p.e.
pileup                 tt        CPU time                    186 s           93 s
droop                  tt        droop                       0.0337 mV       0.0336 mV
droop                  tt        CPU time                    73 s            36 s
inl_high               tt        inl_high                    0.0725 %FS      0.0726 %FS
inl_high               tt        gain, no row                39.728 mV/p.e.  39.746 mV/p.e.
inl_high               tt        CPU time                    299 s           137 s
inl_low                tt        inl_low                     0.0177 %FS      0.0178 %FS
inl_low                tt        gain, no row                5.1365 mV/p.e.  5.1388 mV/p.e.
inl_low                tt        CPU time                    264 s           130 s
=====================  ========  ==========================  ==============  ==============

The six benches took 1837 CPU-seconds at tt with the buffer and 848
without it. A largest step of 2 ns in the overload record without the
buffer cut its time points from 102,583 to 65,218 but not its CPU time
(318 s against 304 s), and moved one hold edge by a clock period, so the
step stays at 0.5 ns. About a third of the remaining time points sit
just after the corners of the fixture's clock source, where ngspice
restarts with a short step, although only the bridge reads that source
in these benches.

6. Front end at 50 ns shaping
=============================

6.1 Shaping four times slower than specified
--------------------------------------------

The shaper peaked 116 ns after a charge impulse at tt. Its feedback T
had been set long to cancel the SiPM decay, but a first network of two
25 ns poles on the same amplifiers still peaked 76 ns after the impulse.
The preamplifier's output took 43 ns from 10 to 90%, because the pair's
1 mA a side gave 16 mS against 340 pF at the input, and the shaper
amplifier added about 20 ns, because its 40 µA first stage gave a
gain-bandwidth near 150 MHz behind a noise gain of about 12 (Cd over
Cf2). The preamplifier now runs its pair at 1.43 mA a side (25 mS, a
31 ns rise), the shaper's first stage at 57 µA a side with a 0.25 pF
Miller capacitor, and the network is a plain CR-RC of 24 ns a pole
(Rs 31.5 kΩ, Cd 0.8 pF, Rpz 625 kΩ, Rf2 328 kΩ, Cf2 73 fF). The peaking
time is 51.2 ns at tt and 40.8 to 57.9 ns over the corners (noise bench,
schematic front end with the extracted detector).

6.2 Output noise from the sinks and the tail's bias
---------------------------------------------------

The per-device noise summary at tt gave 41% of the output noise power
to the folding sinks, 27% to the tail's bias mirror and 9% to the input
pair. The sinks ran at 13 gm/Id with 14 mS each, almost the pair's own
gm, and the 20 µA diode that sets the tail was mirrored 100 times, so
its noise reached the pair through the unequal loads of its two gates
(the detector's 320 pF and the vcm decoupling). Each sink now sits on
about 107 Ω of res_high_po (0.18 V), whose noise current is below the device's,
and the tail's gate is filtered by 1 MΩ and 5 pF to vdd, bypassed while
rst_n is low. The pair now carries 34% and the sinks with their
resistors 25% of the noise power at tt.

6.3 SNR short of its aim at ff_hot
---------------------------------

With the 24 ns network on 0.4 pF the SNR was 22.1 at tt and 16.2 at
ff_hot. Several changes were run against it at tt and ff_hot. A slower
shaper amplifier (30 µA a side) with shorter network poles for the same
peaking time gave 15.3 at ff_hot, because the amplifier's own bandwidth
had been a cheaper filter pole than the network's. 0.4 mA more in the
preamplifier gave the same SNR with a shorter peaking time. Raising Cd
to 0.8 pF lowered Rs, whose noise current falls against the signal's
as Rs falls, and gave 17.6 at ff_hot, at a cost of about 1% of range
ratio through the preamplifier's output resistance (7.69 at ff_hot,
nominal). 1.0 pF gave 17.9 and a ratio of 7.71 at tt, and was not taken.
The SNR is now 23.8 at tt, 30.8 at ss_cold, 17.6 at ff_hot and 19.8 at
sf_cold, inside the row and short of the 20 aimed at for ff_hot and
sf_cold.

6.4 Cascode and shaper pair out of saturation at full scale
-----------------------------------------------------------

At 12.5 p.e. the preamplifier output fell to 0.405 V, where its NMOS
cascode left saturation, and at ff_hot the shaper's pair was in triode
with its drains on the NMOS load diodes. vcm is now 0.85 V and vsh
0.45 V (the baseline stays at vsh(1 + k) − k·vcm with k = 0.5), and the
shaper's loads are lvt devices at 15/0.5 µm with the output device
scaled to them. The headroom bench gives a least Vds − Vdsat over the
preamplifier's and shaper's signal path at full scale in both ranges of
24 mV (ss_cold, the mirror-side cascode) and at least 67 mV elsewhere
at tt.

6.5 Folding current lost to unequal degeneration
------------------------------------------------

With the sinks first degenerated, the operating point put the folding
nodes at 1.39 V with no current in the cascode branches. The sink
reference's degeneration was 4.4 kΩ against the sinks' 129 Ω including
the resistor heads, so the sinks carried 1.40 mA against the pair's
1.40 mA a side, and the 0.25 mA of the branches, a small difference of
two large currents, was gone. The reference resistor is now sized from
the sinks' measured resistance times the width ratio, which gives
1.64 mA a sink and 0.21 mA a branch at tt.

6.6 Start-up too slow at ss_cold with vcm raised
------------------------------------------------

With vcm at 0.85 V the powerup bench failed at ss_cold: 10 µs after the
supply ramp the preamplifier output was 27 mV from its operating point,
the threshold was sampled on a moving baseline, and the first 1 p.e.
pulse fired no trigger. The saved nets showed vcm still 38 mV low when
rst_n rose, and the output 0.18 V above the input while rst_n was low.
Both switches that act while rst_n is low had lost their drive: the
NMOS bypass of the vcm filter sees only 0.77 V of gate drive at 1.62 V,
and the preamplifier's reset gate passed the 6.7 µA that charges its
370 pF input behind vcm through about 50 kΩ. The vcm bypass is now a
transmission gate with an lvt PMOS half and its own dummy, and the
reset gate's PMOS is an lvt device. At ss_cold the three nodes now settle
within 0.62 mV, 7.1 µs after the ramp starts, and the first event is
held within 0.076 mV of a later one.

6.7 Overload clamp that released too early
------------------------------------------

With the overload section moved into the new preamplifier, the 1 p.e.
pulse 5 µs after 100 times full scale opened no window at ss_cold. trig
fell 0.67 µs after the overload and rose again 0.12 µs later. The saved
nets showed the latch opening while the SiPM still delivered about
9 µA, so the rest of the pulse, about 8 p.e., reached the shaper as a
second pulse, whose trigger opened a 2550 ns window that was still in
HOLD when the 1 p.e. pulse came. The clamp is now 10 µm wide instead of
40 µm, so that in − fb falls to the latch's opening level only once the
detector's current has nearly gone. The overload rows are met at tt,
ss_cold and ff_hot.

6.8 Shaper pair in triode at a crossing
---------------------------------------

make crossings gave a least Vds − Vdsat of −34 mV at fs, 70 °C and
1.62 V, in the shaper's input pair. With slow PMOS and fast NMOS the
lvt pair's Vsg fell to 0.34 V while its NMOS load diodes stayed at
0.63 V, so the pair's drains sat above its sources less its Vdsat. Two
fixes were tried and dropped. Tying the pair's bodies to vdd raised the
sources by about 0.1 V, but the ripple bench then gave a pedestal shift
of 10.4 mV at tt, against 2.4 mV, because the pair's bulks carried the
supply ripple. Loads two and three times as wide, with the output device
scaled with them, gave the crossing 11 and 21 mV of margin, but in the
final run the ripple bench counted one false trigger at tt: trig fell on
the 12.5 p.e. tail in ARMED, rose again 1.2 ns later and fell 0.8 ns
after that, with the shaper output 7 mV under vth. The loads stay at
15/0.5 µm, and the crossing stands open in signoff/pending. The same
glitch came back with the redesigned detector and was traced to the
discriminator's output stage (note 3.11).
