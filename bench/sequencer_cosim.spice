* ------------------------------------------------------------------------
* sequencer_cosim.spice   co-simulated sequencer, kit clock buffer on clk
* ------------------------------------------------------------------------

.include bench/sequencer_logic.spice

.subckt sequencer vdd vss clk rst_n trig
+ hold_code_7 hold_code_6 hold_code_5 hold_code_4
+ hold_code_3 hold_code_2 hold_code_1 hold_code_0
+ charge arm clear valid

* ---------------------------------------------------------------- clock receiver
Xclk_in     clk       vss vss vdd vdd  clk_in      sky130_fd_sc_hd__clkbuf_2

* ---------------------------------------------------------------- logic
Xlogic      vdd vss clk_in rst_n trig
+           hold_code_7 hold_code_6 hold_code_5 hold_code_4
+           hold_code_3 hold_code_2 hold_code_1 hold_code_0
+           charge arm clear valid unknown  sequencer_logic

.ends sequencer
