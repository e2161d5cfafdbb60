* shipeak re-arm bench, second events after a full-scale pulse
* ------------------------------------------------------------------------
* rearm.spice   1 p.e. after re-arm, after and behind ignored pulses
* ------------------------------------------------------------------------

.include bench/fixture.spice
.include bench/sequencer_cosim.spice
.save v(vdd_dc) v(trig) v(xdut.charge) v(xdut.clear) v(valid) v(xdut.sh) v(xdut.hold) v(out)
+     v(xdut.xseq.unknown) v(release_step)

.param release_from = 100

* ---------------------------------------------------------------- pulse on the trigger's release
* From release_from on, the first falling edge of trig fires a 1 p.e.
* pulse 20 ns later, so it arrives just after the discriminator has
* released on the tail of an ignored pulse, at every corner.
Vrelease    release_s  0  PWL(0 0 {release_from} 0 {release_from+1n} {vdd})
Arelease_in [release_s trig] [release_on trig_d]  release_sense
Afall       trig_d  trig_fall  release_invert
Afired      release_on trig_fall null null fired null  release_latch
Adelay      fired   fired_late  release_delay
Astep       [fired_late] [release_step]  release_level
Xp_release  in 0 release_step  sipm_pulse_step  npe=1
.model release_sense  adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
.model release_invert d_inverter(rise_delay=1p fall_delay=1p)
.model release_latch  d_dff(clk_delay=1p set_delay=1p reset_delay=1p ic=0)
.model release_delay  d_buffer(rise_delay=20n fall_delay=20n)
.model release_level  dac_bridge(out_low=0 out_high=1 t_rise=0.3n t_fall=0.3n)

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
