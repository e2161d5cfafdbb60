* shipeak channel bench with the sequencer as transistors, lone pulses
* ------------------------------------------------------------------------
* channel_gates.spice   lone pulses through the sequencer's kit gates
* ------------------------------------------------------------------------

.include bench/fixture.spice
.include build/sequencer.spice
.save v(vdd_dc) v(trig) v(xdut.charge) v(xdut.clear) v(valid) v(xdut.sh) v(xdut.hold) v(out)
+     i(vsupply) i(v.xdut.xseq.vgates)

* ---------------------------------------------------------------- step control
* The default truncation check lets a flip-flop switch inside one step at
* a clock edge. trtol=2 and a breakpoint in the middle of every clock edge
* keep most steps there at 20 to 70 ps, for a little over half the CPU
* time of chgtol=1e-16, and KLU solves the larger matrix faster.
.option trtol=2 klu
Vedge    edge    0       PULSE(0 1 2.5n 0.2n 0.2n 4.8n 10n)

* An EXP source sets no breakpoint, and a step across the pulse's 0.14 ns
* rise delivers the wrong charge and moves the trigger.
Vonset   onset   0       PWL(0 0 {t1} 0 {t1+1n} 1)

.control
set wr_singlescale
set wr_vecnames

* 1 p.e. and 3 p.e., each a lone event from power-up in a run of its own,
* both at code 30 and read 5 ns after valid
alterparam code = 30
alterparam t1 = 220n
echo "pulse_1pe 220e-9" > settings.txt
echo "pulse_3pe 220e-9" >> settings.txt

alterparam npe1 = 1
reset
tran 0.5n 920n 0 0.5n
rusage time
wrdata cg_1pe.dat v(vdd_dc) v(trig) v(xdut.charge) v(xdut.clear) v(valid) v(xdut.sh) v(xdut.hold) v(out) i(vsupply) i(v.xdut.xseq.vgates)

alterparam npe1 = 3
reset
tran 0.5n 920n 0 0.5n
rusage time
wrdata cg_3pe.dat v(vdd_dc) v(trig) v(xdut.charge) v(xdut.clear) v(valid) v(xdut.sh) v(xdut.hold) v(out) i(vsupply) i(v.xdut.xseq.vgates)
.endc
.end
