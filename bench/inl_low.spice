* shipeak INL bench, low range, 8 to 100 p.e.
* ------------------------------------------------------------------------
* inl_low.spice   held output against charge, low range
* ------------------------------------------------------------------------

.include bench/fixture.spice
.save v(vdd_dc) v(trig) v(xdut.charge) v(valid) v(xdut.sh) v(xdut.hold) v(out)

.control
set wr_singlescale
set wr_vecnames

* threshold 20 mV over the baseline of this corner
alterparam range = 1
reset
op
let threshold = v(xdut.sh) + 0.02
echo "vth_v = $&threshold"
alterparam vth = $&threshold

alterparam code = 30
foreach charge 8 20 40 60 80 100
  alterparam npe1 = $charge
  reset
  tran 0.5n 920n 0 0.5n
  wrdata inl_{$charge}.dat v(vdd_dc) v(trig) v(xdut.charge) v(valid) v(xdut.sh) v(xdut.hold) v(out)
end
.endc
.end
