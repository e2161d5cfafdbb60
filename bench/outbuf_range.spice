* shipeak output buffer over the held range, buffer alone
* ------------------------------------------------------------------------
* outbuf_range.spice   pair headroom, offset and gain error of the buffer
* ------------------------------------------------------------------------

* The figures are tenths of a millivolt on nodes near 0.5 V, below what
* the default reltol resolves.
.option reltol=1e-6 vntol=1e-9 abstol=1e-15

* ---------------------------------------------------------------- supplies and bias
Vdd     vdd_dc 0      {vdd}
Vripple vdd    vdd_dc pulse(0 0 0 1n 1n 4n 10n)
Ib      0      ib     10u

* ---------------------------------------------------------------- hold node
* The detector's 4 pF hold capacitor. The settling run charges it at the
* detector's 10 mV/ns tracking rate.
Vhold   src    0      dc 0.5 pwl(0 0.25 100n 0.25 150n 0.75)
Rhold   src    in     1k
Chold   in     0      4p

* ---------------------------------------------------------------- buffer, unity gain into the ADC
Xbuf    vdd 0 in out out ib outbuf
Cadc    out    0      2p

.control
set noaskquit
set p1 = @m.xbuf.xmp1.msky130_fd_pr__pfet_01v8_lvt
set p2 = @m.xbuf.xmp2.msky130_fd_pr__pfet_01v8_lvt
set tail = @m.xbuf.xmpt.msky130_fd_pr__pfet_01v8

* ================================================================ DC over the held range
* 0.21 V is the pedestal's 3-sigma low end. BSIM4 gives vds and vdsat of
* a PMOS as positive values, so vds - vdsat is the margin of every device.
save in out {$p1}[vds] {$p1}[vdsat] {$p2}[vds] {$p2}[vdsat] {$tail}[vds] {$tail}[vdsat]
dc Vhold 0.2 0.8 5m
let offset_mv = (v(out) - v(in))*1000
let p1_margin = ({$p1}[vds] - {$p1}[vdsat])*1000
let p2_margin = ({$p2}[vds] - {$p2}[vdsat])*1000
let tail_margin = ({$tail}[vds] - {$tail}[vdsat])*1000

meas dc os_210     find offset_mv at=0.21
meas dc os_250     find offset_mv at=0.25
meas dc os_max     max  offset_mv from=0.25 to=0.75
meas dc os_min     min  offset_mv from=0.25 to=0.75
meas dc p1_210     find p1_margin at=0.21
meas dc p2_210     find p2_margin at=0.21
meas dc tail_750   find tail_margin at=0.75

let pair_margin_mv = min(p1_210, p2_210)
let offset_210_mv = os_210
let offset_250_mv = os_250
let gain_error_mv = os_max - os_min
let tail_margin_mv = tail_750
echo "pair_margin_mv = $&pair_margin_mv"
echo "offset_210_mv = $&offset_210_mv"
echo "offset_250_mv = $&offset_250_mv"
echo "gain_error_mv = $&gain_error_mv"
echo "tail_margin_mv = $&tail_margin_mv"

* ================================================================ supply current
alter Vhold dc = 0.5
save vdd#branch
op
let supply_ma = -vdd#branch*1000
echo "supply_ma = $&supply_ma"

* ================================================================ settling into the ADC
* 0.25 V to 0.75 V, out within 0.5 mV of its final value
alter Vhold dc = 0.25
save out
tran 0.1n 600n
let final = v(out)[length(v(out)) - 1]
let error = abs(v(out) - final)
meas tran settled_at when error=0.5m cross=last
let settle_ns = (settled_at - 150n)*1e9
echo "settle_ns = $&settle_ns"

* ================================================================ supply ripple
* 100 mVpp, 100 MHz trapezoid on vdd as in the ripple bench, pedestal held
alter @vhold[pwl] = [ 0 0.25 300n 0.25 ]
alter @vripple[pulse] = [ -0.05 0.05 0 1n 1n 4n 10n ]
tran 0.05n 300n
meas tran ripple_max max v(out) from=200n to=300n
meas tran ripple_min min v(out) from=200n to=300n
let ripple_mvpp = (ripple_max - ripple_min)*1000
echo "ripple_mvpp = $&ripple_mvpp"
.endc
.end
