* shipeak re-arm bench, second events after a full-scale pulse
* ------------------------------------------------------------------------
* rearm.spice   1 p.e. after re-arm and after an ignored pulse
* ------------------------------------------------------------------------

.include bench/fixture.spice
.save v(vdd_dc) v(trig) v(xdut.charge) v(valid) v(xdut.sh) v(xdut.hold) v(out) v(xdut.clear)

.control
set wr_singlescale
set wr_vecnames

* threshold 20 mV over the baseline of this corner
op
let threshold = v(xdut.sh) + 0.02
echo "vth_v = $&threshold"
alterparam vth = $&threshold

* lone 1 p.e. reference
alterparam code = 30
reset
tran 0.5n 920n 0 0.5n
wrdata rm_lone.dat v(vdd_dc) v(trig) v(xdut.charge) v(valid) v(xdut.sh) v(xdut.hold) v(out) v(xdut.clear)

* 12.5 p.e. held, then RESET started by a reset pulse once valid is up,
* which shortens the run by the 2.3 us of HOLD that follow. RESET is the
* same 16 cycles from either entry. 1 p.e. follows 200 ns after re-arm.
alterparam npe1 = 12.5
alterparam rstagain = 790n
alterparam npe2 = 1
alterparam t2 = 1.16u
echo "rearm_second 1.16e-6" > settings.txt
reset
tran 0.5n 1.85u 0 0.5n
wrdata rm_after.dat v(vdd_dc) v(trig) v(xdut.charge) v(valid) v(xdut.sh) v(xdut.hold) v(out) v(xdut.clear)

* 12.5 p.e. rising about 40 ns before the first RESET ends, which the
* sequencer ignores, then 1 p.e. 900 ns later on its falling tail
alterparam rstagain = 1
alterparam npe1 = 12.5
alterparam t1 = 80n
alterparam npe2 = 1
alterparam t2 = 980n
echo "ignored_pulse 80e-9" >> settings.txt
echo "ignored_second 980e-9" >> settings.txt
reset
tran 0.5n 1.7u 0 0.5n
wrdata rm_ignored.dat v(vdd_dc) v(trig) v(xdut.charge) v(valid) v(xdut.sh) v(xdut.hold) v(out) v(xdut.clear)
.endc
.end
