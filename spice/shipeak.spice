* shipeak channel top
* ------------------------------------------------------------------------
* shipeak.spice   one SiPM read-out channel, gated peak hold
* ------------------------------------------------------------------------

.subckt shipeak vdd vss in ibias vref vth range clk rst_n
+ hold_code_7 hold_code_6 hold_code_5 hold_code_4
+ hold_code_3 hold_code_2 hold_code_1 hold_code_0
+ out valid trig

* ---------------------------------------------------------------- bias
Xbias   vdd vss ibias vref vcm vsh ib_csa ib_shaper ib_disc ib_peakdet ib_outbuf rst_n  bias

* ---------------------------------------------------------------- signal path
Xcsa    vdd vss in csa_out csa_out vcm range ib_csa rst_n      csa
Xshaper vdd vss csa_out sh sh vsh ib_shaper                 shaper
Xpd     vdd vss sh hold hold charge arm clear ib_peakdet      peakdet
Xbuf    vdd vss hold out out ib_outbuf                       outbuf

* ---------------------------------------------------------------- trigger and sequencer
Xdisc   vdd vss sh vth trig ib_disc                          disc
Xseq    vdd vss clk rst_n trig
+       hold_code_7 hold_code_6 hold_code_5 hold_code_4
+       hold_code_3 hold_code_2 hold_code_1 hold_code_0
+       charge arm clear valid                               sequencer

* ---------------------------------------------------------------- wire loads
* Estimates for a channel about 300 um long, until it is drawn.
Cw_csa_out  csa_out  vss  15f
Cw_sh       sh       vss  30f
Cw_trig     trig     vss  20f
Cw_charge   charge   vss  20f
Cw_arm      arm      vss  20f
Cw_clear    clear    vss  20f
Cw_vcm      vcm      vss  20f
Cw_vsh      vsh      vss  20f

.ends shipeak
