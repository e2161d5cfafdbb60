* ------------------------------------------------------------------------
* peakdet_loop.spice   detector loop margin over the tracking range
* ------------------------------------------------------------------------
* Included by the channel's and the drawn detector's stability decks. The
* loop is broken at a 0 V source between the hold and fb ports. Run 1
* drives the source with 1 V, run 2 injects 1 A into hold, and
*   T = (1 - v(fb, run 1) - i(hold to fb, run 2)) / (v(fb, run 1) + i(hold to fb, run 2))

Vpl_hi   pl_hi    0        {vdd}

* ---------------------------------------------------------------- armed sink
* charger carries the weak sink alone
Vpl_ins  pl_ins_s 0        0.25
Rpl_ins  pl_ins_s pl_ins   400
Cpl_ins  pl_ins   0        20f
Ipl_bs   vdd      pl_ibs   10u
Xpl_pds  vdd 0 pl_ins pl_holds pl_fbs pl_hi pl_hi 0 pl_ibs peakdet
Vpl_lps  pl_fbs   pl_holds 0
Ipl_injs 0        pl_holds dc 0 ac 0
Ipl_bbs  vdd      pl_ibbs  10u
Xpl_bs   vdd 0 pl_holds pl_outs pl_outs pl_ibbs outbuf
Cpl_adcs pl_outs  0        2p

* ---------------------------------------------------------------- tracking
* 30 uA more at the hold node gives the 40 uA of a 10 mV/ns rise
Vpl_int  pl_int_s 0        0.25
Rpl_int  pl_int_s pl_int   400
Cpl_int  pl_int   0        20f
Ipl_bt   vdd      pl_ibt   10u
Xpl_pdt  vdd 0 pl_int pl_holdt pl_fbt pl_hi pl_hi 0 pl_ibt peakdet
Vpl_lpt  pl_fbt   pl_holdt 0
Ipl_trk  pl_holdt 0        30u
Ipl_injt 0        pl_holdt dc 0 ac 0
Ipl_bbt  vdd      pl_ibbt  10u
Xpl_bt   vdd 0 pl_holdt pl_outt pl_outt pl_ibbt outbuf
Cpl_adct pl_outt  0        2p

* ---------------------------------------------------------------- weak sink
* A copy of XMwk (6/1 um) on the armed detector's ib, with its drain set to
* the sink node, gives the sink's saturation margin at the 3 sigma low
* pedestal (0.21 V).
Vpl_wkd  pl_wkd   0        0.2
XMpl_wk  pl_wkd   pl_ibs   0 0 sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58

.control
* ---------------------------------------------------------------- weak sink
alter @vpl_ins[dc] = 0.21
op
let pl_nsa = v(xpl_pds.nsa)
alter @vpl_wkd[dc] = pl_nsa
op
let pl_wk_margin = 1e3*(v(pl_wkd) - @m.xmpl_wk.msky130_fd_pr__nfet_01v8[vdsat])
echo "weak_sink_margin_mv = $&pl_wk_margin"

* ---------------------------------------------------------------- tracking range
set pl_least = 1000
set pl_least_level = 0

foreach level_mv 250 350 450 550 650 750
  let pl_level = $level_mv/1000
  alter @vpl_ins[dc] = pl_level
  alter @vpl_int[dc] = pl_level

  * offset of the armed loop
  op
  let pl_offset = 1e3*(v(pl_holds) - v(pl_ins))
  set pl_offset = "$&pl_offset"

  * voltage injection
  alter @vpl_lps[acmag] = 1
  alter @vpl_lpt[acmag] = 1
  alter @ipl_injs[acmag] = 0
  alter @ipl_injt[acmag] = 0
  ac dec 40 1k 10g
  let vs1 = v(pl_fbs)
  let vt1 = v(pl_fbt)
  set pl_vplot = $curplot

  * current injection
  alter @vpl_lps[acmag] = 0
  alter @vpl_lpt[acmag] = 0
  alter @ipl_injs[acmag] = 1
  alter @ipl_injt[acmag] = 1
  ac dec 40 1k 10g
  let is2 = -vpl_lps#branch
  let it2 = -vpl_lpt#branch

  * loop gains
  let ts = (1 - {$pl_vplot}.vs1 - is2) / ({$pl_vplot}.vs1 + is2)
  let tt = (1 - {$pl_vplot}.vt1 - it2) / ({$pl_vplot}.vt1 + it2)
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
  let fc_sink_mhz  = fc_sink/1e6
  let fc_track_mhz = fc_track/1e6

  echo "pm_peakdet_sink_deg_at_$level_mv = $&pm_sink"
  echo "pm_peakdet_track_deg_at_$level_mv = $&pm_track"

  * offset and bandwidth of the armed loop at the pedestal and full scale
  if $level_mv = 250
    echo "offset_peakdet_mv = $pl_offset"
    echo "fc_peakdet_sink_mhz = $&fc_sink_mhz"
  end
  if $level_mv = 750
    echo "offset_peakdet_full_mv = $pl_offset"
  end

  * least margin over both currents and every level
  if pm_sink < $pl_least
    set pl_least = "$&pm_sink"
    set pl_least_level = $level_mv
  end
  if pm_track < $pl_least
    set pl_least = "$&pm_track"
    set pl_least_level = $level_mv
  end
end

alter @ipl_injs[acmag] = 0
alter @ipl_injt[acmag] = 0

echo "pm_peakdet_deg = $pl_least"
echo "pm_peakdet_level_mv = $pl_least_level"
.endc
