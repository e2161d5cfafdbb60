* shipeak power bench, 3 p.e. pulse through HOLD and RESET
* ------------------------------------------------------------------------
* power.spice   supply power over one event
* ------------------------------------------------------------------------

.include bench/fixture.spice
.include build/sequencer.spice
.save v(vdd_dc) i(vsupply) i(v.xdut.xseq.vgates) v(trig) v(xdut.charge) v(xdut.clear) v(valid)

* ---------------------------------------------------------------- step control
* The default truncation check lets a flip-flop switch inside one step at
* a clock edge. trtol=2 and a breakpoint in the middle of every clock edge
* keep most steps there at 20 to 70 ps, for a little over half the CPU
* time of chgtol=1e-16, and KLU solves the larger matrix faster.
.option trtol=2 klu
Vedge    edge    0       PULSE(0 1 2.5n 0.2n 0.2n 4.8n 10n)

* An EXP source sets no breakpoint, and a step across the pulse's 0.14 ns
* rise delivers the wrong charge and moves the trigger.
Vonset   onset   0       PWL(0 0 {t1} 0 {t1+1n} 1)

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
