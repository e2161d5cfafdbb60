* shipeak bias block
* ------------------------------------------------------------------------
* bias.spice   bias mirrors and filtered reference taps
* ------------------------------------------------------------------------

.subckt bias vdd vss ibias vref vcm vsh ib_csa ib_shaper ib_disc ib_peakdet ib_outbuf rst_n

* ---------------------------------------------------------------- reference branch
* The cascode gate sits one resistor drop (about 0.2 V) below the mirror gate,
* so every mirror device runs at the Vsd of the reference and the outputs keep
* 0.6 V of compliance at 1.62 V. Long-channel pfet_01v8 needs 1.2 V of Vsg at
* 10 uA, so the lvt device is used throughout.
XMref   xref       pgate vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMrefc  pgate      ibias xref vdd  sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XRcasc  pgate      ibias vss       sky130_fd_pr__res_high_po   w=1  l=60

* ---------------------------------------------------------------- output mirrors
* mirrors at L = 2 um for matching, cascodes at W/L = 20 for a small Vdsat
XMcsa   xcsa       pgate vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMcsac  ib_csa     ibias xcsa vdd  sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMsha   xsha       pgate vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMshac  ib_shaper  ibias xsha vdd  sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMdis   xdis       pgate vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMdisc  ib_disc    ibias xdis vdd  sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMpkd   xpkd       pgate vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMpkdc  ib_peakdet ibias xpkd vdd  sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMobf   xobf       pgate vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMobfc  ib_outbuf  ibias xobf vdd  sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* ---------------------------------------------------------------- reference ladder
* Sections are sized with the 1 kOhm source of vref counted in, 120 kOhm in all.
XRtop   vref       tapcm vss       sky130_fd_pr__res_high_po   w=1  l=68.8
XRmid   tapcm      tapsh vss       sky130_fd_pr__res_high_po   w=1  l=82.0
XRbot   tapsh      vss   vss       sky130_fd_pr__res_high_po   w=1  l=92.2

* ---------------------------------------------------------------- vcm filter
* 2.4 MOhm and 13.5 pF, 32 us. vcm reaches the CSA output with a noise gain
* of 84, and the tap noise left in the shaper band falls with R*C^2, so the
* capacitor is made large rather than the resistor.
XRfcm1  tapcm      fcm1  vss       sky130_fd_pr__res_high_po   w=0.35 l=400
XRfcm2  fcm1       fcm2  vss       sky130_fd_pr__res_high_po   w=0.35 l=400
XRfcm3  fcm2       fcm3  vss       sky130_fd_pr__res_high_po   w=0.35 l=400
XRfcm4  fcm3       fcm4  vss       sky130_fd_pr__res_high_po   w=0.35 l=400
XRfcm5  fcm4       fcm5  vss       sky130_fd_pr__res_high_po   w=0.35 l=400
XRfcm6  fcm5       vcm   vss       sky130_fd_pr__res_high_po   w=0.35 l=400
XCcm1   vcm        vss             sky130_fd_pr__cap_mim_m3_1  w=29 l=29
XCcm2   vcm        vss             sky130_fd_pr__cap_mim_m3_1  w=29 l=29
XCcm3   vcm        vss             sky130_fd_pr__cap_mim_m3_1  w=29 l=29
XCcm4   vcm        vss             sky130_fd_pr__cap_mim_m3_1  w=29 l=29
XCcm5   vcm        vss             sky130_fd_pr__cap_mim_m3_1  w=29 l=29
XCcm6   vcm        vss             sky130_fd_pr__cap_mim_m3_1  w=29 l=29
XCcm7   vcm        vss             sky130_fd_pr__cap_mim_m3_1  w=29 l=29
XCcm8   vcm        vss             sky130_fd_pr__cap_mim_m3_1  w=29 l=29

* ---------------------------------------------------------------- vsh filter
* 2.4 MOhm and 6.7 pF, 16 us, 13 us at ff_hot
XRfsh1  tapsh      fsh1  vss       sky130_fd_pr__res_high_po   w=0.35 l=400
XRfsh2  fsh1       fsh2  vss       sky130_fd_pr__res_high_po   w=0.35 l=400
XRfsh3  fsh2       fsh3  vss       sky130_fd_pr__res_high_po   w=0.35 l=400
XRfsh4  fsh3       fsh4  vss       sky130_fd_pr__res_high_po   w=0.35 l=400
XRfsh5  fsh4       fsh5  vss       sky130_fd_pr__res_high_po   w=0.35 l=400
XRfsh6  fsh5       vsh   vss       sky130_fd_pr__res_high_po   w=0.35 l=400
XCsh1   vsh        vss             sky130_fd_pr__cap_mim_m3_1  w=29 l=29
XCsh2   vsh        vss             sky130_fd_pr__cap_mim_m3_1  w=29 l=29
XCsh3   vsh        vss             sky130_fd_pr__cap_mim_m3_1  w=29 l=29
XCsh4   vsh        vss             sky130_fd_pr__cap_mim_m3_1  w=29 l=29

* ---------------------------------------------------------------- start-up
* While rst_n is low the filter resistors are bypassed, so vcm and vsh
* charge from the ladder through the switches, where the vcm filter with
* the preamplifier's decoupling would take about 80 us. Tap and filter sit
* at one voltage once settled, so the open switches carry no current.
* rst_n reaches the switches through 50 kOhm and 2 pF (0.1 us), so the
* 20 ns reset pulses that end an event leave the front end alone.
XRst    rst_n      rst_slow vss    sky130_fd_pr__res_high_po   w=0.35 l=50
XCst    rst_slow   vss             sky130_fd_pr__cap_mim_m3_1  w=31.6 l=31.6
XMstp   start      rst_slow vdd vdd sky130_fd_pr__pfet_01v8    w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMstn   start      rst_slow vss vss sky130_fd_pr__nfet_01v8    w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMsbp   startb     start vdd  vdd  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMsbn   startb     start vss  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* Any charge the switches leave on vcm reaches the preamplifier output with
* its noise gain of about 80, so they are kept narrow. At 15 kOhm (0.7 V
* from a 1.62 V gate) each adds half the ladder's 30 kOhm to the start-up.
XMbcm   tapcm      start vcm  vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* At 0.85 V from a 1.62 V gate the NMOS alone was near 60 kOhm at ss_cold,
* and vcm was still 38 mV low when rst_n rose, so an lvt PMOS completes a
* transmission gate. Its channel charge has the opposite sign.
XMbcmp  tapcm      startb vcm vdd  sky130_fd_pr__pfet_01v8_lvt w=1   l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMbsh   tapsh      start vsh  vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Dummies on the filter side, driven by startb, take back that charge.
* They are a little over half size, because the tap side is a high
* impedance and most of the channel charge leaves toward the filter.
XMdcm   vcm        startb vcm vss  sky130_fd_pr__nfet_01v8     w=0.6  l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMdcmp  vcm        start vcm  vdd  sky130_fd_pr__pfet_01v8_lvt w=0.6  l=0.35 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMdsh   vsh        startb vsh vss  sky130_fd_pr__nfet_01v8     w=0.6  l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78

* ---------------------------------------------------------------- wiring
Cwcsa   ib_csa     vss   20f
Cwsha   ib_shaper  vss   20f
Cwdis   ib_disc    vss   20f
Cwpkd   ib_peakdet vss   20f
Cwobf   ib_outbuf  vss   20f
Cwcm    vcm        vss   20f
Cwsh    vsh        vss   20f

.ends bias
