* shipeak droop bench, 1 and 12.5 p.e. held through HOLD
* ------------------------------------------------------------------------
* droop.spice   held-output droop over HOLD
* ------------------------------------------------------------------------

.include bench/fixture.spice
.include bench/sequencer_cosim_direct.spice
.save v(vdd_dc) v(trig) v(xdut.charge) v(xdut.clear) v(valid) v(xdut.sh) v(xdut.hold) v(out)
+     v(xdut.xseq.unknown)

.control
set wr_singlescale
set wr_vecnames

* 1 p.e. through its whole HOLD and RESET, then full scale 200 ns after
* the re-arm
alterparam code = 30
alterparam npe1 = 1
alterparam t1 = 220n
alterparam npe2 = 12.5
alterparam t2 = 3.4u
echo "pulse_1pe 220e-9" > settings.txt
echo "pulse_full 3.4e-6" >> settings.txt
reset
tran 0.5n 6.45u 0 0.5n
wrdata dr_events.dat v(vdd_dc) v(trig) v(xdut.charge) v(xdut.clear) v(valid) v(xdut.sh) v(xdut.hold) v(out) v(xdut.xseq.unknown)
.endc
.end
