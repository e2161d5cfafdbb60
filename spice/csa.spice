* shipeak charge-sensitive preamplifier
* ------------------------------------------------------------------------
* csa.spice   charge-sensitive preamplifier, two ranges
* ------------------------------------------------------------------------

.subckt csa vdd vss in out fb vcm range ib rst_n

* ---------------------------------------------------------------- bias
XMnref  ib    ib    vss   vss   sky130_fd_pr__nfet_01v8     w=16    l=4            ad=4.64   as=4.64   pd=32.58   ps=32.58
XMntail ntail ib    vss   vss   sky130_fd_pr__nfet_01v8     w=32    l=4            ad=9.28   as=9.28   pd=64.58   ps=64.58
XMpdt   ntail ntail vdd   vdd   sky130_fd_pr__pfet_01v8     w=10    l=1            ad=2.9    as=2.9    pd=20.58   ps=20.58
XMnpc   npc   ib    vss   vss   sky130_fd_pr__nfet_01v8     w=16    l=4            ad=4.64   as=4.64   pd=32.58   ps=32.58
XMpdc   npc   npc   vdd   vdd   sky130_fd_pr__pfet_01v8     w=1     l=1            ad=0.29   as=0.29   pd=2.58    ps=2.58
XMpnc   nnc   ntail vdd   vdd   sky130_fd_pr__pfet_01v8     w=5     l=1            ad=1.45   as=1.45   pd=10.58   ps=10.58
XMndc   nnc   nnc   vss   vss   sky130_fd_pr__nfet_01v8     w=1     l=3            ad=0.29   as=0.29   pd=2.58    ps=2.58
XMpgc   vgc   ntail vdd   vdd   sky130_fd_pr__pfet_01v8     w=5     l=1            ad=1.45   as=1.45   pd=10.58   ps=10.58
XMngc   vgc   vgc   vss   vss   sky130_fd_pr__nfet_01v8_lvt w=80    l=0.5          ad=23.2   as=23.2   pd=160.58  ps=160.58

* The tail's gate is filtered, because the 20 uA diode's noise, mirrored
* 150 times, otherwise reaches the pair through its unequal gate loads.
* While rst_n is low the filter is bypassed for start-up.
XRtf    ntail ntf   vss         sky130_fd_pr__res_high_po   w=0.35 l=1000
XCtf1   vdd   ntf               sky130_fd_pr__cap_mim_m3_1  w=50   l=50
XMtfb   ntail start ntf   vss   sky130_fd_pr__nfet_01v8     w=1     l=0.15         ad=0.29   as=0.29   pd=2.58    ps=2.58

* sink reference, degenerated like the sinks, 39 uA
XMpsr   nsk   ntail vdd   vdd   sky130_fd_pr__pfet_01v8     w=20    l=1            ad=5.8    as=5.8    pd=40.58   ps=40.58
XMnsr   nsk   nsk   sr    vss   sky130_fd_pr__nfet_01v8     w=33    l=2            ad=9.57   as=9.57   pd=66.58   ps=66.58
XRsr    sr    vss   vss         sky130_fd_pr__res_high_po   w=1    l=13.0

* bias decoupling, referred to the rail each gate belongs to
XCpc    vdd   npc               sky130_fd_pr__cap_mim_m3_1  w=10   l=10
XCnc    nnc   vss               sky130_fd_pr__cap_mim_m3_1  w=10   l=10
XCsink  nsk   vss               sky130_fd_pr__cap_mim_m3_1  w=10   l=10
XCgc    vgc   vss               sky130_fd_pr__cap_mim_m3_1  w=30   l=30

* ---------------------------------------------------------------- input pair
* 2.85 mA tail. 1.43 mA a side gives 25 mS against the detector's 320 pF,
* a 31 ns rise, and the pair sits in moderate inversion for gm/Id.
XMtail  tail  ntf   vdd   vdd   sky130_fd_pr__pfet_01v8     w=1500  l=1     nf=30  ad=435    as=435    pd=3017.4  ps=3017.4
XM1     d1    in    tail  tail  sky130_fd_pr__pfet_01v8_lvt w=14000 l=0.35  nf=280 ad=4060   as=4060   pd=28162.4 ps=28162.4
XM2     d2    vcm   tail  tail  sky130_fd_pr__pfet_01v8_lvt w=14000 l=0.35  nf=280 ad=4060   as=4060   pd=28162.4 ps=28162.4

* The pair's own output resistance is only a few kOhm, so each drain is
* cascoded. Both devices are lvt with the body on the source, so the pair
* keeps a Vsd near vcm - vgc over the corners.
XM1c    fold1 vgc   d1    d1    sky130_fd_pr__pfet_01v8_lvt w=3000  l=0.35  nf=60  ad=870    as=870    pd=6034.8  ps=6034.8
XM2c    fold2 vgc   d2    d2    sky130_fd_pr__pfet_01v8_lvt w=3000  l=0.35  nf=60  ad=870    as=870    pd=6034.8  ps=6034.8

