* ------------------------------------------------------------------------
* release_pulse.spice   1 p.e. fired 20 ns after trig falls
* ------------------------------------------------------------------------

.param release_from = 100

* ---------------------------------------------------------------- pulse on the trigger's release
* From release_from on, the first falling edge of trig fires a 1 p.e.
* pulse 20 ns later, so it arrives just after the discriminator has
* released on a tail, at every corner.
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
