* shipeak model parameters, preamplifier and shaper
* ------------------------------------------------------------------------
* model_front.spice   gain, peaking time, baseline and noise
* ------------------------------------------------------------------------
* scripts/model.tcl includes this after the corner's header and netlist and
* adds the analyses. The shaper is loaded by the discriminator and the
* armed detector.

.include spice/sipm.spice

.param range = 0
.param npe1 = 0  t1 = 1u
.param npe2 = 0  t2 = 1u
.param npe3 = 0  t3 = 1u
.param npe4 = 0  t4 = 1u

* ---------------------------------------------------------------- supplies and references
Vdd     vdd    0      {vdd}
Vref    vrefs  0      dc 1.2 ac 1
Rref    vrefs  vref   1k
Ibias   ibias  0      10u
Vrange  range  0      {vdd*range}
Vth     vth    0      0.27

* detector armed: charge path closed, weak sink on
Vcharge charge 0      {vdd}
Varm    arm    0      {vdd}
Vclear  clear  0      0

* ---------------------------------------------------------------- front end and loads
Xbias   vdd 0 ibias vref vcm vsh ib_csa ib_shaper ib_disc ib_peakdet ib_outbuf vdd bias
Xcsa    vdd 0 in co co vcm range ib_csa vdd csa
Xsh     vdd 0 co so so vsh ib_shaper shaper
Xdisc   vdd 0 so vth trig ib_disc disc
Xpkd    vdd 0 so hold hold charge arm clear ib_peakdet peakdet
Xbuf    vdd 0 hold bo bo ib_outbuf outbuf
Cadc    bo     0      2p
Cw_sh   so     0      30f

* ---------------------------------------------------------------- detector
Xdet    in 0 sipm
Xp1     in 0 sipm_pulse npe={npe1} t0={t1}
Xp2     in 0 sipm_pulse npe={npe2} t0={t2}
Xp3     in 0 sipm_pulse npe={npe3} t0={t3}
Xp4     in 0 sipm_pulse npe={npe4} t0={t4}
