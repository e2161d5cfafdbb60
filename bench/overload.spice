* shipeak overload bench, 1 p.e. after 10 and 100 times full scale
* ------------------------------------------------------------------------
* overload.spice   recovery from overloads at hold codes 255 and 30
* ------------------------------------------------------------------------

.include bench/fixture.spice
.include bench/sequencer_cosim_direct.spice
.include bench/release_pulse.spice
.save v(vdd_dc) v(trig) v(xdut.charge) v(xdut.clear) v(valid) v(xdut.sh) v(xdut.hold) v(out)
+     v(xdut.xseq.unknown) v(release_step) v(xdut.csa_out)

.control
set wr_singlescale
set wr_vecnames

* ---------------------------------------------------------------- code 255
* Overloads are 125 and 1250 p.e., 10 and 100 times the high range's full
* scale. A reset pulse ends each overload's own event 0.35 us after it,
* inside its window, which would otherwise still be open when the 1 p.e.
* comes. Each 1 p.e. event is ended once its held value has been read.
alterparam code = 255

* lone 1 p.e.
alterparam npe1 = 1
alterparam t1 = 0.22u
alterparam reset1 = 3.17u

* 10 times full scale, then 1 p.e. 2 us later
alterparam npe2 = 125
alterparam t2 = 3.45u
alterparam reset2 = 3.8u
alterparam npe3 = 1
alterparam t3 = 5.45u
alterparam reset3 = 8.4u

* 100 times full scale, then 1 p.e. 5 us later
alterparam npe4 = 1250
alterparam t4 = 8.65u
alterparam reset4 = 9u
alterparam npe5 = 1
alterparam t5 = 13.65u
alterparam reset5 = 16.6u

* ---------------------------------------------------------------- code 30
* The code changes inside the RESET that reset5 starts. Each overload's
* event is ended after its held value, like the 1 p.e. events.
alterparam code_late = 30
alterparam code_at = 16.65u

* lone 1 p.e.
alterparam npe6 = 1
alterparam t6 = 16.85u
alterparam reset6 = 17.6u

* 10 times full scale, then 1 p.e. 2 us later
alterparam npe7 = 125
alterparam t7 = 17.85u
alterparam reset7 = 18.5u
alterparam npe8 = 1
alterparam t8 = 19.85u
alterparam reset8 = 20.6u

* 100 times full scale, then 1 p.e. 5 us later
alterparam npe9 = 1250
alterparam t9 = 20.85u
alterparam reset9 = 21.5u
alterparam npe10 = 1
alterparam t10 = 25.85u
alterparam reset10 = 26.6u

* 10 times full scale, then 1 p.e. 20 ns after trig falls. The run goes
* on until the preamplifier is back near its rest level.
alterparam npe11 = 125
alterparam t11 = 26.85u
alterparam reset11 = 27.5u
alterparam release_from = 26.95u

echo "pulse_lone_255 0.22e-6" > settings.txt
echo "pulse_10x_255 3.45e-6" >> settings.txt
echo "pulse_after_10x_255 5.45e-6" >> settings.txt
echo "pulse_100x_255 8.65e-6" >> settings.txt
echo "pulse_after_100x_255 13.65e-6" >> settings.txt
echo "pulse_lone_30 16.85e-6" >> settings.txt
echo "pulse_10x_30 17.85e-6" >> settings.txt
echo "pulse_after_10x_30 19.85e-6" >> settings.txt
echo "pulse_100x_30 20.85e-6" >> settings.txt
echo "pulse_after_100x_30 25.85e-6" >> settings.txt
echo "pulse_10x_release 26.85e-6" >> settings.txt
echo "release_from 26.95e-6" >> settings.txt
reset
tran 0.5n 31.45u 0 0.5n
wrdata ov_events.dat v(vdd_dc) v(trig) v(xdut.charge) v(xdut.clear) v(valid) v(xdut.sh) v(xdut.hold) v(out) v(xdut.xseq.unknown) v(release_step) v(xdut.csa_out)
.endc
.end
