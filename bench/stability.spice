* shipeak loop stability, Tian's method on every feedback amplifier
* ------------------------------------------------------------------------
* stability.spice   phase margins of every feedback loop
* ------------------------------------------------------------------------
.include spice/sipm.spice
.param  rng=0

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
Xcsa    vdd 0 in coa co vcm range ib_csa vdd csa
Xsh     vdd 0 co soa so vsh ib_shaper shaper
Xdisc   vdd 0 so vth trig ib_disc disc
Xpkd    vdd 0 so hold hold charge arm clear ib_peakdet peakdet
Xbuf    vdd 0 hold bo bo ib_outbuf outbuf
Cadc    bo     0      2p
Xdet    in 0 sipm

* ---------------------------------------------------------------- loop breaks
* Each amplifier's output port is joined to its feedback port through a
* zero-volt source. Tian's method pairs a voltage run on that source with
* a current run into the load side of the same node.
Vlcsa   coa    co     0
Vlsh    soa    so     0
Iicsa   0      co     dc 0 ac 0
Iish    0      so     dc 0 ac 0

* ================================================================ detector loop
* The detector's loop over the tracking range, at the armed sink and at a
* full-scale rise, each with the buffer and ADC as its load.
.include bench/peakdet_loop.spice

* ================================================================ buffer loop
* The buffer's loop is broken at a 0 V source between its fb and out
* ports. Run 1 drives the source with 1 V, run 2 injects 1 A into out, and
*   T = (1 - v(fb, run 1) - i(out to fb, run 2)) / (v(fb, run 1) + i(out to fb, run 2))

* ---------------------------------------------------------------- outbuf, 2 pF
Vinb   inb   0     0.5
Ibb    vdd   ibb   10u
Xob    vdd 0 inb outb fbb ibb outbuf
Vlb    fbb   outb  0
Cload  outb  0     2p
Iinjb  0     outb  dc 0 ac 0

.control
set noaskquit
* buffer, voltage then current injection
alter @vlb[acmag]  = 1
alter @iinjb[acmag] = 0
ac dec 40 1k 10g
let vb1 = v(fbb)
set bplot = $curplot
alter @vlb[acmag]  = 0
alter @iinjb[acmag] = 1
ac dec 40 1k 10g
let ib2 = -vlb#branch
let tb = (1 - {$bplot}.vb1 - ib2) / ({$bplot}.vb1 + ib2)
let tb_db = db(tb)
let tb_ph = 180/pi*cph(tb)
meas ac fc_buf   when tb_db=0 fall=last
meas ac ph_buf   find tb_ph at=fc_buf
let pm_buf   = 180 + ph_buf
echo "pm_buffer_deg = $&pm_buf"

* ================================================================ preamplifier and shaper loops
* preamplifier, both ranges
foreach r 0 1
  if $r = 1
    alterparam rng=1
    reset
  end
  op
  alter @vlcsa[acmag] = 1
  alter @iicsa[acmag] = 0
  ac dec 40 1k 1g
  let tv = -v(coa)/v(co)
  set vplot = $curplot
  alter @vlcsa[acmag] = 0
  alter @iicsa[acmag] = 1
  ac dec 40 1k 1g
  let iv = i(vlcsa)
  let ti = -iv/(1 + iv)
  let t = ({$vplot}.tv*ti - 1)/({$vplot}.tv + ti + 2)
  let tdb = db(t)
  let tph = 180/pi*cph(t)
  meas ac phc find tph when tdb=0
  let pm = 180 + phc
  if $r = 0
    let pm_csa_high_deg = pm
    echo "pm_csa_high_deg = $&pm"
  else
    let pm_csa_low_deg = pm
    echo "pm_csa_low_deg = $&pm"
  end
  alter @vlcsa[acmag] = 0
end

* shaper, high range
alterparam rng=0
reset
op
alter @vlsh[acmag] = 1
alter @iish[acmag] = 0
ac dec 40 1k 1g
let tv = -v(soa)/v(so)
set vplot = $curplot
alter @vlsh[acmag] = 0
alter @iish[acmag] = 1
ac dec 40 1k 1g
let iv = i(vlsh)
let ti = -iv/(1 + iv)
let t = ({$vplot}.tv*ti - 1)/({$vplot}.tv + ti + 2)
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac phc find tph when tdb=0
let pm_shaper_deg = 180 + phc
echo "pm_shaper_deg = $&pm_shaper_deg"
.endc
.end
