* shipeak supply-ripple bench, 1 p.e. with 100 mVpp, 100 MHz on vdd
* ------------------------------------------------------------------------
* ripple.spice   pedestal shift and false triggers under ripple
* ------------------------------------------------------------------------

.include bench/fixture.spice

* The kit clock buffer stays on clk, so that the supply ripple moves the
* clock edges through the cells.
.include bench/sequencer_cosim.spice
.save v(vdd_dc) v(trig) v(xdut.charge) v(xdut.clear) v(valid) v(xdut.sh) v(xdut.hold) v(out)
+     v(xdut.xseq.unknown)

.control
set wr_singlescale
set wr_vecnames

* ripple-free reference, then the ripple at four phases against the
* clock, one 1 p.e. event at each
alterparam code = 30
alterparam ripple = 0.1
alterparam ripple1 = 1.3u
alterparam ripple2 = 2.8u
alterparam ripple3 = 4.3u
alterparam ripple4 = 5.8u
alterparam npe1 = 1
alterparam t1 = 0.22u
alterparam reset1 = 1.02u
alterparam npe2 = 1
alterparam t2 = 1.72u
alterparam reset2 = 2.52u
alterparam npe3 = 1
alterparam t3 = 3.22u
alterparam reset3 = 4.02u
alterparam npe4 = 1
alterparam t4 = 4.72u
alterparam reset4 = 5.52u
alterparam npe5 = 1
alterparam t5 = 6.22u
alterparam reset5 = 7.02u

* A 12.5 p.e. pulse rises inside the RESET that reset5 starts, so its
* tail falls through the threshold while the channel is armed.
alterparam npe6 = 12.5
alterparam t6 = 7.05u
echo "pulse_reference 0.22e-6" > settings.txt
echo "pulse_phase0 1.72e-6" >> settings.txt
echo "pulse_phase1 3.22e-6" >> settings.txt
echo "pulse_phase2 4.72e-6" >> settings.txt
echo "pulse_phase3 6.22e-6" >> settings.txt
echo "tail_pulse 7.05e-6" >> settings.txt
reset
tran 0.5n 8.6u 0 0.5n
wrdata rp_events.dat v(vdd_dc) v(trig) v(xdut.charge) v(xdut.clear) v(valid) v(xdut.sh) v(xdut.hold) v(out) v(xdut.xseq.unknown)
.endc
.end
