* shipeak range ratio bench
* ------------------------------------------------------------------------
* ratio.spice   high-range over low-range pulse gain
* ------------------------------------------------------------------------
.include spice/sipm.spice
.param  rng=0  npe=5

* ---------------------------------------------------------------- supplies and references
Vdd     vdd    0      {vdd}
Vref    vrefs  0      1.2
Rref    vrefs  vref   1k
Ibias   ibias  0      10u
Vrange  range  0      {rng*vdd}
Vth     vth    0      0.27

* peak detector armed: charge path closed, weak sink on
Vcharge charge 0      {vdd}
Varm    arm    0      {vdd}
Vclear  clear  0      0

* ---------------------------------------------------------------- channel front end
Xbias   vdd 0 ibias vref vcm vsh ib_csa ib_shaper ib_disc ib_peakdet ib_outbuf vdd bias
Xcsa    vdd 0 in co co vcm range ib_csa vdd csa
Xsh     vdd 0 co so so vsh ib_shaper shaper
Xdisc   vdd 0 so vth trig ib_disc disc
Xpkd    vdd 0 so hold hold charge arm clear ib_peakdet peakdet
Xbuf    vdd 0 hold bo bo ib_outbuf outbuf
Cadc    bo     0      2p

* ---------------------------------------------------------------- detector
Xdet    in 0 sipm
Xp      in 0 sipm_pulse npe={npe} t0=30n

.control
save so

* high range, 5 p.e.
op
let vthr = v(so) + 0.02
alter vth dc = vthr
tran 0.5n 600n
meas tran vbase avg v(so) from=10n to=28n
meas tran vpeak max v(so) from=30n to=600n
let gain_high_mv_pe = (vpeak - vbase)*1000/5
set gain_high = "$&gain_high_mv_pe"

* low range, 40 p.e.
alterparam rng=1
alterparam npe=40
reset
op
let vthr = v(so) + 0.02
alter vth dc = vthr
tran 0.5n 600n
meas tran vbase avg v(so) from=10n to=28n
meas tran vpeak max v(so) from=30n to=600n
let gain_low_mv_pe = (vpeak - vbase)*1000/40

let ratio = $gain_high/gain_low_mv_pe
echo "gain_high_mv_pe = $gain_high"
echo "gain_low_mv_pe = $&gain_low_mv_pe"
echo "ratio = $&ratio"
.endc
.end
