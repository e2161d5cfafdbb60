* shipeak model parameters, peak detector and buffer
* ------------------------------------------------------------------------
* model_detector.spice   follow offset, tracking error, droop, buffer
* ------------------------------------------------------------------------
* scripts/model.tcl includes this after the corner's header and netlist and
* adds the analyses. The detector takes the shaper's own pulses, and its
* control ports are driven as the sequencer would drive them.

.include spice/sipm.spice
.include build/port_cells.spice

* Kit cells switch at femtofarad nodes, so the step is held short at
* their edges (chgtol and trtol as in the whole-channel benches).
.options chgtol=1e-16 trtol=1

* ---------------------------------------------------------------- sequence
* Two events, each RESET, ARMED, WINDOW from a trigger 60 ns after the
* pulse, the hold edge 300 ns later, then 2.5 us of HOLD.
.param npe1 = 2  npe2 = 11
.param pulse1 = 0.6u  pulse2 = 4.0u
.param trigger = 60n  window = 300n  hold = 2.5u  reset = 160n
.param edge = 1n
.param open1 = {pulse1 + trigger}  close1 = {open1 + window}  clear1 = {close1 + hold}
.param open2 = {pulse2 + trigger}  close2 = {open2 + window}  clear2 = {close2 + hold}

* ---------------------------------------------------------------- supplies and references
Vdd     vdd    0      {vdd}
Vref    vrefs  0      1.2
Rref    vrefs  vref   1k
Ibias   ibias  0      10u
Vrange  range  0      0
Vth     vth    0      0.27

* ---------------------------------------------------------------- front end and detector
Xbias   vdd 0 ibias vref vcm vsh ib_csa ib_shaper ib_disc ib_peakdet ib_outbuf vdd bias
Xcsa    vdd 0 in co co vcm range ib_csa vdd csa
Xsh     vdd 0 co sh sh vsh ib_shaper shaper
Xdisc   vdd 0 sh vth trig ib_disc disc
Xdut    vdd 0 sh hold hold charge arm clear ib_peakdet peakdet
Xbuf    vdd 0 hold out out ib_outbuf outbuf
Cadc    out    0      2p
Cw_sh   sh     0      30f

* ---------------------------------------------------------------- detector
Xdet    in 0 sipm
Xp1     in 0 sipm_pulse npe={npe1} t0={pulse1}
Xp2     in 0 sipm_pulse npe={npe2} t0={pulse2}

* ---------------------------------------------------------------- control ports from kit cells
Vcharge_s charge_s 0  PWL(0 {vdd} {close1} {vdd} {close1+edge} 0 {clear1} 0 {clear1+edge} {vdd}
+                        {close2} {vdd} {close2+edge} 0 {clear2} 0 {clear2+edge} {vdd})
Varm_s    arm_s    0  PWL(0 0 {reset} 0 {reset+edge} {vdd} {open1} {vdd} {open1+edge} 0
+                        {clear1+reset} 0 {clear1+reset+edge} {vdd} {open2} {vdd} {open2+edge} 0)
Vclear_s  clear_s  0  PWL(0 {vdd} {reset} {vdd} {reset+edge} 0 {clear1} 0 {clear1+edge} {vdd}
+                        {clear1+reset} {vdd} {clear1+reset+edge} 0 {clear2} 0 {clear2+edge} {vdd})
Xdrv_charge charge_s 0 0 vdd vdd charge sky130_fd_sc_hd__buf_2
Xdrv_arm    arm_s    0 0 vdd vdd arm    sky130_fd_sc_hd__buf_2
Xdrv_clear  clear_s  0 0 vdd vdd clear  sky130_fd_sc_hd__buf_2
