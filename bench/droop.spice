* shipeak droop bench, 6 p.e. held through HOLD
* ------------------------------------------------------------------------
* droop.spice   held-output droop over 2.5 us
* ------------------------------------------------------------------------

.include bench/fixture.spice
.save v(vdd_dc) v(trig) v(xdut.charge) v(valid) v(xdut.sh) v(xdut.hold) v(out)

.control
set wr_singlescale
set wr_vecnames

* threshold 20 mV over the baseline of this corner
op
let threshold = v(xdut.sh) + 0.02
echo "vth_v = $&threshold"
alterparam vth = $&threshold

alterparam code = 30
alterparam npe1 = 6
reset
tran 0.5n 3.1u 0 0.5n
wrdata dr_6pe.dat v(vdd_dc) v(trig) v(xdut.charge) v(valid) v(xdut.sh) v(xdut.hold) v(out)
.endc
.end
