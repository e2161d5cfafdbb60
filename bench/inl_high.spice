* shipeak INL bench, high range, 1 to 12.5 p.e.
* ------------------------------------------------------------------------
* inl_high.spice   held output against charge, high range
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

alterparam range = 0
alterparam code = 30
foreach charge 1 2 4 6 8 10 12.5
  alterparam npe1 = $charge
  reset
  tran 0.5n 920n 0 0.5n
  wrdata inl_{$charge}.dat v(vdd_dc) v(trig) v(xdut.charge) v(valid) v(xdut.sh) v(xdut.hold) v(out)
end
.endc
.end
