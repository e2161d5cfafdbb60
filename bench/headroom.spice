* shipeak front-end headroom bench
* ------------------------------------------------------------------------
* headroom.spice   saturation margin of the front end at full scale
* ------------------------------------------------------------------------

* ---------------------------------------------------------------- signal-path devices
* Instance, device and kit model, three words each. The model names the
* inner BSIM4 instance (@m.xcsa.xm1.msky130_fd_pr__pfet_01v8_lvt), whose
* vds and vdsat carry the device's own polarity, so Vds - Vdsat is the
* margin of NMOS and PMOS alike.
.control
set devices = ( xcsa xm1     pfet_01v8_lvt
+               xcsa xm2     pfet_01v8_lvt
+               xcsa xm1c    pfet_01v8_lvt
+               xcsa xm2c    pfet_01v8_lvt
+               xcsa xmsink1 nfet_01v8
+               xcsa xmsink2 nfet_01v8
+               xcsa xmnc1   nfet_01v8
+               xcsa xmnc2   nfet_01v8
+               xcsa xmpc1   pfet_01v8
+               xcsa xmpc2   pfet_01v8
+               xcsa xmtop1  pfet_01v8
+               xcsa xmtop2  pfet_01v8
+               xsh  xm1     pfet_01v8_lvt
+               xsh  xm2     pfet_01v8_lvt
+               xsh  xm3     nfet_01v8_lvt
+               xsh  xm4     nfet_01v8_lvt
+               xsh  xm5     nfet_01v8_lvt
+               xsh  xm6     pfet_01v8 )
.endc

.include spice/sipm.spice
.param  rng=0  npe=12.5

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
* Results are kept in variables across runs, because each run's plot is destroyed.
set least = 1000
set least_csa = 1000
set least_shaper = 1000
set least_at = none
set recorded = 1

* ---------------------------------------------------------------- full scale in each range
* high range 12.5 p.e., low range 100 p.e.
foreach low 0 1
  if $low
    set range = low
    alterparam rng = 1
    alterparam npe = 100
  else
    set range = high
    alterparam rng = 0
    alterparam npe = 12.5
  end
  reset

  * A reset drops the save list, so it is written again for every run.
  save co so
  set part = 0
  foreach word $devices
    if $part = 0
      set block = $word
      set part = 1
    else
      if $part = 1
        set name = $word
        set part = 2
      else
        set device = "@m.{$block}.{$name}.msky130_fd_pr__{$word}"
        save {$device}[vds] {$device}[vdsat]
        set part = 0
      end
    end
  end
  tran 0.5n 800n
  let co_min = vecmin(co)
  let so_max = vecmax(so)
  echo "headroom $range range: co falls to $&co_min V, so rises to $&so_max V"

  * least margin of each device over the record
  set part = 0
  foreach word $devices
    if $part = 0
      set block = $word
      set part = 1
    else
      if $part = 1
        set name = $word
        set part = 2
      else
        set device = "@m.{$block}.{$name}.msky130_fd_pr__{$word}"
        * An unsaved vector reads the device's last value, one point long.
        let points = length({$device}[vds])
        if points < 100
          set recorded = 0
        end
        let margin_mv = vecmin({$device}[vds] - {$device}[vdsat])*1000
        echo "headroom $range range: {$block}.{$name} $&margin_mv mV"
        set margin = "$&margin_mv"
        if margin_mv < $least
          set least = $margin
          set least_at = "{$block}.{$name}, $range range"
        end
        strcmp other $block xcsa
        if $other = 0
          if margin_mv < $least_csa
            set least_csa = $margin
          end
        else
          if margin_mv < $least_shaper
            set least_shaper = $margin
          end
        end
        set part = 0
      end
    end
  end
  destroy all
end

* no figures unless every device was recorded over the run
if $recorded
  echo "headroom: least margin at $least_at"
  echo "min_sat_margin_mv = $least"
  echo "csa_sat_margin_mv = $least_csa"
  echo "shaper_sat_margin_mv = $least_shaper"
else
  echo "headroom: a device's vectors were not recorded, so no figures"
end
.endc
.end