* ---------------------------------------------------------------- vcm decoupling
* XM2's gate is comparable to the reference filter, so twelve local units
* hold vcm at the pair, where the tail would otherwise move it.
XCcm1     vcm   vss               sky130_fd_pr__cap_mim_m3_1  w=29   l=29
XCcm2     vcm   vss               sky130_fd_pr__cap_mim_m3_1  w=29   l=29
XCcm3     vcm   vss               sky130_fd_pr__cap_mim_m3_1  w=29   l=29
XCcm4     vcm   vss               sky130_fd_pr__cap_mim_m3_1  w=29   l=29
XCcm5     vcm   vss               sky130_fd_pr__cap_mim_m3_1  w=29   l=29
XCcm6     vcm   vss               sky130_fd_pr__cap_mim_m3_1  w=29   l=29
XCcm7     vcm   vss               sky130_fd_pr__cap_mim_m3_1  w=29   l=29
XCcm8     vcm   vss               sky130_fd_pr__cap_mim_m3_1  w=29   l=29
XCcm9     vcm   vss               sky130_fd_pr__cap_mim_m3_1  w=29   l=29
XCcm10    vcm   vss               sky130_fd_pr__cap_mim_m3_1  w=29   l=29
XCcm11    vcm   vss               sky130_fd_pr__cap_mim_m3_1  w=29   l=29
XCcm12    vcm   vss               sky130_fd_pr__cap_mim_m3_1  w=29   l=29

* ---------------------------------------------------------------- folded cascode
* Sinks of 1.64 mA over 107 Ohm (0.18 V), so that their noise current is
* set mostly by the resistor rather than by the device's gm. The branches
* carry the 0.21 mA left over from the pair, a small difference of two
* large currents, so XRsr is the sinks' resistance times the width ratio.
XMsink1 fold1 nsk   s1    vss   sky130_fd_pr__nfet_01v8     w=1400  l=2     nf=40  ad=406    as=406    pd=2823.2  ps=2823.2
XMsink2 fold2 nsk   s2    vss   sky130_fd_pr__nfet_01v8     w=1400  l=2     nf=40  ad=406    as=406    pd=2823.2  ps=2823.2
XRs1a   s1    vss   vss         sky130_fd_pr__res_high_po   w=5.73 l=2.5
XRs1b   s1    vss   vss         sky130_fd_pr__res_high_po   w=5.73 l=2.5
XRs2a   s2    vss   vss         sky130_fd_pr__res_high_po   w=5.73 l=2.5
XRs2b   s2    vss   vss         sky130_fd_pr__res_high_po   w=5.73 l=2.5
XMnc1   out   nnc   fold1 vss   sky130_fd_pr__nfet_01v8     w=240   l=1     nf=12  ad=69.6   as=69.6   pd=486.96  ps=486.96
XMnc2   mir   nnc   fold2 vss   sky130_fd_pr__nfet_01v8     w=240   l=1     nf=12  ad=69.6   as=69.6   pd=486.96  ps=486.96
XMpc1   out   npc   top1  vdd   sky130_fd_pr__pfet_01v8     w=60    l=0.5   nf=3   ad=17.4   as=17.4   pd=121.74  ps=121.74
XMpc2   mir   npc   top2  vdd   sky130_fd_pr__pfet_01v8     w=60    l=0.5   nf=3   ad=17.4   as=17.4   pd=121.74  ps=121.74
XMtop1  top1  mir   vdd   vdd   sky130_fd_pr__pfet_01v8     w=240   l=0.5   nf=12  ad=69.6   as=69.6   pd=486.96  ps=486.96
XMtop2  top2  mir   vdd   vdd   sky130_fd_pr__pfet_01v8     w=240   l=0.5   nf=12  ad=69.6   as=69.6   pd=486.96  ps=486.96

* ---------------------------------------------------------------- feedback, high range
XCf0a   in    fb               sky130_fd_pr__cap_mim_m3_1  w=25.7 l=25.7
XCf0b   in    fb               sky130_fd_pr__cap_mim_m3_1  w=25.7 l=25.7
XCf0c   in    fb               sky130_fd_pr__cap_mim_m3_1  w=25.7 l=25.7
XRf0    in    fb   vss         sky130_fd_pr__res_high_po   w=1    l=383

* ---------------------------------------------------------------- range units
* Each unit keeps its input plate on the virtual ground and is switched at
* its output end, so an open unit only adds input capacitance.
XCf1a   in    x1                sky130_fd_pr__cap_mim_m3_1  w=25.7 l=25.7
XCf1b   in    x1                sky130_fd_pr__cap_mim_m3_1  w=25.7 l=25.7
XCf1c   in    x1                sky130_fd_pr__cap_mim_m3_1  w=25.7 l=25.7
XRf1    in    x1    vss         sky130_fd_pr__res_high_po   w=1    l=383
XMs1    x1    gsw   fb   vss   sky130_fd_pr__nfet_01v8_lvt w=12   l=0.15 ad=3.48  as=3.48  pd=24.58  ps=24.58

