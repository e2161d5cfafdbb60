* shipeak dead time bench
* ------------------------------------------------------------------------
* deadtime.spice   trigger release after full scale, 1 p.e. shape
* ------------------------------------------------------------------------
.include spice/sipm.spice
.param  npe=12.5

* ---------------------------------------------------------------- supplies and references
Vdd     vdd    0      {vdd}
Vref    vrefs  0      1.2
Rref    vrefs  vref   1k
Ibias   ibias  0      10u
Vrange  range  0      0
Vth     vthb   0      0.27
Vramp   vth    vthb   PWL(0 0 1700n 0 2700n -40m 3700n 0)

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
Xp      in 0 sipm_pulse npe={npe} t0=50n

.control
option itl1=500 itl6=200
save so trig vth vdd

* ---------------------------------------------------------------- threshold
* Values that later analyses need are kept in variables, because each
* analysis starts a new plot.
op
let vthr = v(so) + 0.02
let vhalf = v(vdd)/2
let baseline_mv = v(so)*1000
set vthr = "$&vthr"
set vhalf = "$&vhalf"
set baseline_mv = "$&baseline_mv"
alter vth dc = $vthr

* ---------------------------------------------------------------- full scale, 12.5 p.e.
* The release is the last fall of trig before 1.7 us, so a tail that
* fires trig twice reads late. After that, vth is ramped down by 40 mV and
* back at 0.04 mV/ns, so trig switches on a slow input with under 1 mV of
* delay error, and the input over vth at these two edges gives the
* hysteresis.
tran 0.5n 3700n
meas tran fs_base avg v(so) from=20n to=48n
meas tran fs_fall when v(trig)=$vhalf fall=last from=50n to=1700n
meas tran fs_tail find v(so) at=1050n
meas tran fs_peak max v(so) from=50n to=1700n
meas tran so_rise find v(so) when v(trig)=$vhalf rise=1 from=1700n
meas tran th_rise find v(vth) when v(trig)=$vhalf rise=1 from=1700n
meas tran so_fall find v(so) when v(trig)=$vhalf fall=1 from=2700n
meas tran th_fall find v(vth) when v(trig)=$vhalf fall=1 from=2700n
let hysteresis_mv = ((so_rise - th_rise) - (so_fall - th_fall))*1000
set hysteresis_mv = "$&hysteresis_mv"
let trig_release_ns = (fs_fall - 50n)*1e9
let tail_1us_mv = (fs_tail - fs_base)*1000
let t_after = fs_fall + 200n
meas tran fs_after find v(so) at=$&t_after
let release_tail_mv = (fs_after - fs_base)*1000
set trig_release_ns = "$&trig_release_ns"
set tail_1us_mv = "$&tail_1us_mv"
set release_tail_mv = "$&release_tail_mv"
let peak_fs_mv = (fs_peak - fs_base)*1000
set peak_fs_mv = "$&peak_fs_mv"

* ---------------------------------------------------------------- 1 p.e.
alterparam npe=1
reset
op
alter vth dc = $vthr
tran 0.2n 700n
meas tran pe_base avg v(so) from=20n to=48n
meas tran pe_peak max v(so) from=50n to=700n
meas tran pe_time max_at v(so) from=50n to=700n
let peak_1pe_mv = (pe_peak - pe_base)*1000
let peak_time_ns = (pe_time - 50n)*1e9

echo "baseline_mv = $baseline_mv"
echo "hysteresis_mv = $hysteresis_mv"
echo "trig_release_ns = $trig_release_ns"
echo "tail_1us_mv = $tail_1us_mv"
echo "release_tail_mv = $release_tail_mv"
echo "peak_fs_mv = $peak_fs_mv"
echo "peak_1pe_mv = $&peak_1pe_mv"
echo "peak_time_ns = $&peak_time_ns"
.endc
.end
