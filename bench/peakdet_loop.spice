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

* ---------------------------------------------------------------- extraction check
* Left at zero here. The drawn detector's deck sets them negative to take
* out the metal4-over-metal3 capacitance that Magic counts under the MIM
* top plates.
Cpl_m4m3s pl_holds 0       0
Cpl_m4m3t pl_holdt 0       0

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

set pl_suffix = ""
.endc

.include bench/peakdet_sweep.spice
