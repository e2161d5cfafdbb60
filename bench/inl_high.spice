* shipeak INL bench, high range, 1 to 12.5 p.e.
* ------------------------------------------------------------------------
* inl_high.spice   held output against charge, high range
* ------------------------------------------------------------------------

.include bench/fixture.spice
.include bench/sequencer_cosim_direct.spice
.save v(vdd_dc) v(trig) v(xdut.charge) v(xdut.clear) v(valid) v(xdut.sh) v(xdut.hold) v(out)
+     v(xdut.xseq.unknown)

.control
set wr_singlescale
set wr_vecnames

* one event every 1.5 us, each ended by a reset pulse once it is read
alterparam range = 0
alterparam code = 30
alterparam npe1 = 1
alterparam npe2 = 2
alterparam npe3 = 4
alterparam npe4 = 6
alterparam npe5 = 8
alterparam npe6 = 10
alterparam npe7 = 12.5
alterparam t1 = 0.22u
alterparam t2 = 1.72u
alterparam t3 = 3.22u
alterparam t4 = 4.72u
alterparam t5 = 6.22u
alterparam t6 = 7.72u
alterparam t7 = 9.22u
alterparam reset1 = 1.02u
alterparam reset2 = 2.52u
alterparam reset3 = 4.02u
alterparam reset4 = 5.52u
alterparam reset5 = 7.02u
alterparam reset6 = 8.52u
echo "first 0.22e-6" > settings.txt
echo "pitch 1.5e-6" >> settings.txt
reset
tran 0.5n 9.97u 0 0.5n
wrdata inl_events.dat v(vdd_dc) v(trig) v(xdut.charge) v(xdut.clear) v(valid) v(xdut.sh) v(xdut.hold) v(out) v(xdut.xseq.unknown)
.endc
.end
