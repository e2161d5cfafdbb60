* shipeak power bench, 3 p.e. pulse through HOLD and RESET
* ------------------------------------------------------------------------
* power.spice   supply power over one event
* ------------------------------------------------------------------------

.include bench/fixture.spice
.save i(vsupply) v(vdd_dc) v(trig) v(xdut.charge) v(xdut.clear) v(valid) v(xdut.sh)

.control
set wr_singlescale
set wr_vecnames

* threshold 20 mV over the baseline of this corner
op
let threshold = v(xdut.sh) + 0.02
echo "vth_v = $&threshold"
alterparam vth = $&threshold

alterparam code = 30
alterparam npe1 = 3
reset
tran 0.5n 3.3u 0 0.5n
wrdata pw_3pe.dat v(vdd_dc) i(vsupply) v(trig) v(xdut.charge) v(xdut.clear) v(valid)
.endc
.end
