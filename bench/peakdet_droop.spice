* shipeak peak detector droop bench, detector alone
* ------------------------------------------------------------------------
* peakdet_droop.spice   held-output droop of the drawn detector
* ------------------------------------------------------------------------
.include spice/bias.spice
.include spice/outbuf.spice
.include build/port_cells.spice

* Kit cells switch at femtofarad nodes, so the step is held short at
* their edges (chgtol and trtol as in the whole-channel benches).
.options chgtol=1e-16 trtol=1

* ---------------------------------------------------------------- sequence
* RESET, ARMED, WINDOW, then HOLD for 3 us so that the 2.5 us reading
* ends before the next RESET. The pulse has passed by 300 ns after its
* start. Times in seconds.
.param t_armed = 300n
.param t_pulse = 600n
.param t_open  = 610n
.param t_hold  = 910n
.param t_reset = 3910n
.param edge    = 1n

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
* npe on the 0.256 V baseline, x^2 exp(2(1 - x)) with x = (t - t0)/50 ns.
* 400 Ohm is the shaper's closed-loop output impedance near the detector's
* crossover (about 410 Ohm at 30 MHz at tt), and 20 fF is its wire load.
.param npe = 1
.func shape(t, t0) {t > t0 ? ((t-t0)/50n)^2 * exp(2 - 2*(t-t0)/50n) : 0}
Bsig     sig      0        V = 0.256 + {npe*0.04}*shape(time, {t_pulse})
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
save sh hold out charge arm clear

* The step is the hold node's change across the hold edge, and the droop
* its change from 30 ns after the edge, once the step has settled, to
* 2.5 us later, unscaled. Both are the worse of 1 and 12.5 p.e.
set droop = 0
set step = 0
foreach charge_pe 1 12.5
  alterparam npe = $charge_pe
  reset
  tran 0.5n 4.1u 0 1n
  meas tran v_before find v(hold) at=908n
  meas tran v_after  find v(hold) at=940n
  meas tran v_late   find v(hold) at=3440n
  let step_mv  = 1e3*(v_after - v_before)
  let droop_mv = 1e3*abs(v_late - v_after)
  if $charge_pe = 1
    echo "hold_step_1pe_mv = $&step_mv"
    echo "droop_1pe_mv = $&droop_mv"
  else
    echo "hold_step_full_mv = $&step_mv"
    echo "droop_full_mv = $&droop_mv"
  end
  if abs(step_mv) > $step
    let step_abs = abs(step_mv)
    set step = "$&step_abs"
  end
  if droop_mv > $droop
    set droop = "$&droop_mv"
  end
end
echo "hold_step_mv = $step"
echo "droop_mv = $droop"
.endc
.end
