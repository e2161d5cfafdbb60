* shipeak power bench, 3 p.e. pulse through HOLD and RESET
* ------------------------------------------------------------------------
* power.spice   supply power over one event
* ------------------------------------------------------------------------

.include bench/fixture.spice
.include build/sequencer.spice
.save v(vdd_dc) i(vsupply) i(v.xdut.xseq.vgates) v(trig) v(xdut.charge) v(xdut.clear) v(valid)

* ---------------------------------------------------------------- step control
* The gates' nodes hold a few fC, below the default chgtol, so the
* truncation error never shortens a step there and a flip-flop can switch
* inside one step across a clock edge. chgtol=1e-16 keeps the steps at
* the edges near 0.1 ns, and KLU solves the larger matrix faster.
.option chgtol=1e-16 klu

.control
set wr_singlescale
set wr_vecnames

alterparam code = 30
alterparam npe1 = 3
alterparam t1 = 220n
echo "pulse_3pe 220e-9" > settings.txt
reset
tran 0.5n 3.3u 0 0.5n
rusage time
wrdata pw_3pe.dat v(vdd_dc) i(vsupply) i(v.xdut.xseq.vgates) v(trig) v(xdut.charge) v(xdut.clear) v(valid)
.endc
.end
