* shipeak peak detector loop stability, detector alone
* ------------------------------------------------------------------------
* peakdet_stability.spice   phase margin of the drawn detector loop
* ------------------------------------------------------------------------
.include spice/outbuf.spice

Vdd     vdd   0     {vdd}

* ---------------------------------------------------------------- detector loop
* At the armed sink and at a full-scale rise, over 0.25 to 0.75 V.
.include bench/peakdet_loop.spice
.end
