* shipeak channel bench, lone 1 and 3 p.e. pulses, high range
* ------------------------------------------------------------------------
* channel.spice   gain and pedestal from lone pulses
* ------------------------------------------------------------------------

.include bench/fixture.spice
.save v(out) v(valid) v(trig) v(vdd_dc) v(xdut.sh) v(xdut.hold) v(xdut.charge)

.control
set wr_singlescale
set wr_vecnames

* threshold 20 mV over the baseline of this corner
op
let threshold = v(xdut.sh) + 0.02
echo "vth_v = $&threshold"
alterparam vth = $&threshold

* lone pulses, window closed 300 ns after the trigger
alterparam code = 30
foreach charge 1 3
  alterparam npe1 = $charge
  reset
  tran 0.5n 920n 0 0.5n
  wrdata ch_{$charge}pe.dat v(vdd_dc) v(trig) v(xdut.charge) v(valid) v(xdut.sh) v(xdut.hold) v(out)
end
.endc
.end
