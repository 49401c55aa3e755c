frameflash sine near a fifth of the sample rate at -3 dBFS, 500 MS/s

.include spice/frameflash_core.spice

* RECORD
* 13 cycles in 64 samples puts the input at 102 MHz. The 0.354 V differential amplitude is
* 3 dB below full scale, and at 10 degrees no sample of the ideal record lies within 0.06 LSB
* of a threshold.
.param count=64 cycles=13 amplitude=0.354 phase=10
.include benches/sine_stimulus.spice

* The error control sets the step and 60 ps caps it, as in the near-Nyquist sine deck.
.tran 10p {stop} 0 60p

.control
save clkp clkn vinp vinn dp3 dn3 dp2 dn2 dp1 dn1 dp0 dn0
run
set wr_singlescale
set wr_vecnames
wrdata wave.txt v(clkp)-v(clkn) v(vinp)-v(vinn) v(dp3)-v(dn3) v(dp2)-v(dn2) v(dp1)-v(dn1) v(dp0)-v(dn0)
echo "first $&warm" > stimulus.txt
echo "count $&count" >> stimulus.txt
echo "cycles $&cycles" >> stimulus.txt
.endc
.end
