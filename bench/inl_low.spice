* shipeak INL bench, low range, 8 to 100 p.e.
* ------------------------------------------------------------------------
* inl_low.spice    held output against charge, low range
* ------------------------------------------------------------------------

.include bench/fixture.spice
.include bench/sequencer_cosim_direct.spice
.save v(vdd_dc) v(trig) v(xdut.charge) v(xdut.clear) v(valid) v(xdut.sh) v(xdut.hold) v(out)
+     v(xdut.xseq.unknown)

.control
set wr_singlescale
set wr_vecnames

* one event every 1.5 us, each ended by a reset pulse once it is read
alterparam range = 1
alterparam code = 30
alterparam npe1 = 8
alterparam npe2 = 20
alterparam npe3 = 40
alterparam npe4 = 60
alterparam npe5 = 80
alterparam npe6 = 100
alterparam t1 = 0.22u
alterparam t2 = 1.72u
alterparam t3 = 3.22u
alterparam t4 = 4.72u
alterparam t5 = 6.22u
alterparam t6 = 7.72u
alterparam reset1 = 1.02u
alterparam reset2 = 2.52u
alterparam reset3 = 4.02u
alterparam reset4 = 5.52u
alterparam reset5 = 7.02u
echo "first 0.22e-6" > settings.txt
echo "pitch 1.5e-6" >> settings.txt
reset
tran 0.5n 8.47u 0 0.5n
wrdata inl_events.dat v(vdd_dc) v(trig) v(xdut.charge) v(xdut.clear) v(valid) v(xdut.sh) v(xdut.hold) v(out) v(xdut.xseq.unknown)
.endc
.end