XCf2a   in    x2                sky130_fd_pr__cap_mim_m3_1  w=25.7 l=25.7
XCf2b   in    x2                sky130_fd_pr__cap_mim_m3_1  w=25.7 l=25.7
XCf2c   in    x2                sky130_fd_pr__cap_mim_m3_1  w=25.7 l=25.7
XRf2    in    x2    vss         sky130_fd_pr__res_high_po   w=1    l=383
XMs2    x2    gsw   fb   vss   sky130_fd_pr__nfet_01v8_lvt w=12   l=0.15 ad=3.48  as=3.48  pd=24.58  ps=24.58

XCf3a   in    x3                sky130_fd_pr__cap_mim_m3_1  w=25.7 l=25.7
XCf3b   in    x3                sky130_fd_pr__cap_mim_m3_1  w=25.7 l=25.7
XCf3c   in    x3                sky130_fd_pr__cap_mim_m3_1  w=25.7 l=25.7
XRf3    in    x3    vss         sky130_fd_pr__res_high_po   w=1    l=383
XMs3    x3    gsw   fb   vss   sky130_fd_pr__nfet_01v8_lvt w=12   l=0.15 ad=3.48  as=3.48  pd=24.58  ps=24.58

XCf4a   in    x4                sky130_fd_pr__cap_mim_m3_1  w=25.7 l=25.7
XCf4b   in    x4                sky130_fd_pr__cap_mim_m3_1  w=25.7 l=25.7
XCf4c   in    x4                sky130_fd_pr__cap_mim_m3_1  w=25.7 l=25.7
XRf4    in    x4    vss         sky130_fd_pr__res_high_po   w=1    l=383
XMs4    x4    gsw   fb   vss   sky130_fd_pr__nfet_01v8_lvt w=12   l=0.15 ad=3.48  as=3.48  pd=24.58  ps=24.58

XCf5a   in    x5                sky130_fd_pr__cap_mim_m3_1  w=25.7 l=25.7
XCf5b   in    x5                sky130_fd_pr__cap_mim_m3_1  w=25.7 l=25.7
XCf5c   in    x5                sky130_fd_pr__cap_mim_m3_1  w=25.7 l=25.7
XRf5    in    x5    vss         sky130_fd_pr__res_high_po   w=1    l=383
XMs5    x5    gsw   fb   vss   sky130_fd_pr__nfet_01v8_lvt w=12   l=0.15 ad=3.48  as=3.48  pd=24.58  ps=24.58

XCf6a   in    x6                sky130_fd_pr__cap_mim_m3_1  w=25.7 l=25.7
XCf6b   in    x6                sky130_fd_pr__cap_mim_m3_1  w=25.7 l=25.7
XCf6c   in    x6                sky130_fd_pr__cap_mim_m3_1  w=25.7 l=25.7
XRf6    in    x6    vss         sky130_fd_pr__res_high_po   w=1    l=383
XMs6    x6    gsw   fb   vss   sky130_fd_pr__nfet_01v8_lvt w=12   l=0.15 ad=3.48  as=3.48  pd=24.58  ps=24.58

XCf7a   in    x7                sky130_fd_pr__cap_mim_m3_1  w=25.7 l=25.7
XCf7b   in    x7                sky130_fd_pr__cap_mim_m3_1  w=25.7 l=25.7
XCf7c   in    x7                sky130_fd_pr__cap_mim_m3_1  w=25.7 l=25.7
XRf7    in    x7    vss         sky130_fd_pr__res_high_po   w=1    l=383
XMs7    x7    gsw   fb   vss   sky130_fd_pr__nfet_01v8_lvt w=12   l=0.15 ad=3.48  as=3.48  pd=24.58  ps=24.58

* ---------------------------------------------------------------- range logic
XMri_p  rangeb range vdd  vdd   sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58   ps=2.58
XMri_n  rangeb range vss  vss   sky130_fd_pr__nfet_01v8     w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58   ps=1.58
XMrd_p  gsw   rangeb vdd  vdd   sky130_fd_pr__pfet_01v8     w=2    l=0.15 ad=0.58  as=0.58  pd=4.58   ps=4.58
XMrd_n  gsw   rangeb vss  vss   sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58   ps=2.58

