* shipeak channel bench, lone 1 and 3 p.e. pulses, high range
* ------------------------------------------------------------------------
* channel.spice   gain, pedestal and sequence timing from lone pulses
* ------------------------------------------------------------------------

.include bench/fixture.spice

* The kit clock buffer stays on clk, because the timing rows read the
* sequence through it.
.include bench/sequencer_cosim.spice
.save v(vdd_dc) v(trig) v(xdut.charge) v(xdut.clear) v(valid) v(xdut.sh) v(xdut.hold) v(out)
+     v(xdut.xseq.unknown)

.control
set wr_singlescale
set wr_vecnames

* 1 p.e. through its whole HOLD and RESET, then 3 p.e. 200 ns after the
* re-arm, both with the window closed 300 ns after the trigger
alterparam code = 30
alterparam npe1 = 1
alterparam t1 = 220n
alterparam npe2 = 3
alterparam t2 = 3.4u
echo "pulse_1pe 220e-9" > settings.txt
echo "pulse_3pe 3.4e-6" >> settings.txt
reset
tran 0.5n 4.1u 0 0.5n
wrdata ch_events.dat v(vdd_dc) v(trig) v(xdut.charge) v(xdut.clear) v(valid) v(xdut.sh) v(xdut.hold) v(out) v(xdut.xseq.unknown)
.endc
.end
