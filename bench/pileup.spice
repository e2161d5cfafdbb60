* shipeak pile-up bench, 1, 3, 2, 1 p.e. train in a 2 us window
* ------------------------------------------------------------------------
* pileup.spice   pile-up train against a lone pulse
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

* gain from lone pulses, window closed 300 ns after the trigger
alterparam code = 30
foreach charge 1 3
  alterparam npe1 = $charge
  reset
  tran 0.5n 920n 0 0.5n
  wrdata pu_{$charge}pe.dat v(vdd_dc) v(trig) v(xdut.charge) v(valid) v(xdut.sh) v(xdut.hold) v(out)
end

* lone 3 p.e. and the train, window closed 2 us after the trigger
alterparam code = 200
alterparam npe1 = 3
reset
tran 0.5n 2.53u 0 0.5n
wrdata pu_lone.dat v(vdd_dc) v(trig) v(xdut.charge) v(valid) v(xdut.sh) v(xdut.hold) v(out)

alterparam npe1 = 1
alterparam npe2 = 3
alterparam t2 = 820n
alterparam npe3 = 2
alterparam t3 = 1.42u
alterparam npe4 = 1
alterparam t4 = 2.02u
reset
tran 0.5n 2.61u 0 0.5n
wrdata pu_train.dat v(vdd_dc) v(trig) v(xdut.charge) v(valid) v(xdut.sh) v(xdut.hold) v(out)
.endc
.end
