frameflash model: the near-Nyquist sine of the sine deck, for one mismatch sample

.include SIGNOFF_HEADER
.include SIGNOFF_NETLIST
.include spice/frameflash_core.spice

* The sine deck's stimulus and converter, without its power measurements. The converter's
* devices are the same instances in the same order as in the slices deck, so one seed draws
* the same mismatch in both.
.param count=64 cycles=31 amplitude=0.49 phase=17
.include benches/sine_stimulus.spice

.control
save clkp clkn vinp vinn dp3 dn3 dp2 dn2 dp1 dn1 dp0 dn0
tran 10p $&stop 0 60p
set wr_singlescale
set wr_vecnames
wrdata wave.txt v(clkp)-v(clkn) v(vinp)-v(vinn) v(dp3)-v(dn3) v(dp2)-v(dn2) v(dp1)-v(dn1) v(dp0)-v(dn0)
echo "first $&warm" > stimulus.txt
echo "count $&count" >> stimulus.txt
echo "cycles $&cycles" >> stimulus.txt
.endc
.end
