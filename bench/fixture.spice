* shipeak whole-channel fixture
* ------------------------------------------------------------------------
* fixture.spice   channel with SiPM, sources and ADC load
* ------------------------------------------------------------------------

.include spice/sipm.spice
.include spice/shipeak.spice
.include build/sequencer.spice

* ---------------------------------------------------------------- run settings
* Pulses npe1..npe4 at t1..t4, hold code, range and threshold are changed
* between runs with alterparam. npe = 0 leaves a pulse out. The sequencer
* leaves RESET about 170 ns after rst_n rises, so the first pulse comes at
* 220 ns. A second reset pulse at rstagain starts RESET early.
.param npe1   = 1      t1 = 220n
.param npe2   = 0      t2 = 1u
.param npe3   = 0      t3 = 1u
.param npe4   = 0      t4 = 1u
.param code   = 30
.param range  = 0
.param vth    = 0.27
.param ripple = 0      phase = 0
.param rstoff = 5n     rstagain = 1

* ---------------------------------------------------------------- supply
* The ripple source is a 100 MHz trapezoid with 1 ns edges in series with
* the supply, so vdd_dc keeps the corner's own value for the measurements.
Vsupply  vdd_dc  0       {vdd}
Vripple  vdd     vdd_dc  PULSE({-ripple/2} {ripple/2} {phase} 1n 1n 4n 10n)

* ---------------------------------------------------------------- references
Ibias    ibias   0       10u
Cibias   ibias   0       1p
Vref     vref_s  0       1.2
Rref     vref_s  vref    1k
Vvth     vth_s   0       {vth}
Rvth     vth_s   vth     10k
Cvth     vth     0       1p

* ---------------------------------------------------------------- detector
Xdet     in      0       sipm
Xp1      in      0       sipm_pulse  npe={npe1}  t0={t1}
Xp2      in      0       sipm_pulse  npe={npe2}  t0={t2}
Xp3      in      0       sipm_pulse  npe={npe3}  t0={t3}
Xp4      in      0       sipm_pulse  npe={npe4}  t0={t4}

* ---------------------------------------------------------------- logic inputs
* Clock and reset come with 1 ns edges through a driver's impedance.
Vclk     clk_s   0       PULSE(0 {vdd} 2n 1n 1n 4n 10n)
Rclk     clk_s   clk     50
Vrst     rst_s   0       PWL(0 0 {rstoff} 0 {rstoff+1n} {vdd} {rstagain} {vdd}
+                        {rstagain+1n} 0 {rstagain+21n} 0 {rstagain+22n} {vdd})
Rrst     rst_s   rst_n   1k
Vrange   range_s 0       {vdd*range}
Rrange   range_s range   1k
Vcode7   code7_s 0       {vdd*(floor(code/128)-2*floor(code/256))}
Vcode6   code6_s 0       {vdd*(floor(code/64)-2*floor(code/128))}
Vcode5   code5_s 0       {vdd*(floor(code/32)-2*floor(code/64))}
Vcode4   code4_s 0       {vdd*(floor(code/16)-2*floor(code/32))}
Vcode3   code3_s 0       {vdd*(floor(code/8)-2*floor(code/16))}
Vcode2   code2_s 0       {vdd*(floor(code/4)-2*floor(code/8))}
Vcode1   code1_s 0       {vdd*(floor(code/2)-2*floor(code/4))}
Vcode0   code0_s 0       {vdd*(code-2*floor(code/2))}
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
