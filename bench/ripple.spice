* shipeak supply-ripple bench, 1 p.e. with 100 mVpp, 100 MHz on vdd
* ------------------------------------------------------------------------
* ripple.spice   pedestal shift and false triggers under ripple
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

* ripple-free reference
alterparam code = 30
reset
tran 0.5n 920n 0 0.5n
wrdata rp_ref.dat v(vdd_dc) v(trig) v(xdut.charge) v(valid) v(xdut.sh) v(xdut.hold) v(out)

* ripple at four phases against the clock
alterparam ripple = 0.1
foreach phase 0 2.5 5 7.5
  alterparam phase = {$phase}e-9
  reset
  tran 0.2n 920n 0 0.2n
  wrdata rp_phase{$phase}.dat v(vdd_dc) v(trig) v(xdut.charge) v(valid) v(xdut.sh) v(xdut.hold) v(out)
end

* A 12.5 p.e. pulse rises while the sequencer is held in reset, so its
* tail falls through the threshold while the channel is armed.
alterparam phase = 0
alterparam npe1 = 12.5
alterparam t1 = 50n
alterparam rstoff = 300n
echo "tail_armed 300e-9" > settings.txt
reset
tran 0.2n 1.6u 0 0.2n
wrdata rp_tail.dat v(vdd_dc) v(trig) v(xdut.charge) v(valid) v(xdut.sh) v(xdut.hold) v(out)
.endc
.end
