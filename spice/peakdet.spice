* shipeak peak detector
* ------------------------------------------------------------------------
* peakdet.spice   gated peak detector, window switch and sinks
* ------------------------------------------------------------------------

.subckt peakdet vdd vss in hold fb charge arm clear ib

* ---------------------------------------------------------------- bias
XMnb   ib    ib    vss   vss   sky130_fd_pr__nfet_01v8     w=2    l=1    ad=0.58  as=0.58  pd=4.58  ps=4.58
XMnm   vbp   ib    vss   vss   sky130_fd_pr__nfet_01v8     w=2    l=1    ad=0.58  as=0.58  pd=4.58  ps=4.58
XMpb   vbp   vbp   vdd   vdd   sky130_fd_pr__pfet_01v8     w=8    l=1    ad=2.32  as=2.32  pd=16.58 ps=16.58

* ---------------------------------------------------------------- loop amplifier
* 40 uA tail, four bias units
XMpt   tail  vbp   vdd   vdd   sky130_fd_pr__pfet_01v8     w=8    l=1    ad=2.32  as=2.32  pd=16.58 ps=16.58 m=4

* Wide pair for gm at 20 uA. Bodies on vdd raise |vgs| most at the low end,
* where the mirror needs room, and least at 0.75 V from 1.62 V.
XMp1   nd    in    tail  vdd   sky130_fd_pr__pfet_01v8_lvt w=16   l=0.5  ad=4.64  as=4.64  pd=32.58 ps=32.58
XMp2   na    fb    tail  vdd   sky130_fd_pr__pfet_01v8_lvt w=16   l=0.5  ad=4.64  as=4.64  pd=32.58 ps=32.58

* lvt mirror leaves the pair in saturation at 0.25 V input
XMn1   nd    nd    vss   vss   sky130_fd_pr__nfet_01v8_lvt w=12   l=1    ad=3.48  as=3.48  pd=24.58 ps=24.58
XMn2   na    nd    vss   vss   sky130_fd_pr__nfet_01v8_lvt w=12   l=1    ad=3.48  as=3.48  pd=24.58 ps=24.58

* The hold capacitor is the only integrator in the loop. Rl loads na to a
* replica of the XMcs gate voltage at 10 uA, which sets the crossover and
* keeps the armed and end-of-window offsets equal. 80 kOhm gives a 35 MHz
* crossover at the weak sink current.
XMpr   nr    vbp   vdd   vdd   sky130_fd_pr__pfet_01v8     w=8    l=1    ad=2.32  as=2.32  pd=16.58 ps=16.58
XMnr   nr    nr    vss   vss   sky130_fd_pr__nfet_01v8_lvt w=2    l=0.5  ad=0.58  as=0.58  pd=4.58  ps=4.58
XRl    na    nr    vss   sky130_fd_pr__res_high_po   w=0.35 l=88

* ---------------------------------------------------------------- charger
* The charger mirrors a PMOS diode on vdd, so its gate follows supply ripple.
* XMcs is small to keep the pole at na far above the crossover, and the
* wide diode and charger keep 40 uA in saturation at 1.62 V.
XMcs   nc    na    vss   vss   sky130_fd_pr__nfet_01v8_lvt w=2    l=0.5  ad=0.58  as=0.58  pd=4.58  ps=4.58
XMpd   nc    nc    vdd   vdd   sky130_fd_pr__pfet_01v8     w=16   l=0.5  ad=4.64  as=4.64  pd=32.58 ps=32.58
XMch   nw    nc    vdd   vdd   sky130_fd_pr__pfet_01v8     w=16   l=0.5  ad=4.64  as=4.64  pd=32.58 ps=32.58

* The window switch is a PMOS cascode on the charger. Its source settles
* where the charger current flows, so its channel charge and injection do
* not depend on the hold level. A standard-vt device is used because its
* threshold stays above the hold level, so it never conducts back from hold.
XMsn   chb   charge vss  vss   sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12  as=0.12  pd=1.42  ps=1.42
XMsp   chb   charge vdd  vdd   sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.24  as=0.24  pd=2.26  ps=2.26
XMsw   hold  chb   nw    vdd   sky130_fd_pr__pfet_01v8     w=2    l=0.35 ad=0.58  as=0.58  pd=4.58  ps=4.58

* ---------------------------------------------------------------- sinks
* When arm falls, the weak sink is steered from hold to the charger output,
* so the current reaching hold does not step. Switching it off instead
* overshoots hold by about 30 mV, which the open window then keeps.
XMan   armb  arm   vss   vss   sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12  as=0.12  pd=1.42  ps=1.42
XMap   armb  arm   vdd   vdd   sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.24  as=0.24  pd=2.26  ps=2.26
XMsa   hold  arm   nsa   vss   sky130_fd_pr__nfet_01v8     w=0.5  l=0.5  ad=0.15  as=0.15  pd=1.58  ps=1.58
XMsb   nw    armb  nsa   vss   sky130_fd_pr__nfet_01v8     w=0.5  l=0.5  ad=0.15  as=0.15  pd=1.58  ps=1.58

* weak 10 uA follows the steepest tail, strong 30 uA empties 0.5 V in 70 ns
XMwk   nsa   ib    vss   vss   sky130_fd_pr__nfet_01v8     w=2    l=1    ad=0.58  as=0.58  pd=4.58  ps=4.58
XMsc   hold  clear nsc   vss   sky130_fd_pr__nfet_01v8     w=1    l=0.5  ad=0.29  as=0.29  pd=2.58  ps=2.58
XMst   nsc   ib    vss   vss   sky130_fd_pr__nfet_01v8     w=2    l=1    ad=0.58  as=0.58  pd=4.58  ps=4.58  m=3

* ---------------------------------------------------------------- hold capacitor
* four 1 pF units, bottom plates on vss
XCh1   hold  vss         sky130_fd_pr__cap_mim_m3_1  w=22   l=22
XCh2   hold  vss         sky130_fd_pr__cap_mim_m3_1  w=22   l=22
XCh3   hold  vss         sky130_fd_pr__cap_mim_m3_1  w=22   l=22
XCh4   hold  vss         sky130_fd_pr__cap_mim_m3_1  w=22   l=22

.ends peakdet
