* ------------------------------------------------------------------------
* peakdet_sweep.spice   detector loop margin at each tracking level
* ------------------------------------------------------------------------
* Runs on the loops of peakdet_loop.spice. Figure names end in pl_suffix.

.control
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

  echo "pm_peakdet_sink_deg_at_$level_mv$pl_suffix = $&pm_sink"
  echo "pm_peakdet_track_deg_at_$level_mv$pl_suffix = $&pm_track"

  * offset and bandwidth of the armed loop at the pedestal and full scale
  if $level_mv = 250
    echo "offset_peakdet_mv$pl_suffix = $pl_offset"
    echo "fc_peakdet_sink_mhz$pl_suffix = $&fc_sink_mhz"
  end
  if $level_mv = 750
    echo "offset_peakdet_full_mv$pl_suffix = $pl_offset"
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

echo "pm_peakdet_deg$pl_suffix = $pl_least"
echo "pm_peakdet_level_mv$pl_suffix = $pl_least_level"
.endc
