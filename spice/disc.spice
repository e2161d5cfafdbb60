* shipeak discriminator
* ------------------------------------------------------------------------
* disc.spice   comparator with hysteresis and CMOS output
* ------------------------------------------------------------------------

.subckt disc vdd vss in vth trig ib

* ---------------------------------------------------------------- bias
XMnb    ib    ib    vss   vss   sky130_fd_pr__nfet_01v8     w=5    l=1    ad=1.45 as=1.45 pd=10.58  ps=10.58
XMnp    pb    ib    vss   vss   sky130_fd_pr__nfet_01v8     w=5    l=1    ad=1.45 as=1.45 pd=10.58  ps=10.58
XMpb    pb    pb    vdd   vdd   sky130_fd_pr__pfet_01v8_lvt w=10   l=1    ad=2.9  as=2.9  pd=20.58  ps=20.58
* holds the tail's Vsg against supply ripple
XCpb    pb    vdd               sky130_fd_pr__cap_mim_m3_1  w=8   l=8

* ---------------------------------------------------------------- input stage
* 60 uA tail, lvt pair for an input down to 0.2 V
XMtail  tail  pb    vdd   vdd   sky130_fd_pr__pfet_01v8_lvt w=60   l=1    ad=17.4 as=17.4 pd=120.58 ps=120.58
XMinp   outa  in    tail  vdd   sky130_fd_pr__pfet_01v8_lvt w=20   l=1    ad=5.8  as=5.8  pd=40.58  ps=40.58
XMinn   outb  vth   tail  vdd   sky130_fd_pr__pfet_01v8_lvt w=20   l=1    ad=5.8  as=5.8  pd=40.58  ps=40.58

* ---------------------------------------------------------------- decision loads
* The cross-coupled pair is 1.14 times wider than the diodes, which gives
* about 15 mV of hysteresis. The loads are kept wide for a low Vgs, so the
* pair stays saturated at an input of 0.25 V, and no shorter than 0.7 um,
* because their output conductance eats the positive feedback and at ff_hot
* the hysteresis collapsed with 0.5 um devices.
XMda    outa  outa  vss   vss   sky130_fd_pr__nfet_01v8     w=7    l=0.7  ad=2.03 as=2.03 pd=14.58  ps=14.58
XMdb    outb  outb  vss   vss   sky130_fd_pr__nfet_01v8     w=7    l=0.7  ad=2.03 as=2.03 pd=14.58  ps=14.58
XMxa    outa  outb  vss   vss   sky130_fd_pr__nfet_01v8     w=8    l=0.7  ad=2.32 as=2.32 pd=16.58  ps=16.58
XMxb    outb  outa  vss   vss   sky130_fd_pr__nfet_01v8     w=8    l=0.7  ad=2.32 as=2.32 pd=16.58  ps=16.58

* ---------------------------------------------------------------- second stage
* a third of the load current, mirrored to one side
XMoa    mir   outa  vss   vss   sky130_fd_pr__nfet_01v8     w=2.1  l=0.7  ad=0.61 as=0.61 pd=4.78   ps=4.78
XMob    sec   outb  vss   vss   sky130_fd_pr__nfet_01v8     w=2.1  l=0.7  ad=0.61 as=0.61 pd=4.78   ps=4.78
XMpm    mir   mir   vdd   vdd   sky130_fd_pr__pfet_01v8_lvt w=4    l=0.5  ad=1.16 as=1.16 pd=8.58   ps=8.58
XMps    sec   mir   vdd   vdd   sky130_fd_pr__pfet_01v8_lvt w=4    l=0.5  ad=1.16 as=1.16 pd=8.58   ps=8.58

* ---------------------------------------------------------------- output buffer
XMi1p   n1    sec   vdd   vdd   sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29 as=0.29 pd=2.58   ps=2.58
XMi1n   n1    sec   vss   vss   sky130_fd_pr__nfet_01v8     w=0.5  l=0.15 ad=0.15 as=0.15 pd=1.58   ps=1.58
XMi2p   n2    n1    vdd   vdd   sky130_fd_pr__pfet_01v8     w=2    l=0.15 ad=0.58 as=0.58 pd=4.58   ps=4.58
XMi2n   n2    n1    vss   vss   sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29 as=0.29 pd=2.58   ps=2.58
XMi3p   trig  n2    vdd   vdd   sky130_fd_pr__pfet_01v8     w=4    l=0.15 ad=1.16 as=1.16 pd=8.58   ps=8.58
XMi3n   trig  n2    vss   vss   sky130_fd_pr__nfet_01v8     w=2    l=0.15 ad=0.58 as=0.58 pd=4.58   ps=4.58

* ---------------------------------------------------------------- wiring
Cwtrig  trig  vss   20f

.ends disc
