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
* ends before the next RESET. Times in seconds.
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
* 6 p.e. on the 0.256 V baseline with a 30 ns rise. 400 Ohm is the
* shaper's closed-loop output impedance near the detector's crossover
* (about 410 Ohm at 30 MHz at tt), and 20 fF is its wire load.
Vsig     sig      0        PWL(0 0.256 {t_pulse} 0.256 {t_pulse+30n} 0.496
+                          {t_pulse+40n} 0.496 {t_pulse+240n} 0.256)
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
tran 0.5n 4.1u 0 1n

* reading from the valid time, 205 ns after the hold edge, over 2.5 us
meas tran v_held  find v(out) at=1115n
meas tran v_final find v(out) at=3615n
meas tran v_base  find v(out) at=590n
let droop = 1e3*abs(v_final - v_held)
let held  = 1e3*(v_held - v_base)
echo "droop_mv = $&droop"
echo "held_mv = $&held"
.endc
.end
