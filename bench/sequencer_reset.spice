* ------------------------------------------------------------------------
* sequencer_reset.spice   sequencer outputs held at their RESET levels
* ------------------------------------------------------------------------

.include build/port_cells.spice

* The channel's operating point in RESET, for decks that may not load the
* co-simulated logic: charge and clear high, arm and valid low.
.subckt sequencer vdd vss clk rst_n trig
+ hold_code_7 hold_code_6 hold_code_5 hold_code_4
+ hold_code_3 hold_code_2 hold_code_1 hold_code_0
+ charge arm clear valid
Xcharge_out vdd vss vss vdd vdd  charge  sky130_fd_sc_hd__buf_2
Xarm_out    vss vss vss vdd vdd  arm     sky130_fd_sc_hd__buf_2
Xclear_out  vdd vss vss vdd vdd  clear   sky130_fd_sc_hd__buf_2
Xvalid_out  vss vss vss vdd vdd  valid   sky130_fd_sc_hd__buf_2
.ends sequencer
