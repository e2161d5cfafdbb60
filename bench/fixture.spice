* shipeak whole-channel fixture
* ------------------------------------------------------------------------
* fixture.spice   channel with SiPM, sources and ADC load
* ------------------------------------------------------------------------

.include spice/sipm.spice
.include spice/shipeak.spice

* ---------------------------------------------------------------- run settings
* A whole-channel deck is one transient holding a train of events, because
* the co-simulated logic can be loaded only once a process. Pulses npe1..12
* come at t1..12 (npe = 0 leaves a pulse out). rst_n rises at rstoff and
* falls for 20 ns at reset1..12, which ends an event once it has been read.
* The hold code is code until code_at, then code_late. ripple1..4 switch on
* the supply ripple at four phases of the clock from their start times.
* The supply, ibias and vref rise from ramp_from of their values over
* ramp_time, and the threshold is sampled until scan_end.
.param npe1 = 0      t1 = 220n
.param npe2 = 0      t2 = 1u
.param npe3 = 0      t3 = 1u
.param npe4 = 0      t4 = 1u
.param npe5 = 0      t5 = 1u
.param npe6 = 0      t6 = 1u
.param npe7 = 0      t7 = 1u
.param npe8 = 0      t8 = 1u
.param npe9 = 0      t9 = 1u
.param npe10 = 0     t10 = 1u
.param npe11 = 0     t11 = 1u
.param npe12 = 0     t12 = 1u
.param rstoff = 5n
.param reset1 = 100  reset2 = 100  reset3 = 100  reset4 = 100
.param reset5 = 100  reset6 = 100  reset7 = 100  reset8 = 100
.param reset9 = 100  reset10 = 100 reset11 = 100 reset12 = 100
.param code   = 30   code_late = 30   code_at = 100
.param range  = 0
.param ripple = 0
.param ripple1 = 101 ripple2 = 102 ripple3 = 103 ripple4 = 104
.param vth_over = 20m
.param ramp_from = 1  ramp_time = 1n  scan_end = 50n

.func bit(value, position) {floor(value/2^position) - 2*floor(value/2^(position+1))}

* ---------------------------------------------------------------- supply
* The ripple is a 100 MHz trapezoid with 1 ns edges in series with the
* supply, so vdd_dc keeps the corner's own value for the measurements.
* Each of the four gates switches on one phase, 2.5 ns apart. A phase
* starts at its gate's time, a whole number of clock periods, because its
* corners cost time points in every run, ripple or not.
Vsupply  vdd_dc  0       PWL(0 {vdd*ramp_from} {ramp_time} {vdd})
Vphase0  phase0  0       PULSE(-0.5 0.5 {ripple1}      1n 1n 4n 10n)
Vphase1  phase1  0       PULSE(-0.5 0.5 {ripple2+2.5n} 1n 1n 4n 10n)
Vphase2  phase2  0       PULSE(-0.5 0.5 {ripple3+5n}   1n 1n 4n 10n)
Vphase3  phase3  0       PULSE(-0.5 0.5 {ripple4+7.5n} 1n 1n 4n 10n)
Vgate0   gate0   0       PWL(0 0 {ripple1} 0 {ripple1+1n} 1 {ripple2} 1 {ripple2+1n} 0)
Vgate1   gate1   0       PWL(0 0 {ripple2} 0 {ripple2+1n} 1 {ripple3} 1 {ripple3+1n} 0)
Vgate2   gate2   0       PWL(0 0 {ripple3} 0 {ripple3+1n} 1 {ripple4} 1 {ripple4+1n} 0)
Vgate3   gate3   0       PWL(0 0 {ripple4} 0 {ripple4+1n} 1)
Bripple  vdd     vdd_dc  V = {ripple} * (v(phase0)*v(gate0) + v(phase1)*v(gate1)
+                                      + v(phase2)*v(gate2) + v(phase3)*v(gate3))

* ---------------------------------------------------------------- references
Ibias    ibias   0       PWL(0 {10u*ramp_from} {ramp_time} 10u)
Cibias   ibias   0       1p
Vref     vref_s  0       PWL(0 {1.2*ramp_from} {ramp_time} 1.2)
Rref     vref_s  vref    1k

* ---------------------------------------------------------------- threshold
* The threshold is set vth_over above the shaper baseline of the corner,
* as the chip's threshold scan would. The switch samples the baseline
* from the operating point on and opens at scan_end, before the first pulse.
Bscan    scan_target 0   V = v(xdut.sh) + {vth_over}
Vscan    scan    0       PWL(0 {vdd} {scan_end} {vdd} {scan_end+1n} 0)
Sscan    scan_target vth_s scan 0  scan_switch
Cscan    vth_s   0       10p
Rvth     vth_s   vth     10k
Cvth     vth     0       1p
.model scan_switch sw(vt={vdd/2} vh=0 ron=100 roff=1e15)

