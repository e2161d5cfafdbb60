* shipeak overload recovery bench, front end in both ranges
* ------------------------------------------------------------------------
* recovery.spice   trig release and preamplifier return after overloads
* ------------------------------------------------------------------------
.include spice/sipm.spice
.param  rng=0  npe=125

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
Xp      in 0 sipm_pulse npe={npe} t0=50n

.control
option itl1=500 itl6=200

* ---------------------------------------------------------------- overloads
* 10 and 100 times full scale in each range: 125 and 1250 p.e. high,
* 1000 and 10000 p.e. low. The release is trig's last fall, and the
* preamplifier's return its last time 5 mV or more from rest, both timed
* from the pulse. A run whose trig is still high at its end fails.
foreach low 0 1
  foreach times 10 100
    let charge = $times*12.5*(1 + 7*$low)
    set charge = "$&charge"
    alterparam rng = $low
    alterparam npe = $charge
    reset
    op
    let rest_v = v(co)
    let half_v = v(vdd)/2
    let vth_v = v(so) + 0.02
    set rest = "$&rest_v"
    set half = "$&half_v"
    alter vth dc = $&vth_v
    save co trig
    tran 1n 12u 0 2n
    let away = abs(v(co) - $rest)
    let trig_end = v(trig)[length(v(trig)) - 1]
    if trig_end gt $half
      echo "recovery: trig still high 12 us after $charge p.e."
      let release_ns = 1e9
    else
      meas tran trig_fall when v(trig)=$half fall=last
      let release_ns = (trig_fall - 50n)*1e9
    end
    meas tran back when away=5m cross=last
    let return_ns = (back - 50n)*1e9
    if $low
      set range = low
    else
      set range = high
    end
    echo "trig_release_{$range}_{$times}x_ns = $&release_ns"
    echo "preamp_return_{$range}_{$times}x_ns = $&return_ns"
    destroy all
  end
end
.endc
.end
