* shipeak model parameters, discriminator
* ------------------------------------------------------------------------
* model_disc.spice   trip points and delay of the discriminator
* ------------------------------------------------------------------------
* scripts/model.tcl includes this after the corner's header and netlist and
* adds the analyses, with the threshold 20 mV above the front-end run's
* baseline.

.include build/port_cells.spice

.param threshold = 0.27
.param low = 0.24  high = 0.30  ramp = 3u  flat = 0.5u
.param step_at = 100u  step_to = 0.24

* ---------------------------------------------------------------- supplies and references
Vdd     vdd    0      {vdd}
Vref    vrefs  0      1.2
Rref    vrefs  vref   1k
Ibias   ibias  0      10u
Cibias  ibias  0      1p
Vvth    vth_s  0      {threshold}
Rvth    vth_s  vth    10k
Cvth    vth    0      1p

* ---------------------------------------------------------------- input
* A slow ramp up and down through both trip points, or a step from low
* to step_to at step_at, through the shaper's output impedance.
Vin     in_s   0      PWL(0 {low} {flat} {low} {flat+ramp} {high} {2*flat+ramp} {high}
+                         {2*flat+2*ramp} {low})
Vstep   in_x   in_s   PWL(0 0 {step_at} 0 {step_at+1n} {step_to-low})
Rin     in_x   in     500
Cw_sh   in     0      30f
Cpkd    in     0      20f

* ---------------------------------------------------------------- discriminator
Xbias   vdd 0 ibias vref vcm vsh ib_csa ib_shaper ib_disc ib_peakdet ib_outbuf vdd bias
Xdisc   vdd 0 in vth trig ib_disc disc

* ---------------------------------------------------------------- trigger load
* the sequencer's clock buffer on trig and the channel's wire
Xtrig   trig 0 0 vdd vdd trig_buf sky130_fd_sc_hd__clkbuf_2
Cw_trig trig   0      20f
