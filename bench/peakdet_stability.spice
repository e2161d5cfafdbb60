* shipeak peak detector loop stability, detector alone
* ------------------------------------------------------------------------
* peakdet_stability.spice   phase margin of the drawn detector loop
* ------------------------------------------------------------------------
.include spice/outbuf.spice

Vdd     vdd   0     {vdd}

* ---------------------------------------------------------------- detector loop
* At the armed sink and at a full-scale rise, over 0.25 to 0.75 V.
.include bench/peakdet_loop.spice

* ---------------------------------------------------------------- without the double count
* Magic counts metal4 over metal3 under the four MIM top plates (1868 um2
* at 84 aF/um2) as hold to vss, which the top plate shields in silicon.
* The sweep is repeated with that capacitance taken out.
.control
set pl_suffix = "_no_m4m3"
alter @cpl_m4m3s[capacitance] = -156.9e-15
alter @cpl_m4m3t[capacitance] = -156.9e-15
.endc
.include bench/peakdet_sweep.spice
.end
