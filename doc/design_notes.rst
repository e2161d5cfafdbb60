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
