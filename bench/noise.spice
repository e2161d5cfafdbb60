* shipeak noise bench
* ------------------------------------------------------------------------
* noise.spice   1 p.e. peak over rms noise, contributors, peaking time
* ------------------------------------------------------------------------
.include spice/sipm.spice
.param  rng=0  npe=1  qimp=0

* ---------------------------------------------------------------- supplies and references
Vdd     vdd    0      {vdd}
Vref    vrefs  0      dc 1.2 ac 1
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
* A SiPM pulse of npe, and a charge qimp delivered in 0.5 ns at 50 ns
Xdet    in 0 sipm
Xp      in 0 sipm_pulse npe={npe} t0=50n
Iimp    0 in PULSE(0 {qimp/0.5n} 50n 0.1n 0.1n 0.4n 1)

.control
option itl1=500 itl6=200
op
let base = v(so)
let vthr = base + 0.02
alter vth dc = vthr

* ---------------------------------------------------------------- noise at the shaper output
* 1 kHz to 1 GHz, with each device's integrated share written for the
* contributor list
noise v(so) vref dec 20 1k 1g 1
setplot noise2
let noise_rms_uv = onoise_total*1e6
print all > contributors.txt

* ---------------------------------------------------------------- noise at out, detector tracking
noise v(bo) vref dec 20 1k 1g
setplot noise4
let noise_out_rms_uv = onoise_total*1e6

* ---------------------------------------------------------------- 1 p.e. response
save so bo
tran 0.2n 450n
meas tran vbase avg v(so) from=20n to=48n
meas tran vpeak max v(so) from=50n to=450n
meas tran obase avg v(bo) from=20n to=48n
meas tran opeak max v(bo) from=50n to=450n
let peak_1pe_mv = (vpeak - vbase)*1000
set peak_high_mv = "$&peak_1pe_mv"
let snr_1pe = peak_1pe_mv*1000/noise2.noise_rms_uv
let noise_rms_uv = noise2.noise_rms_uv
let peak_out_1pe_mv = (opeak - obase)*1000
let snr_out_1pe = peak_out_1pe_mv*1000/noise4.noise_out_rms_uv
let noise_out_rms_uv = noise4.noise_out_rms_uv
echo "noise_rms_uv = $&noise_rms_uv"
echo "peak_1pe_mv = $&peak_1pe_mv"
echo "snr_1pe = $&snr_1pe"
echo "noise_out_rms_uv = $&noise_out_rms_uv"
echo "peak_out_1pe_mv = $&peak_out_1pe_mv"
echo "snr_out_1pe = $&snr_out_1pe"

* ---------------------------------------------------------------- peaking time
* From a charge impulse at the preamplifier input to the shaper output's
* peak: 1 p.e. in the high range, 8 p.e. (the same output) in the low.
foreach low 0 1
  alterparam npe = 0
  alterparam rng = $low
  alterparam qimp = {160f*(1 + 7*$low)}
  reset
  save so
  tran 0.1n 300n
  meas tran peak_at max_at v(so) from=50n to=300n
  let peaking = (peak_at - 50n)*1e9
  if $low
    echo "peaking_low_ns = $&peaking"
  else
    echo "peaking_ns = $&peaking"
  end
end

* ---------------------------------------------------------------- nominal range ratio
* 8 p.e. in the low range against the 1 p.e. above, without mismatch
alterparam rng = 1
alterparam npe = 8
alterparam qimp = 0
reset
save so
tran 0.2n 450n
meas tran low_base avg v(so) from=20n to=48n
meas tran low_peak max v(so) from=50n to=450n
let ratio_nominal = $peak_high_mv/((low_peak - low_base)*1000/8)
echo "ratio_nominal = $&ratio_nominal"
.endc
.end
