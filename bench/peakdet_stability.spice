* shipeak peak detector loop stability, detector alone
* ------------------------------------------------------------------------
* peakdet_stability.spice   phase margin of the drawn detector loop
* ------------------------------------------------------------------------
.include spice/outbuf.spice

* ---------------------------------------------------------------- supplies
Vdd     vdd   0     {vdd}
Vhi     hi    0     {vdd}

* ---------------------------------------------------------------- loop breaks
* Each loop is broken at a 0 V source between the hold and fb ports. Run 1
* drives the source with 1 V, run 2 injects 1 A into hold, and
*   T = (1 - v(fb, run 1) - i(hold to fb, run 2)) / (v(fb, run 1) + i(hold to fb, run 2))

* ---------------------------------------------------------------- armed sink
* charger carries the weak sink alone
Vins    ins_s 0     0.25
Rins    ins_s ins   400
Cins    ins   0     20f
Ibs     vdd   ibs   10u
Xpds    vdd 0 ins holds fbs hi hi 0 ibs peakdet
Vlps    fbs   holds 0
Iinjs   0     holds dc 0 ac 0
Ibbs    vdd   ibbs  10u
Xbs     vdd 0 holds outs outs ibbs outbuf
Cadcs   outs  0     2p

* ---------------------------------------------------------------- tracking
* 30 uA more at the hold node gives the 40 uA of a full-scale rise
Vint    int_s 0     0.5
Rint    int_s int   400
Cint    int   0     20f
Ibt     vdd   ibt   10u
Xpdt    vdd 0 int holdt fbt hi hi 0 ibt peakdet
Vlpt    fbt   holdt 0
Itrk    holdt 0     30u
Iinjt   0     holdt dc 0 ac 0
Ibbt    vdd   ibbt  10u
Xbt     vdd 0 holdt outt outt ibbt outbuf
Cadct   outt  0     2p

.control
* voltage injection
alter @vlps[acmag] = 1
alter @vlpt[acmag] = 1
ac dec 40 1k 10g
let vs1 = v(fbs)
let vt1 = v(fbt)

* current injection
alter @vlps[acmag] = 0
alter @vlpt[acmag] = 0
alter @iinjs[acmag] = 1
alter @iinjt[acmag] = 1
ac dec 40 1k 10g
let is2 = -vlps#branch
let it2 = -vlpt#branch

* loop gains
let ts = (1 - ac1.vs1 - is2) / (ac1.vs1 + is2)
let tt = (1 - ac1.vt1 - it2) / (ac1.vt1 + it2)
let ts_db = db(ts)
let tt_db = db(tt)
let ts_ph = 180/pi*cph(ts)
let tt_ph = 180/pi*cph(tt)

meas ac fc_sink  when ts_db=0 fall=last
meas ac ph_sink  find ts_ph at=fc_sink
meas ac fc_track when tt_db=0 fall=last
meas ac ph_track find tt_ph at=fc_track

let pm_sink  = 180 + ph_sink
let pm_track = 180 + ph_track
let pm_pd    = min(pm_sink, pm_track)
let fc_sink_mhz  = fc_sink/1e6
let fc_track_mhz = fc_track/1e6

echo "pm_peakdet_sink_deg = $&pm_sink"
echo "pm_peakdet_track_deg = $&pm_track"
echo "pm_peakdet_deg = $&pm_pd"
echo "fc_peakdet_sink_mhz = $&fc_sink_mhz"
echo "fc_peakdet_track_mhz = $&fc_track_mhz"
.endc
.end
