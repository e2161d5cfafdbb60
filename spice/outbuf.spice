* shipeak output buffer
* ------------------------------------------------------------------------
* outbuf.spice   unity-gain Miller buffer for the ADC sample capacitor
* ------------------------------------------------------------------------

.subckt outbuf vdd vss in out fb ib

* ---------------------------------------------------------------- bias
* ib diode and a 10 uA copy into the PMOS diode
XMnb   ib    ib    vss   vss   sky130_fd_pr__nfet_01v8     w=2    l=1    ad=0.58  as=0.58  pd=4.58  ps=4.58
XMnm   vbp   ib    vss   vss   sky130_fd_pr__nfet_01v8     w=2    l=1    ad=0.58  as=0.58  pd=4.58  ps=4.58
XMpb   vbp   vbp   vdd   vdd   sky130_fd_pr__pfet_01v8     w=8    l=1    ad=2.32  as=2.32  pd=16.58 ps=16.58

* vbp held to vdd, so supply ripple leaves the load's Vsg alone
XCbp   vbp   vdd         sky130_fd_pr__cap_mim_m3_1  w=16   l=16

* ---------------------------------------------------------------- input stage
* 40 uA tail, four diode units
XMpt   tail  vbp   vdd   vdd   sky130_fd_pr__pfet_01v8     w=8    l=1    ad=2.32  as=2.32  pd=16.58 ps=16.58 m=4

* Bodies on vdd raise |vgs| most at the low end, where the mirror needs room,
* and least at 0.75 V from 1.62 V. The pair is 0.6 um long for gain and
* 24 um wide for the tail's headroom at 0.75 V. Keep its gate area small,
* because the tail follows vdd through the body effect and the gate
* couples that ripple into the hold node.
XMp1   n1    in    tail  vdd   sky130_fd_pr__pfet_01v8_lvt w=24   l=0.6  ad=6.96  as=6.96  pd=48.58 ps=48.58
XMp2   nd    fb    tail  vdd   sky130_fd_pr__pfet_01v8_lvt w=24   l=0.6  ad=6.96  as=6.96  pd=48.58 ps=48.58

* Wide lvt mirror for a low first-stage level, so the pair stays saturated
* from 0.21 V up at fs, 70 C, 1.62 V. The 0.6 um adds second-stage gain
* through XMcs.
XMn1   nd    nd    vss   vss   sky130_fd_pr__nfet_01v8_lvt w=64   l=0.6  ad=18.56 as=18.56 pd=128.58 ps=128.58
XMn2   n1    nd    vss   vss   sky130_fd_pr__nfet_01v8_lvt w=64   l=0.6  ad=18.56 as=18.56 pd=128.58 ps=128.58

* ---------------------------------------------------------------- output stage
* XMcs has ten times the mirror width at 200 uA, for no systematic offset.
* Short load units keep the drain junction to vdd small.
XMcs   out   n1    vss   vss   sky130_fd_pr__nfet_01v8_lvt w=64   l=0.6  ad=18.56 as=18.56 pd=128.58 ps=128.58 m=10
XMpl   out   vbp   vdd   vdd   sky130_fd_pr__pfet_01v8     w=4    l=0.5  ad=1.16  as=1.16  pd=8.58  ps=8.58  m=13

* ---------------------------------------------------------------- compensation
* Rz above 1/gm of XMcs puts the zero in the left half plane
XRz    n1    nz    vss   sky130_fd_pr__res_high_po   w=1    l=4
XCc    nz    out         sky130_fd_pr__cap_mim_m3_1  w=24   l=24

* ---------------------------------------------------------------- wiring
Cwin   in    vss   10f
Cwout  out   vss   20f

.ends outbuf
