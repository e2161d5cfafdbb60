* ------------------------------------------------------------------------
* sipm.spice   SiPM bench model, detector and charge pulses
* ------------------------------------------------------------------------

* ---------------------------------------------------------------- detector
* Terminal capacitance of the array. The cathode is the bias supply, an AC
* ground in every bench.
.subckt sipm anode cathode
Cdet     anode cathode  320p
.ends sipm

* ---------------------------------------------------------------- pulse
* One avalanche of npe photo-electrons at t0, 160 fC each. The difference of
* exponentials gives a 0.3 ns rise (2.2 x 0.14 ns) and a 150 ns decay, and its
* area is exactly npe x 160 fC because the amplitude is divided by (decay - rise).
.subckt sipm_pulse anode cathode npe=1 t0=10n
.param qpe=160f rise=0.14n decay=150n
Ipulse   cathode anode  EXP(0 {npe*qpe/(decay-rise)} {t0} {rise} {t0} {decay})
.ends sipm_pulse

* ---------------------------------------------------------------- pulse on a step
* The same avalanche fired by a 0 to 1 V step at the step input, for
* benches that time a pulse from an edge of the channel. The step's charge
* on Cstep decays through Rstep with the 150 ns decay, and Gpulse turns the
* decaying voltage into the SiPM current, npe x 160 fC in all.
.subckt sipm_pulse_step anode cathode step npe=1
.param qpe=160f decay=150n
Cstep    step     tail     1p
Rstep    tail     cathode  {decay/1p}
Gpulse   cathode  anode    tail cathode {npe*qpe/decay}
.ends sipm_pulse_step
