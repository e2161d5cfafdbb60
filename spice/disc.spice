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
* 60 uA tail, lvt pair for an input down to 0.2 V. The pair, the loads
* and the second stage are sized for a trip offset of 2.3 mV rms.
XMtail  tail  pb    vdd   vdd   sky130_fd_pr__pfet_01v8_lvt w=60   l=1    ad=17.4 as=17.4 pd=120.58 ps=120.58
XMinp   outa  in    tail  vdd   sky130_fd_pr__pfet_01v8_lvt w=56   l=1.4  ad=16.24 as=16.24 pd=112.58 ps=112.58
XMinn   outb  vth   tail  vdd   sky130_fd_pr__pfet_01v8_lvt w=56   l=1.4  ad=16.24 as=16.24 pd=112.58 ps=112.58

* ---------------------------------------------------------------- loads
* The cross-coupled pair is 0.6 times the diodes' width, so it raises the
* first stage's gain but has no second stable state of its own. lvt and wide
* for a low Vgs, so the pair stays saturated at an input of 0.25 V.
XMda    outa  outa  vss   vss   sky130_fd_pr__nfet_01v8_lvt w=26.6 l=2    ad=7.71 as=7.71 pd=53.78  ps=53.78
XMdb    outb  outb  vss   vss   sky130_fd_pr__nfet_01v8_lvt w=26.6 l=2    ad=7.71 as=7.71 pd=53.78  ps=53.78
XMxa    outa  outb  vss   vss   sky130_fd_pr__nfet_01v8_lvt w=16   l=2    ad=4.64 as=4.64 pd=32.58  ps=32.58
XMxb    outb  outa  vss   vss   sky130_fd_pr__nfet_01v8_lvt w=16   l=2    ad=4.64 as=4.64 pd=32.58  ps=32.58

* ---------------------------------------------------------------- hysteresis
* A 2 uA sink is steered by the output onto the load of the side that has
* to lose, so the input must pass the threshold by 2 uA over the pair's gm
* either way. Hysteresis from a cross-coupled ratio of 1.14 moved by 4.5 mV
* rms with load mismatch, down to 1.3 mV in one sample.
XMhs    nh    ib    vss   vss   sky130_fd_pr__nfet_01v8     w=2    l=2    ad=0.58 as=0.58 pd=4.58   ps=4.58
XMha    outa  trig  nh    vss   sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29 as=0.29 pd=2.58   ps=2.58
XMhb    outb  n2    nh    vss   sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29 as=0.29 pd=2.58   ps=2.58

* ---------------------------------------------------------------- second stage
* Long devices, because the mirror and sec sit at different drain voltages
* at the trip point and short ones turn that into an offset.
XMoa    mir   outa  vss   vss   sky130_fd_pr__nfet_01v8_lvt w=8.5  l=2.8  ad=2.47 as=2.47 pd=17.58  ps=17.58
XMob    sec   outb  vss   vss   sky130_fd_pr__nfet_01v8_lvt w=8.5  l=2.8  ad=2.47 as=2.47 pd=17.58  ps=17.58
XMpm    mir   mir   vdd   vdd   sky130_fd_pr__pfet_01v8_lvt w=5.7  l=1.4  ad=1.65 as=1.65 pd=12.0   ps=12.0
XMps    sec   mir   vdd   vdd   sky130_fd_pr__pfet_01v8_lvt w=5.7  l=1.4  ad=1.65 as=1.65 pd=12.0   ps=12.0

* ---------------------------------------------------------------- output buffer
XMi1p   n1    sec   vdd   vdd   sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29 as=0.29 pd=2.58   ps=2.58
XMi1n   n1    sec   vss   vss   sky130_fd_pr__nfet_01v8     w=0.5  l=0.15 ad=0.15 as=0.15 pd=1.58   ps=1.58
XMi2p   n2    n1    vdd   vdd   sky130_fd_pr__pfet_01v8     w=2    l=0.15 ad=0.58 as=0.58 pd=4.58   ps=4.58
XMi2n   n2    n1    vss   vss   sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29 as=0.29 pd=2.58   ps=2.58
XMi3p   trig  n2    vdd   vdd   sky130_fd_pr__pfet_01v8     w=4    l=0.15 ad=1.16 as=1.16 pd=8.58   ps=8.58
XMi3n   trig  n2    vss   vss   sky130_fd_pr__nfet_01v8     w=2    l=0.15 ad=0.58 as=0.58 pd=4.58   ps=4.58

* A slow tail leaves sec near the first inverter's threshold for a few
* ns, where a supply edge or the hysteresis switch-over turned the output
* back once. n2 follows sec, so this capacitor kicks sec on across the
* threshold as the output switches, and leaves the trip points alone.
XCkick  n2    sec               sky130_fd_pr__cap_mim_m3_1  w=1   l=1

* ---------------------------------------------------------------- wiring
Cwtrig  trig  vss   20f

.ends disc
