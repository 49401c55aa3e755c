frameflash model: the near-Nyquist sine of the sine deck, for one mismatch sample

.include SIGNOFF_HEADER
.include SIGNOFF_NETLIST
.include spice/frameflash_core.spice

* The sine deck's stimulus and converter, without its power measurements. The converter's
* devices are the same instances in the same order as in the slices deck, so one seed draws
* the same mismatch in both.
.param rate=500e6 period={1/rate}
.param count=64 cycles=31 warm=8 amplitude=0.49
.param frequency={cycles/count*rate}
.param stop={(warm + count + 4) * period}
.csparam warm={warm} count={count} cycles={cycles} stop={stop}

* SUPPLY AND REFERENCES
vdd vdd 0 {vdd}
vreft reft 0 1.45
rreft reft vreft 2 $ reference buffer output
vrefb refb 0 0.95
rrefb refb vrefb 2
vref ref 0 1.2
rref ref vref 10
vpd pdsrc 0 0
rpd pdsrc pd 100

* CLOCK
vclkp clkpsrc 0 pulse({vdd-0.45} {vdd-0.15} 0 50p 50p {period/2-50p} {period})
vclkn clknsrc 0 pulse({vdd-0.15} {vdd-0.45} 0 50p 50p {period/2-50p} {period})
rclkp clkpsrc clkp 50
rclkn clknsrc clkn 50

* INPUT
vinpsrc inpsrc 0 sin(1.2 {amplitude/2} {frequency} 0 0 17)
vinnsrc innsrc 0 sin(1.2 {-amplitude/2} {frequency} 0 0 17)
rinp inpsrc vinp 50
rinn innsrc vinn 50

* CONVERTER
xcore vinp vinn vreft vrefb vref clkp clkn pd bias_ok dp3 dn3 dp2 dn2 dp1 dn1 dp0 dn0 vdd 0 frameflash_core
cw_bias_ok bias_ok 0 20f $ route to the sequencer
cl3p dp3 0 20f
cl3n dn3 0 20f
cl2p dp2 0 20f
cl2n dn2 0 20f
cl1p dp1 0 20f
cl1n dn1 0 20f
cl0p dp0 0 20f
cl0n dn0 0 20f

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