* ---------------------------------------------------------------- start-up reset
* While rst_n is low the output is shorted to the input, so the amplifier
* charges the detector's 320 pF to vcm itself. Through Rf alone that takes
* about 25 us, with the output at the rail. A transmission gate, because
* an NMOS alone barely conducts at 0.85 V from 1.62 V at ss_cold. Its PMOS
* is an lvt device, because a standard one there left the 370 pF input to
* follow vcm through about 50 kOhm. Released, each gate sits 0.4 V or more
* beyond both terminals.
* rst_n comes through 50 kOhm and 2 pF (0.1 us) and two inverters, so
* the 20 ns reset pulses that end an event never close the gate. Closed
* late in an event's tail, it would dump Cf's charge into the shaper.
XRst    rst_n start_rc vss      sky130_fd_pr__res_high_po   w=0.35 l=50
XCst    start_rc vss            sky130_fd_pr__cap_mim_m3_1  w=31.6 l=31.6
XMst_p  start start_rc vdd vdd  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.24  as=0.24  pd=2.26   ps=2.26
XMst_n  start start_rc vss vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12  as=0.12  pd=1.42   ps=1.42
XMsb_p  startb start vdd  vdd   sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.24  as=0.24  pd=2.26   ps=2.26
XMsb_n  startb start vss  vss   sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12  as=0.12  pd=1.42   ps=1.42
XMrst_n in    start  fb  vss   sky130_fd_pr__nfet_01v8     w=2    l=0.15 ad=0.58  as=0.58  pd=4.58   ps=4.58
XMrst_p in    startb fb  vdd   sky130_fd_pr__pfet_01v8_lvt w=4    l=0.35 ad=1.16  as=1.16  pd=8.58   ps=8.58
* Half-size dummies on the input, driven by the opposite phase, take back
* the channel and overlap charge that each device leaves there as it opens.
XMdum_n in    startb in   vss   sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58   ps=2.58
XMdum_p in    start  in   vdd   sky130_fd_pr__pfet_01v8_lvt w=2    l=0.35 ad=0.58  as=0.58  pd=4.58   ps=4.58

* ---------------------------------------------------------------- overload recovery
* Past full scale the output sits at its floor and only Rf drains the
* detector's charge, 25 to 40 us after 100 times full scale. The latch
* switches the clamp's gate to in, so that XMclamp is a diode from in to
* fb through which the output sinks the overload. A diode needs no
* control loop, and Cf keeps its charge when the latch opens, so the
* output returns with RfCf, which the shaper cancels.
* Levels of in - fb, which follow the rest level (tt, ss_cold, ff_hot,
* sf_cold at vcm 0.70 V, 15 mV higher at 0.80 V):
*   full scale, 12.5 p.e. high or 100 p.e. low   0.28 to 0.31 V
*   latch closes (XMon)                          0.50 to 0.55 V
*   latch opens (XMon and XMoff)                 0.39 to 0.45 V
* The closing level is lowest, 0.47 V, at ff, 70 C and 1.62 V.
* Below the closing level in leaks 1.4 to 12 pA of junction current into
* the section, the same at rest and at full scale.
XMpull   sense      vss        vdd        vdd  sky130_fd_pr__pfet_01v8     w=0.42 l=8    ad=0.12  as=0.12  pd=1.42   ps=1.42
XMon     sense      in         fb         vss  sky130_fd_pr__nfet_01v8_lvt w=4    l=0.5  ad=1.16  as=1.16  pd=8.58   ps=8.58
* XMoff's source is switched, not its drain, because with the source on
* fb its channel would add up to 90 fF across Cf near full scale.
XMoff    sense      in         held       vss  sky130_fd_pr__nfet_01v8_lvt w=40   l=0.5  nf=4 ad=11.6  as=11.6  pd=81.2   ps=81.2
XMhold   held       overload   fb         vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58   ps=2.58
XMinv1p  overload   sense      vdd        vdd  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.24  as=0.24  pd=2.26   ps=2.26
XMinv1n  overload   sense      vss        vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12  as=0.12  pd=1.42   ps=1.42
XMinv2p  overload_b overload   vdd        vdd  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.24  as=0.24  pd=2.26   ps=2.26
XMinv2n  overload_b overload   vss        vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12  as=0.12  pd=1.42   ps=1.42
XMpass   in         overload   clamp_gate vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58   ps=2.58
XMdrop   clamp_gate overload_b vss        vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58   ps=2.58
* 10 um, so that in - fb reaches the latch's opening level only once the
* detector's current has nearly gone. At 40 um the latch opened 0.65 us
* after 100 times full scale at ss_cold, the rest of the pulse then came
* through as a second pulse of several p.e., and trig fired again.
XMclamp  in         clamp_gate fb         vss  sky130_fd_pr__nfet_01v8_lvt w=10   l=0.5  ad=2.9   as=2.9   pd=20.58  ps=20.58

* ---------------------------------------------------------------- wiring
Cwin    in    vss   50f
Cwout   out   vss   20f
Cwgsw   gsw   vss   20f

.ends csa
