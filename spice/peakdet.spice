* shipeak peak detector
* ------------------------------------------------------------------------
* peakdet.spice   gated peak detector, window switch and sinks
* ------------------------------------------------------------------------

.subckt peakdet vdd vss in hold fb charge arm clear ib

* ---------------------------------------------------------------- bias
* Every NMOS mirror on ib is made of 6/1 um units, 10 uA each, wide
* enough that the weak sink saturates at a 0.2 V pedestal.
XMnb   ib    ib    vss   vss   sky130_fd_pr__nfet_01v8     w=6    l=1    ad=1.74  as=1.74  pd=12.58 ps=12.58
XMnm   vbp   ib    vss   vss   sky130_fd_pr__nfet_01v8     w=6    l=1    ad=1.74  as=1.74  pd=12.58 ps=12.58
XMpb   vbp   vbp   vdd   vdd   sky130_fd_pr__pfet_01v8     w=8    l=1    ad=2.32  as=2.32  pd=16.58 ps=16.58

* cascode gate about 0.25 V above the folding sinks' saturation
XMpc   vcn   vbp   vdd   vdd   sky130_fd_pr__pfet_01v8     w=8    l=1    ad=2.32  as=2.32  pd=16.58 ps=16.58
XMcb   vcn   vcn   vss   vss   sky130_fd_pr__nfet_01v8     w=1    l=2    ad=0.29  as=0.29  pd=2.58  ps=2.58

* ---------------------------------------------------------------- loop amplifier
* 40 uA tail, four bias units
XMpt   tail  vbp   vdd   vdd   sky130_fd_pr__pfet_01v8     w=8    l=1    ad=2.32  as=2.32  pd=16.58 ps=16.58 m=4

* The pair folds into NMOS sinks a few hundred mV above vss, so its drains
* keep their headroom at a 0.21 V input whatever the charger gate needs.
* Bodies on vdd raise |vgs| most at the low end.
XMp1   f1    in    tail  vdd   sky130_fd_pr__pfet_01v8_lvt w=16   l=0.5  ad=4.64  as=4.64  pd=32.58 ps=32.58
XMp2   f2    fb    tail  vdd   sky130_fd_pr__pfet_01v8_lvt w=16   l=0.5  ad=4.64  as=4.64  pd=32.58 ps=32.58

* 40 uA sinks, 20 uA left for each cascode
XMf1   f1    ib    vss   vss   sky130_fd_pr__nfet_01v8     w=24   l=1    ad=6.96  as=6.96  pd=48.58 ps=48.58
XMf2   f2    ib    vss   vss   sky130_fd_pr__nfet_01v8     w=24   l=1    ad=6.96  as=6.96  pd=48.58 ps=48.58
XMc1   m1    vcn   f1    vss   sky130_fd_pr__nfet_01v8     w=4    l=0.5  ad=1.16  as=1.16  pd=8.58  ps=8.58
XMc2   na    vcn   f2    vss   sky130_fd_pr__nfet_01v8     w=4    l=0.5  ad=1.16  as=1.16  pd=8.58  ps=8.58
XMm1   m1    m1    vdd   vdd   sky130_fd_pr__pfet_01v8     w=8    l=0.5  ad=2.32  as=2.32  pd=16.58 ps=16.58
XMm2   na    m1    vdd   vdd   sky130_fd_pr__pfet_01v8     w=8    l=0.5  ad=2.32  as=2.32  pd=16.58 ps=16.58

* The hold capacitor is the only integrator in the loop. Rl loads na to a
* replica of the XMcs gate voltage at 10 uA, which sets the crossover and
* keeps the armed and end-of-window offsets equal. 40 kOhm keeps the na
* pole several times above the crossover.
XMpr   nr    vbp   vdd   vdd   sky130_fd_pr__pfet_01v8     w=8    l=1    ad=2.32  as=2.32  pd=16.58 ps=16.58
XMnr   nr    nr    nrs   vss   sky130_fd_pr__nfet_01v8_lvt w=2    l=0.5  ad=0.58  as=0.58  pd=4.58  ps=4.58
XRnr   nrs   vss   vss   sky130_fd_pr__res_high_po   w=0.35 l=5.5
XRl    na    nr    vss   sky130_fd_pr__res_high_po   w=0.35 l=44

