* shipeak discriminator trip points, stepped search around the threshold
* ------------------------------------------------------------------------
* disc_mismatch.spice   discriminator hysteresis and offset
* ------------------------------------------------------------------------

.include build/port_cells.spice
.param  vthr = 0.27  start = 0.22  level = 0.27

* ---------------------------------------------------------------- supplies and references
Vdd     vdd    0      {vdd}
Vref    vrefs  0      1.2
Rref    vrefs  vref   1k
Ibias   ibias  0      10u
Cibias  ibias  0      1p
Vvth    vth_s  0      {vthr}
Rvth    vth_s  vth    10k
Cvth    vth    0      1p

* ---------------------------------------------------------------- input
* A step from a level that sets the latch's state to the level under test.
* The shaper's closed-loop output impedance is 57 Ohm below 100 kHz and
* 500 Ohm at 50 MHz. The larger value is used, because the latch kicks back
* through the input pair within nanoseconds.
Vin     in_s   0      PWL(0 {start} 100n {start} 101n {level})
Rin     in_s   in     500
Cw_sh   in     0      30f
Cpkd    in     0      20f

* ---------------------------------------------------------------- discriminator
Xbias   vdd 0 ibias vref vcm vsh ib_csa ib_shaper ib_disc ib_peakdet ib_outbuf vdd bias
Xdisc   vdd 0 in vth trig ib_disc disc

* ---------------------------------------------------------------- trigger load
* the sequencer's clock buffer on trig and the channel's wire
Xtrig   trig 0 0 vdd vdd trig_buf sky130_fd_sc_hd__clkbuf_8
Cw_trig trig   0      20f

.save v(vth) v(trig) v(vdd)

.control
op
let half_op = v(vdd)/2
let vth_op  = v(vth)
set half = "$&half_op"
set vthv = "$&vth_op"

* ---------------------------------------------------------------- trip search
* Each trip point is bisected with a step held for 400 ns, and a trigger
* still high at its end puts the trip point below the step. A decision too
* slow for the hold, within a step of the trip point, errs by that step. A slow ramp reads too
* much hysteresis, because the decision slows near the trip point: with the
* earlier latched loads at ff_hot it read 11.7 mV at 4 uV/ns and 11.2 mV at
* 1 uV/ns, against 10.9 mV from held steps.
* rising is 1, falling 0
foreach rising 1 0
  if $rising
    set from = 0.2
    set below = "-0.03"
    set above = 0.034
  else
    set from = 0.34
    set below = "-0.034"
    set above = 0.03
  end
  alterparam start = $from
  set lowered = 0
  set raised = 0
  let below_v = $vthv + $below
  let above_v = $vthv + $above
  set below = "$&below_v"
  set above = "$&above_v"

  * 8 halvings of 64 mV, to 0.25 mV
  repeat 8
    let level_v = ($below + $above)/2
    set level = "$&level_v"
    alterparam level = $level
    reset
    tran 1n 500n 0 10n
    let trig_end = v(trig)[length(v(trig)) - 1]
    let high = trig_end gt $half
    if high
      set above = $level
      set lowered = 1
    else
      set below = $level
      set raised = 1
    end
    destroy all
  end

  let trip_v = ($below + $above)/2
  if $rising
    set trip_rise = "$&trip_v"
    set inside_rise = $lowered
  else
    set trip_fall = "$&trip_v"
    set inside_fall = $lowered
  end
  set inside_{$rising} = $raised
end

* no figures unless every search moved both bounds
let inside = $inside_rise * $inside_fall * $inside_1 * $inside_0
if inside
  let hysteresis_mv = ($trip_rise - $trip_fall)*1000
  let offset_mv     = ($trip_rise - $vthv)*1000
  let release_mv    = ($trip_fall - $vthv)*1000
  echo "hysteresis_mv = $&hysteresis_mv"
  echo "offset_mv = $&offset_mv"
  echo "release_mv = $&release_mv"
else
  echo "a trip point lies outside the search range"
end
.endc
.end
