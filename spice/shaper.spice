* shipeak CR-RC shaper
* ------------------------------------------------------------------------
* shaper.spice   inverting CR-RC shaper, preamplifier tail cancelled
* ------------------------------------------------------------------------

.subckt shaper vdd vss in out fb vsh ib

* ---------------------------------------------------------------- bias
XMnref  ib    ib    vss   vss   sky130_fd_pr__nfet_01v8     w=4    l=2    ad=1.16  as=1.16  pd=8.58   ps=8.58
XMnp    pb    ib    vss   vss   sky130_fd_pr__nfet_01v8     w=8    l=2    ad=2.32  as=2.32  pd=16.58  ps=16.58
XMpd    pb    pb    vdd   vdd   sky130_fd_pr__pfet_01v8     w=4    l=1    ad=1.16  as=1.16  pd=8.58   ps=8.58

* The PMOS gates are held to vdd so that supply ripple leaves their Vsg alone.
XCpb    vdd   pb                sky130_fd_pr__cap_mim_m3_1  w=10   l=10

* ---------------------------------------------------------------- input stage
* 115 uA tail. The lvt loads are wide for a low Vgs, so the pair keeps
* its Vsd at a 0.45 V input at ff_hot, where the loads' diodes sat too
* high. With slow PMOS and fast NMOS at 70 C and 1.62 V it is still just
* in triode.
XMtail  tail  pb    vdd   vdd   sky130_fd_pr__pfet_01v8     w=24    l=1            ad=6.96   as=6.96   pd=48.58   ps=48.58
XM1     n1    sum   tail  tail  sky130_fd_pr__pfet_01v8_lvt w=60    l=0.5   nf=2   ad=17.4   as=17.4   pd=121.16  ps=121.16
XM2     n2    vsh   tail  tail  sky130_fd_pr__pfet_01v8_lvt w=60    l=0.5   nf=2   ad=17.4   as=17.4   pd=121.16  ps=121.16
XM3     n1    n1    vss   vss   sky130_fd_pr__nfet_01v8_lvt w=15    l=0.5          ad=4.35   as=4.35   pd=30.58   ps=30.58
XM4     n2    n1    vss   vss   sky130_fd_pr__nfet_01v8_lvt w=15    l=0.5          ad=4.35   as=4.35   pd=30.58   ps=30.58

* ---------------------------------------------------------------- output stage
* The loop's noise gain is Cd/Cf2, about 12, so the Miller amplifier is
* made fast (a gain-bandwidth near 450 MHz) to add little to the 24 ns
* poles, and its phase margin stays wide.
XM5     out   n2    vss   vss   sky130_fd_pr__nfet_01v8_lvt w=120   l=0.5   nf=4   ad=34.8   as=34.8   pd=242.32  ps=242.32
XM6     out   pb    vdd   vdd   sky130_fd_pr__pfet_01v8     w=96    l=1     nf=4   ad=27.84  as=27.84  pd=194.32  ps=194.32
XCc     n2    cz                sky130_fd_pr__cap_mim_m3_1  w=11.2 l=11.2
XRz     cz    out   vss         sky130_fd_pr__res_high_po   w=1    l=1

* ---------------------------------------------------------------- input network
* Rpz Cd equals the preamplifier's Rf Cf (500 ns), which cancels its tail,
* and (Rs || Rpz) Cd = Rf2 Cf2 = 24 ns. Rf2 / (Rs + Rpz) = 0.5 sets the
* baseline from vsh and vcm. A low Rs keeps its own noise current small
* against the signal's, at the cost of about 3% of range ratio through
* the preamplifier's output resistance. The SiPM's 150 ns decay is left
* uncancelled, because a zero on it lifts the preamplifier's white noise
* several times.
* Rs 31.5 kOhm, Cd 0.80 pF, Rpz 625 kOhm, Rf2 328 kOhm, Cf2 73 fF at tt
XRs     in    nd    vss         sky130_fd_pr__res_high_po   w=0.35 l=31.4
XCd     nd    sum               sky130_fd_pr__cap_mim_m3_1  w=20.00 l=20.00
XRpz    nd    sum   vss         sky130_fd_pr__res_high_po   w=0.35 l=623.3

* ---------------------------------------------------------------- feedback
XRf     sum   fb    vss         sky130_fd_pr__res_high_po   w=0.35 l=327.4
XCf     sum   fb                sky130_fd_pr__cap_mim_m3_1  w=6.05 l=6.05

* ---------------------------------------------------------------- wiring
Cwsum   sum   vss   5f
Cwout   out   vss   20f

.ends shaper
