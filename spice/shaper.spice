* shipeak CR-RC shaper
* ------------------------------------------------------------------------
* shaper.spice   inverting shaper, preamplifier and SiPM tails cancelled
* ------------------------------------------------------------------------

.subckt shaper vdd vss in out fb vsh ib

* ---------------------------------------------------------------- bias
XMnref  ib    ib    vss   vss   sky130_fd_pr__nfet_01v8     w=4    l=2    ad=1.16  as=1.16  pd=8.58   ps=8.58
XMnp    pb    ib    vss   vss   sky130_fd_pr__nfet_01v8     w=8    l=2    ad=2.32  as=2.32  pd=16.58  ps=16.58
XMpd    pb    pb    vdd   vdd   sky130_fd_pr__pfet_01v8     w=4    l=1    ad=1.16  as=1.16  pd=8.58   ps=8.58

* The PMOS gates are held to vdd so that supply ripple leaves their Vsg alone.
XCpb    vdd   pb                sky130_fd_pr__cap_mim_m3_1  w=10   l=10

* ---------------------------------------------------------------- input stage
XMtail  tail  pb    vdd   vdd   sky130_fd_pr__pfet_01v8     w=8    l=1    ad=2.32  as=2.32  pd=16.58  ps=16.58
XM1     n1    sum   tail  tail  sky130_fd_pr__pfet_01v8_lvt w=20   l=0.5  ad=5.80  as=5.80  pd=40.58  ps=40.58
XM2     n2    vsh   tail  tail  sky130_fd_pr__pfet_01v8_lvt w=20   l=0.5  ad=5.80  as=5.80  pd=40.58  ps=40.58
XM3     n1    n1    vss   vss   sky130_fd_pr__nfet_01v8     w=7.5  l=1    ad=2.18  as=2.18  pd=16.08  ps=16.08
XM4     n2    n1    vss   vss   sky130_fd_pr__nfet_01v8     w=7.5  l=1    ad=2.18  as=2.18  pd=16.08  ps=16.08

* ---------------------------------------------------------------- output stage
* Wide sink for a Vdsat near 0.14 V, so the output still reaches 0.2 V.
XM5     out   n2    vss   vss   sky130_fd_pr__nfet_01v8     w=90   l=1    nf=6  ad=26.1  as=26.1  pd=183.5  ps=183.5
XM6     out   pb    vdd   vdd   sky130_fd_pr__pfet_01v8     w=48   l=1    nf=4  ad=13.9  as=13.9  pd=98.3   ps=98.3
XCc     n2    cz                sky130_fd_pr__cap_mim_m3_1  w=16   l=16
XRz     cz    out   vss         sky130_fd_pr__res_high_po   w=1    l=6

* ---------------------------------------------------------------- input network
* Rpz Cd equals the preamplifier's Rf Cf (500 ns), which cancels its tail.
* Rs 111 kOhm, Cd 0.50 pF, Rpz 1.00 MOhm at tt
XRs     in    nd    vss         sky130_fd_pr__res_high_po   w=0.35 l=110.7
XCd     nd    sum               sky130_fd_pr__cap_mim_m3_1  w=15.73 l=15.73
XRpz    nd    sum   vss         sky130_fd_pr__res_high_po   w=0.35 l=1004

* ---------------------------------------------------------------- feedback T
* The T puts a zero at (Ra || Rb)(Ca + Cb + Csh) = 176 ns on the SiPM's
* 150 ns decay, which otherwise held trig for 900 ns after a full-scale
* pulse. Ra Ca = Rb Cb = 110 ns and (Rs || Rpz) Cd = 49 ns then shape it.
* The zero is set long to centre the residual tail over the RC corners
* (about 21%). Faster poles release trig sooner but cost SNR, because the
* zero also lifts the preamplifier's white noise. (Ra + Rb) / (Rs + Rpz)
* stays at 0.64, the DC gain that sets the 0.25 V baseline from vsh.
* Ra, Rb 355 kOhm, Ca, Cb 309 fF, Csh 371 fF at tt
XRa     sum   mid   vss         sky130_fd_pr__res_high_po   w=0.35 l=355.5
XCa     sum   mid               sky130_fd_pr__cap_mim_m3_1  w=12.29 l=12.29
XRb     mid   fb    vss         sky130_fd_pr__res_high_po   w=0.35 l=355.5
XCb     mid   fb                sky130_fd_pr__cap_mim_m3_1  w=12.29 l=12.29
XCsh    mid   vss               sky130_fd_pr__cap_mim_m3_1  w=13.47 l=13.47

* ---------------------------------------------------------------- wiring
Cwsum   sum   vss   5f
Cwmid   mid   vss   5f
Cwout   out   vss   20f

.ends shaper
