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

* ---------------------------------------------------------------- input stage
* 40 uA tail, four diode units
XMpt   tail  vbp   vdd   vdd   sky130_fd_pr__pfet_01v8     w=8    l=1    ad=2.32  as=2.32  pd=16.58 ps=16.58 m=4

* Bodies on vdd raise |vgs| most at the low end, where the mirror needs room,
* and least at 0.75 V from 1.62 V.
XMp1   n1    in    tail  vdd   sky130_fd_pr__pfet_01v8_lvt w=16   l=0.5  ad=4.64  as=4.64  pd=32.58 ps=32.58
XMp2   nd    fb    tail  vdd   sky130_fd_pr__pfet_01v8_lvt w=16   l=0.5  ad=4.64  as=4.64  pd=32.58 ps=32.58

* lvt mirror for a low first-stage level
XMn1   nd    nd    vss   vss   sky130_fd_pr__nfet_01v8_lvt w=12   l=0.5  ad=3.48  as=3.48  pd=24.58 ps=24.58
XMn2   n1    nd    vss   vss   sky130_fd_pr__nfet_01v8_lvt w=12   l=0.5  ad=3.48  as=3.48  pd=24.58 ps=24.58

* ---------------------------------------------------------------- output stage
* XMcs has ten times the mirror width at 200 uA, for no systematic offset.
* Short load units keep the drain junction to vdd small, which sets most of
* the supply ripple at out.
XMcs   out   n1    vss   vss   sky130_fd_pr__nfet_01v8_lvt w=12   l=0.5  ad=3.48  as=3.48  pd=24.58 ps=24.58 m=10
XMpl   out   vbp   vdd   vdd   sky130_fd_pr__pfet_01v8     w=4    l=0.5  ad=1.16  as=1.16  pd=8.58  ps=8.58  m=13

* ---------------------------------------------------------------- compensation
* Rz above 1/gm of XMcs puts the zero in the left half plane
XRz    n1    nz    vss   sky130_fd_pr__res_high_po   w=1    l=4
XCc    nz    out         sky130_fd_pr__cap_mim_m3_1  w=24   l=24

* ---------------------------------------------------------------- wiring
Cwin   in    vss   10f
Cwout  out   vss   20f

.ends outbuf
