* shipeak held pedestal, detector sequence with no charge
* ------------------------------------------------------------------------
* pedestal_mismatch.spice   held output at zero charge
* ------------------------------------------------------------------------

.include spice/sipm.spice
.include build/port_cells.spice

* ---------------------------------------------------------------- supplies and references
Vdd      vdd      0        {vdd}
Ibias    ibias    0        10u
Cibias   ibias    0        1p
Vref     vref_s   0        1.2
Rref     vref_s   vref     1k
Vrange   range_s  0        0
Rrange   range_s  range    1k
Vvth     vth_s    0        0.27
Rvth     vth_s    vth      10k
Cvth     vth      0        1p

* ---------------------------------------------------------------- detector
* the SiPM's capacitance with no pulse
Xdet     in       0        sipm

* ---------------------------------------------------------------- channel without the sequencer
Xbias    vdd 0 ibias vref vcm vsh ib_csa ib_shaper ib_disc ib_peakdet ib_outbuf vdd bias
Xcsa     vdd 0 in csa_out csa_out vcm range ib_csa vdd                  csa
Xshaper  vdd 0 csa_out sh sh vsh ib_shaper                                    shaper
Xpd      vdd 0 sh hold hold charge arm clear ib_peakdet                       peakdet
Xbuf     vdd 0 hold out out ib_outbuf                                         outbuf
Xdisc    vdd 0 sh vth trig ib_disc                                            disc
Xtrig    trig 0 0 vdd vdd trig_buf  sky130_fd_sc_hd__clkbuf_8

* ---------------------------------------------------------------- detector sequence
* RESET to 200 ns, ARMED to 600 ns, WINDOW to 900 ns, then HOLD. The
* sources switch kit cells in place of the sequencer's output cells.
Vclear_s clear_s  0        PWL(0 {vdd} 200n {vdd} 201n 0)
Varm_s   arm_s    0        PWL(0 0 200n 0 201n {vdd} 600n {vdd} 601n 0)
Vchg_s   charge_s 0        PWL(0 {vdd} 900n {vdd} 901n 0)
Xclear   clear_s  0 0 vdd vdd clear   sky130_fd_sc_hd__buf_1
Xarm     arm_s    0 0 vdd vdd arm     sky130_fd_sc_hd__buf_1
Xcharge  charge_s 0 0 vdd vdd charge  sky130_fd_sc_hd__buf_1

* ---------------------------------------------------------------- loads
Cadc     out      0        2p
Cw_csa   csa_out  0        15f
Cw_sh    sh       0        30f
Cw_hold  hold     0        20f
Cw_trig  trig     0        20f
Cw_chg   charge   0        20f
Cw_arm   arm      0        20f
Cw_clr   clear    0        20f
Cw_vcm   vcm      0        20f
Cw_vsh   vsh      0        20f

.save v(out) v(sh)

.control
tran 0.5n 1.15u 0 0.5n

* baseline while armed, held output 200 ns after the hold edge
meas tran baseline_v avg v(sh)  from=500n  to=590n
meas tran held_v     avg v(out) from=1090n to=1110n
let pedestal_mv = held_v*1000
let baseline_mv = baseline_v*1000
echo "pedestal_mv = $&pedestal_mv"
echo "baseline_mv = $&baseline_mv"
.endc
.end
