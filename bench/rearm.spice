* shipeak re-arm bench, second events after a full-scale pulse
* ------------------------------------------------------------------------
* rearm.spice   1 p.e. after re-arm, after and behind ignored pulses
* ------------------------------------------------------------------------

.include bench/fixture.spice
.include bench/sequencer_cosim_direct.spice
.include bench/release_pulse.spice
.save v(vdd_dc) v(trig) v(xdut.charge) v(xdut.clear) v(valid) v(xdut.sh) v(xdut.hold) v(out)
+     v(xdut.xseq.unknown) v(release_step)

.control
set wr_singlescale
set wr_vecnames

* lone 1 p.e. reference
alterparam code = 30
alterparam npe1 = 1
alterparam t1 = 0.22u
alterparam reset1 = 1.02u

* 12.5 p.e. through its whole HOLD and RESET, then 1 p.e. about 200 ns
* after the re-arm
alterparam npe2 = 12.5
alterparam t2 = 1.72u
alterparam npe3 = 1
alterparam t3 = 4.92u
alterparam reset2 = 5.72u

* 12.5 p.e. 80 ns after the reset pulse, so that its trigger rises about
* 70 ns before RESET ends and is ignored, then 1 p.e. 900 ns later on
* its falling tail
alterparam npe4 = 12.5
alterparam t4 = 5.8u
alterparam npe5 = 1
alterparam t5 = 6.7u
alterparam reset3 = 7.5u

* 12.5 p.e. ignored the same way, then 1 p.e. 20 ns after trig falls
alterparam npe6 = 12.5
alterparam t6 = 7.58u
alterparam release_from = 7.7u
echo "pulse_lone 0.22e-6" > settings.txt
echo "pulse_full 1.72e-6" >> settings.txt
echo "pulse_rearm 4.92e-6" >> settings.txt
echo "pulse_ignored 5.8e-6" >> settings.txt
echo "pulse_behind 6.7e-6" >> settings.txt
echo "pulse_ignored_again 7.58e-6" >> settings.txt
echo "release_from 7.7e-6" >> settings.txt
reset
tran 0.5n 9.4u 0 0.5n
wrdata rm_events.dat v(vdd_dc) v(trig) v(xdut.charge) v(xdut.clear) v(valid) v(xdut.sh) v(xdut.hold) v(out) v(xdut.xseq.unknown) v(release_step)
.endc
.end
