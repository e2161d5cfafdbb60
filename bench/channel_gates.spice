* shipeak channel bench with the sequencer as transistors, lone pulses
* ------------------------------------------------------------------------
* channel_gates.spice   lone pulses through the sequencer's kit gates
* ------------------------------------------------------------------------

.include bench/fixture.spice
.include build/sequencer.spice
.save v(vdd_dc) v(trig) v(xdut.charge) v(xdut.clear) v(valid) v(xdut.sh) v(xdut.hold) v(out)
+     i(vsupply) i(v.xdut.xseq.vgates)

* ---------------------------------------------------------------- step control
* The gates' nodes hold a few fC, below the default chgtol, so the
* truncation error never shortens a step there and a flip-flop can switch
* inside one step across a clock edge. chgtol=1e-16 keeps the steps at
* the edges near 0.1 ns, and KLU solves the larger matrix faster.
.option chgtol=1e-16 klu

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
