.include spice/frameflash_core.spice

.param period={1/rate}
.param lsb=0.0625 step={lsb/8} steps=144 warm=8
.param common_mode=1.2 $ input common mode, the ladder's midpoint
.param stop={(warm + steps + 4) * period}
.csparam warm={warm} steps={steps} step={step}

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
* A CML driver at 300 mV a side, edges of 50 ps. CK falls, and the slices sample, at
* half a period into each cycle.
vclkp clkpsrc 0 pulse({vdd-0.45} {vdd-0.15} 0 50p 50p {period/2-50p} {period})
vclkn clknsrc 0 pulse({vdd-0.15} {vdd-0.45} 0 50p 50p {period/2-50p} {period})
rclkp clkpsrc clkp 50
rclkn clknsrc clkn 50

* INPUT
* A staircase from -9 LSB in eighth-LSB steps, each held for one sample and moved early in
* the clock's high phase. Every step lies half a step off the ideal transitions.
bdiff diff 0 v = {-9*lsb} + step*(min(max(floor(time/period) - warm - 1
+ + min(max((time/period - floor(time/period) - 0.05)/0.05, 0), 1), 0), steps - 1) + 0.5)
binp inpsrc 0 v = {common_mode} + v(diff)/2
binn innsrc 0 v = {common_mode} - v(diff)/2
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

* The error control sets the step and 60 ps caps it, off the period grid; a 17 ps cap gave
* the same codes at tt in about twice the time.
.tran 17p {stop} 0 60p

.control
save clkp clkn vinp vinn dp3 dn3 dp2 dn2 dp1 dn1 dp0 dn0
run
set wr_singlescale
set wr_vecnames
wrdata wave.txt v(clkp)-v(clkn) v(vinp)-v(vinn) v(dp3)-v(dn3) v(dp2)-v(dn2) v(dp1)-v(dn1) v(dp0)-v(dn0)
echo "first $&warm" > stimulus.txt
echo "count $&steps" >> stimulus.txt
echo "step $&step" >> stimulus.txt
echo "full_scale 1.0" >> stimulus.txt
.endc