* ---------------------------------------------------------------- charger
* The charger mirrors a PMOS diode on vdd, so its gate follows supply ripple.
* XMcs is small to keep the pole at na far above the crossover. Its 5 kOhm
* degeneration holds the loop gain nearly flat from the 10 uA sink to a
* 40 uA rise. lvt halves keep 40 uA in saturation at 1.62 V, and l = 0.75
* keeps the mirror ratio as nw moves with the hold level.
XMcs   nc    na    ncs   vss   sky130_fd_pr__nfet_01v8_lvt w=2    l=0.5  ad=0.58  as=0.58  pd=4.58  ps=4.58
XRcs   ncs   vss   vss   sky130_fd_pr__res_high_po   w=0.35 l=5.5
XMpd   nc    nc    vdd   vdd   sky130_fd_pr__pfet_01v8_lvt w=16   l=0.75 ad=4.64  as=4.64  pd=32.58 ps=32.58
XMch   nw    nc    vdd   vdd   sky130_fd_pr__pfet_01v8_lvt w=16   l=0.75 ad=4.64  as=4.64  pd=32.58 ps=32.58

* ---------------------------------------------------------------- window switch
* A PMOS cascode on the charger, open in HOLD. Its gate sits at vgw, an
* NMOS follower's drop under hold, so that a high hold level cannot turn
* it on backwards once the sink pulls nw down in the window.
XMfg   vdd   hold  vgw   vss   sky130_fd_pr__nfet_01v8_lvt w=4    l=0.5  ad=1.16  as=1.16  pd=8.58  ps=8.58
XMfs   vgw   ib    vss   vss   sky130_fd_pr__nfet_01v8     w=1.5  l=1    ad=0.44  as=0.44  pd=3.58  ps=3.58
XMsn   chb   charge vgw  vss   sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12  as=0.12  pd=1.42  ps=1.42
XMsp   chb   charge vdd  vdd   sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.24  as=0.24  pd=2.26  ps=2.26
XMsw   hold  chb   nw    vdd   sky130_fd_pr__pfet_01v8     w=6    l=0.35 ad=1.74  as=1.74  pd=12.58 ps=12.58

* Dummy on hold, gated by charge, whose overlap takes back the charge that
* chb's rise couples into hold at the hold edge. 4 um was set on the
* extracted cell.
XMsd   hold  charge hold vdd   sky130_fd_pr__pfet_01v8     w=4    l=0.35 ad=1.16  as=1.16  pd=8.58  ps=8.58

* ---------------------------------------------------------------- hold clamps
* In HOLD the amplifier output and the charger gate are clamped, so
* nothing behind the open switch follows a pulse.
XMqa   na    chb   vss   vss   sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  ad=0.12  as=0.12  pd=1.42  ps=1.42
XMqc   nc    charge vdd  vdd   sky130_fd_pr__pfet_01v8     w=0.42 l=0.5  ad=0.12  as=0.12  pd=1.42  ps=1.42

* ---------------------------------------------------------------- sinks
* When arm falls, the weak sink is steered from hold to the charger output,
* so the current reaching hold does not step.
XMan   armb  arm   vss   vss   sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12  as=0.12  pd=1.42  ps=1.42
XMap   armb  arm   vdd   vdd   sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.24  as=0.24  pd=2.26  ps=2.26
XMsa   hold  arm   nsa   vss   sky130_fd_pr__nfet_01v8     w=2    l=0.5  ad=0.58  as=0.58  pd=4.58  ps=4.58
XMsb   nw    armb  nsa   vss   sky130_fd_pr__nfet_01v8     w=2    l=0.5  ad=0.58  as=0.58  pd=4.58  ps=4.58

* weak 10 uA follows the steepest tail, strong 30 uA empties 0.5 V in 70 ns
XMwk   nsa   ib    vss   vss   sky130_fd_pr__nfet_01v8     w=6    l=1    ad=1.74  as=1.74  pd=12.58 ps=12.58
XMsc   hold  clear nsc   vss   sky130_fd_pr__nfet_01v8     w=1    l=0.5  ad=0.29  as=0.29  pd=2.58  ps=2.58
XMst   nsc   ib    vss   vss   sky130_fd_pr__nfet_01v8     w=6    l=1    ad=1.74  as=1.74  pd=12.58 ps=12.58  m=3

* ---------------------------------------------------------------- antenna diodes
* The kit's smallest diode beside each gate driven only from a port
XDcharge vss  charge      sky130_fd_pr__diode_pw2nd_05v5 area=0.2025 perim=1.8
XDarm    vss  arm         sky130_fd_pr__diode_pw2nd_05v5 area=0.2025 perim=1.8
XDclear  vss  clear       sky130_fd_pr__diode_pw2nd_05v5 area=0.2025 perim=1.8

* ---------------------------------------------------------------- hold capacitor
* four 1 pF units, bottom plates on vss
XCh1   hold  vss         sky130_fd_pr__cap_mim_m3_1  w=22   l=22
XCh2   hold  vss         sky130_fd_pr__cap_mim_m3_1  w=22   l=22
XCh3   hold  vss         sky130_fd_pr__cap_mim_m3_1  w=22   l=22
XCh4   hold  vss         sky130_fd_pr__cap_mim_m3_1  w=22   l=22

.ends peakdet
