* shipeak droop bench, 6 p.e. held through HOLD
* ------------------------------------------------------------------------
* droop.spice   held-output droop over 2.5 us
* ------------------------------------------------------------------------

.include bench/fixture.spice
.include bench/sequencer_cosim_direct.spice
.save v(vdd_dc) v(trig) v(xdut.charge) v(xdut.clear) v(valid) v(xdut.sh) v(xdut.hold) v(out)
+     v(xdut.xseq.unknown)

.control
set wr_singlescale
set wr_vecnames

alterparam code = 30
alterparam npe1 = 6
alterparam t1 = 220n
echo "pulse_6pe 220e-9" > settings.txt
reset
tran 0.5n 3.1u 0 0.5n
wrdata dr_6pe.dat v(vdd_dc) v(trig) v(xdut.charge) v(xdut.clear) v(valid) v(xdut.sh) v(xdut.hold) v(out) v(xdut.xseq.unknown)
.endc
.end
