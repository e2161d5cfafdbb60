* ------------------------------------------------------------------------
* sequencer_logic.spice   sequencer gates in Icarus, kit cells on ports
* ------------------------------------------------------------------------

.include build/port_cells.spice

* clk_in is the kit clock buffer's output (bench/sequencer_cosim.spice) or
* clk itself (bench/sequencer_cosim_direct.spice).
.subckt sequencer_logic vdd vss clk_in rst_n trig
+ hold_code_7 hold_code_6 hold_code_5 hold_code_4
+ hold_code_3 hold_code_2 hold_code_1 hold_code_0
+ charge arm clear valid unknown

* ---------------------------------------------------------------- trigger receiver
Xtrig_in    trig      vss vss vdd vdd  trig_in     sky130_fd_sc_hd__clkbuf_2

* ---------------------------------------------------------------- bridges and gates
* One threshold at half the supply, because a band of unknown levels
* turns every clock edge into x in the kit's flip-flop models.
Ain   [clk_in rst_n trig_in hold_code_7 hold_code_6 hold_code_5 hold_code_4
+      hold_code_3 hold_code_2 hold_code_1 hold_code_0]
+     [d_clk d_rst_n d_trig d_code_7 d_code_6 d_code_5 d_code_4
+      d_code_3 d_code_2 d_code_1 d_code_0]  logic_in
Agates [d_clk d_rst_n d_trig d_code_7 d_code_6 d_code_5 d_code_4
+       d_code_3 d_code_2 d_code_1 d_code_0]
+      [d_charge d_arm d_clear d_valid d_unknown]  null  logic_gates
Aout  [d_charge d_arm d_clear d_valid d_unknown]
+     [charge_out arm_out clear_out valid_out unknown]  logic_out

.model logic_in    adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
.model logic_gates d_cosim(simulation="ivlng" sim_args=["$ROOT/build/sequencer_cosim.vvp"])
.model logic_out   dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p)

* ---------------------------------------------------------------- output drivers
Xcharge_out charge_out vss vss vdd vdd  charge     sky130_fd_sc_hd__buf_2
Xarm_out    arm_out    vss vss vdd vdd  arm        sky130_fd_sc_hd__buf_2
Xclear_out  clear_out  vss vss vdd vdd  clear      sky130_fd_sc_hd__buf_2
Xvalid_out  valid_out  vss vss vdd vdd  valid      sky130_fd_sc_hd__buf_2

.ends sequencer_logic
