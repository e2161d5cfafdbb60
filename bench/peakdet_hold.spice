* shipeak peak detector hold isolation and window droop, detector alone
* ------------------------------------------------------------------------
* peakdet_hold.spice   held output against pulses in HOLD and a long WINDOW
* ------------------------------------------------------------------------
.include spice/bias.spice
.include spice/outbuf.spice
.include build/port_cells.spice

* Kit cells switch at femtofarad nodes, so the step is held short at
* their edges (chgtol and trtol as in the whole-channel benches).
.options chgtol=1e-16 trtol=1

* ---------------------------------------------------------------- sequence
* Run 1 holds a first pulse (npe_held) and sends 12.5 p.e. pulses into
* HOLD at 90 ns, 0.6, 1.2 and 1.8 us after the hold edge (disturb = 1), or
* none (disturb = 0). Run 2 keeps the window open for 2.5 us after the
* peak (window = 1). Times in seconds.
.param npe_held = 12.5
.param disturb  = 0
.param window   = 0
.param pe       = 0.04
.param t_armed  = 300n
.param t_pulse  = 600n
.param t_open   = 610n
.param t_hold   = {window ? 3.6u : 910n}
.param t_reset  = {window ? 3.9u : 3.41u}
.param edge     = 1n

* ---------------------------------------------------------------- supplies and references
Vdd      vdd      0        {vdd}
Vref     vref_s   0        1.2
Rref     vref_s   vref     1k
Ibias    ibias    0        10u
Cibias   ibias    0        1p
Xbias    vdd 0 ibias vref vcm vsh ib_csa ib_shaper ib_disc ib_peakdet ib_outbuf vdd bias

* unused bias outputs into ground
Vib_csa    ib_csa    0  0
Vib_shaper ib_shaper 0  0
Vib_disc   ib_disc   0  0

* ---------------------------------------------------------------- shaper-like source
* Each pulse is x^2 exp(2(1 - x)) with x = (t - t0)/50 ns, which peaks 50 ns
* after its start and rises at up to 12 mV/ns at full scale. 400 Ohm is the
* shaper's closed-loop output impedance near the detector's crossover, and
* 20 fF its wire load.
.func shape(t, t0) {t > t0 ? ((t-t0)/50n)^2 * exp(2 - 2*(t-t0)/50n) : 0}
Bsig     sig      0        V = 0.256 + {npe_held*pe}*shape(time, {t_pulse})
+                          + {disturb*12.5*pe}*(shape(time, {t_hold+90n}) + shape(time, {t_hold+600n})
+                          + shape(time, {t_hold+1.2u}) + shape(time, {t_hold+1.8u}))
Rsrc     sig      sh       400
Csh      sh       0        20f

* ---------------------------------------------------------------- control ports from kit cells
Vcharge_s charge_s 0  PWL(0 {vdd} {t_hold} {vdd} {t_hold+edge} 0 {t_reset} 0 {t_reset+edge} {vdd})
Varm_s    arm_s    0  PWL(0 0 {t_armed} 0 {t_armed+edge} {vdd} {t_open} {vdd} {t_open+edge} 0)
Vclear_s  clear_s  0  PWL(0 {vdd} {t_armed} {vdd} {t_armed+edge} 0 {t_reset} 0 {t_reset+edge} {vdd})
Xdrv_charge charge_s 0 0 vdd vdd charge sky130_fd_sc_hd__buf_2
Xdrv_arm    arm_s    0 0 vdd vdd arm    sky130_fd_sc_hd__buf_2
Xdrv_clear  clear_s  0 0 vdd vdd clear  sky130_fd_sc_hd__buf_2

* ---------------------------------------------------------------- detector, buffer and ADC load
Xdut     vdd 0 sh hold hold charge arm clear ib_peakdet peakdet
Xbuf     vdd 0 hold out out ib_outbuf outbuf
Cadc     out      0        2p

.control
save sh hold out

* ---------------------------------------------------------------- hold isolation
* The held output with and without the pulses in HOLD, compared from
* valid (200 ns after the hold edge) to the end of HOLD, for a small and a
* full-scale held value. Both runs are resampled on one 0.5 ns grid first,
* because vectors of two plots are subtracted sample by sample.
set hold_disturb = 0
foreach held 1 12.5
  alterparam npe_held = $held
  alterparam disturb = 0
  reset
  tran 0.5n 3.4u 0 1n
  linearize v(out)
  set quiet_plot = $curplot
  alterparam disturb = 1
  reset
  tran 0.5n 3.4u 0 1n
  linearize v(out)
  let moved = abs(v(out) - {$quiet_plot}.v(out))
  meas tran moved_max max moved from=1110n to=3400n
  let moved_mv = 1e3*moved_max
  if $held = 1
    echo "hold_disturb_1pe_mv = $&moved_mv"
  else
    echo "hold_disturb_full_mv = $&moved_mv"
  end
  if moved_mv > $hold_disturb
    set hold_disturb = "$&moved_mv"
  end
end
echo "hold_disturb_mv = $hold_disturb"

* ---------------------------------------------------------------- window droop
* The peak passes by 300 ns after the pulse starts, and the window stays
* open 2.5 us longer before the hold edge.
alterparam disturb = 0
alterparam window = 1
set window_droop = 0
foreach held 1 12.5
  alterparam npe_held = $held
  reset
  tran 0.5n 3.6u 0 1n
  meas tran v_passed find v(out) at=900n
  meas tran v_late   find v(out) at=3400n
  let change_mv = 1e3*abs(v_late - v_passed)
  if $held = 1
    echo "window_droop_1pe_mv = $&change_mv"
  else
    echo "window_droop_full_mv = $&change_mv"
  end
  if change_mv > $window_droop
    set window_droop = "$&change_mv"
  end
end
echo "window_droop_mv = $window_droop"
.endc
.end
