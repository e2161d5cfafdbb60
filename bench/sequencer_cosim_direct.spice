* ------------------------------------------------------------------------
* sequencer_cosim_direct.spice   co-simulated sequencer, clk read directly
* ------------------------------------------------------------------------

.include bench/sequencer_logic.spice

* The bridge reads clk without the kit clock buffer, which switches every
* 5 ns and as transistors costs about half of a co-simulated run. Decks
* whose rows neither time the sequence nor pass ripple through the cells
* include this view.
.subckt sequencer vdd vss clk rst_n trig
+ hold_code_7 hold_code_6 hold_code_5 hold_code_4
+ hold_code_3 hold_code_2 hold_code_1 hold_code_0
+ charge arm clear valid

Xlogic      vdd vss clk rst_n trig
+           hold_code_7 hold_code_6 hold_code_5 hold_code_4
+           hold_code_3 hold_code_2 hold_code_1 hold_code_0
+           charge arm clear valid unknown  sequencer_logic

.ends sequencer