* ---------------------------------------------------------------- detector
Xdet     in      0       sipm
Xp1      in      0       sipm_pulse  npe={npe1}  t0={t1}
Xp2      in      0       sipm_pulse  npe={npe2}  t0={t2}
Xp3      in      0       sipm_pulse  npe={npe3}  t0={t3}
Xp4      in      0       sipm_pulse  npe={npe4}  t0={t4}
Xp5      in      0       sipm_pulse  npe={npe5}  t0={t5}
Xp6      in      0       sipm_pulse  npe={npe6}  t0={t6}
Xp7      in      0       sipm_pulse  npe={npe7}  t0={t7}
Xp8      in      0       sipm_pulse  npe={npe8}  t0={t8}
Xp9      in      0       sipm_pulse  npe={npe9}  t0={t9}
Xp10     in      0       sipm_pulse  npe={npe10} t0={t10}
Xp11     in      0       sipm_pulse  npe={npe11} t0={t11}
Xp12     in      0       sipm_pulse  npe={npe12} t0={t12}

* ---------------------------------------------------------------- logic inputs
* Clock, reset and code come with 1 ns edges through a driver's impedance.
Vclk     clk_s   0       PULSE(0 {vdd} 2n 1n 1n 4n 10n)
Rclk     clk_s   clk     50
* Each reset pulse is a source of its own in series, so the slots need
* no order.
Vrst     rst_s   rst_1   PWL(0 0 {rstoff} 0 {rstoff+1n} {vdd})
Vrst1    rst_1   rst_2   PULSE(0 {-vdd} {reset1} 1n 1n 20n 1000)
Vrst2    rst_2   rst_3   PULSE(0 {-vdd} {reset2} 1n 1n 20n 1000)
Vrst3    rst_3   rst_4   PULSE(0 {-vdd} {reset3} 1n 1n 20n 1000)
Vrst4    rst_4   rst_5   PULSE(0 {-vdd} {reset4} 1n 1n 20n 1000)
Vrst5    rst_5   rst_6   PULSE(0 {-vdd} {reset5} 1n 1n 20n 1000)
Vrst6    rst_6   rst_7   PULSE(0 {-vdd} {reset6} 1n 1n 20n 1000)
Vrst7    rst_7   rst_8   PULSE(0 {-vdd} {reset7} 1n 1n 20n 1000)
Vrst8    rst_8   rst_9   PULSE(0 {-vdd} {reset8} 1n 1n 20n 1000)
Vrst9    rst_9   rst_10  PULSE(0 {-vdd} {reset9} 1n 1n 20n 1000)
Vrst10   rst_10  rst_11  PULSE(0 {-vdd} {reset10} 1n 1n 20n 1000)
Vrst11   rst_11  rst_12  PULSE(0 {-vdd} {reset11} 1n 1n 20n 1000)
Vrst12   rst_12  0       PULSE(0 {-vdd} {reset12} 1n 1n 20n 1000)
Rrst     rst_s   rst_n   1k
Vrange   range_s 0       {vdd*range}
Rrange   range_s range   1k
Vcode7   code7_s 0       PWL(0 {vdd*bit(code,7)} {code_at} {vdd*bit(code,7)} {code_at+1n} {vdd*bit(code_late,7)})
Vcode6   code6_s 0       PWL(0 {vdd*bit(code,6)} {code_at} {vdd*bit(code,6)} {code_at+1n} {vdd*bit(code_late,6)})
Vcode5   code5_s 0       PWL(0 {vdd*bit(code,5)} {code_at} {vdd*bit(code,5)} {code_at+1n} {vdd*bit(code_late,5)})
Vcode4   code4_s 0       PWL(0 {vdd*bit(code,4)} {code_at} {vdd*bit(code,4)} {code_at+1n} {vdd*bit(code_late,4)})
Vcode3   code3_s 0       PWL(0 {vdd*bit(code,3)} {code_at} {vdd*bit(code,3)} {code_at+1n} {vdd*bit(code_late,3)})
Vcode2   code2_s 0       PWL(0 {vdd*bit(code,2)} {code_at} {vdd*bit(code,2)} {code_at+1n} {vdd*bit(code_late,2)})
Vcode1   code1_s 0       PWL(0 {vdd*bit(code,1)} {code_at} {vdd*bit(code,1)} {code_at+1n} {vdd*bit(code_late,1)})
Vcode0   code0_s 0       PWL(0 {vdd*bit(code,0)} {code_at} {vdd*bit(code,0)} {code_at+1n} {vdd*bit(code_late,0)})
Rcode7   code7_s hc7     1k
Rcode6   code6_s hc6     1k
Rcode5   code5_s hc5     1k
Rcode4   code4_s hc4     1k
Rcode3   code3_s hc3     1k
Rcode2   code2_s hc2     1k
Rcode1   code1_s hc1     1k
Rcode0   code0_s hc0     1k

* ---------------------------------------------------------------- channel
Xdut     vdd 0 in ibias vref vth range clk rst_n
+        hc7 hc6 hc5 hc4 hc3 hc2 hc1 hc0
+        out valid trig  shipeak

* ---------------------------------------------------------------- loads
* ADC sample capacitor on the output, pad and probe on the monitors.
Cadc     out     0       2p
Cvalid   valid   0       50f
Ctrig    trig    0       50f
