* shipeak pile-up bench, 1, 3, 2, 1 p.e. train in a 2 us window
* ------------------------------------------------------------------------
* pileup.spice   pile-up train against a lone pulse
* ------------------------------------------------------------------------

.include bench/fixture.spice
.include bench/sequencer_cosim_direct.spice
.save v(vdd_dc) v(trig) v(xdut.charge) v(xdut.clear) v(valid) v(xdut.sh) v(xdut.hold) v(out)
+     v(xdut.xseq.unknown)

.control
set wr_singlescale
set wr_vecnames

* gain from lone 1 and 3 p.e., window closed 300 ns after the trigger
alterparam code = 30
alterparam npe1 = 1
alterparam t1 = 220n
alterparam reset1 = 1.02u
alterparam npe2 = 3
alterparam t2 = 1.72u
alterparam reset2 = 2.52u

* lone 3 p.e. and the train, window closed 2 us after the trigger
alterparam code_late = 200
alterparam code_at = 2.6u
alterparam npe3 = 3
alterparam t3 = 3.22u
alterparam reset3 = 5.6u
alterparam npe4 = 1
alterparam t4 = 6.3u
alterparam npe5 = 3
alterparam t5 = 6.9u
alterparam npe6 = 2
alterparam t6 = 7.5u
alterparam npe7 = 1
alterparam t7 = 8.1u
echo "pulse_1pe 220e-9" > settings.txt
echo "pulse_3pe 1.72e-6" >> settings.txt
echo "pulse_lone 3.22e-6" >> settings.txt
echo "pulse_train 6.3e-6" >> settings.txt
reset
tran 0.5n 8.7u 0 0.5n
wrdata pu_events.dat v(vdd_dc) v(trig) v(xdut.charge) v(xdut.clear) v(valid) v(xdut.sh) v(xdut.hold) v(out) v(xdut.xseq.unknown)
.endc
.end
