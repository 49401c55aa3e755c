.param rate=500e6 period={1/rate} warm=8
* The including deck sets count, cycles, amplitude (V differential) and phase (degrees at
* time zero).
.param frequency={cycles/count*rate}
.param stop={(warm + count + 4) * period}
.csparam warm={warm} count={count} cycles={cycles} vsupply={vdd} period={period} stop={stop}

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
vinpsrc inpsrc 0 sin(1.2 {amplitude/2} {frequency} 0 0 {phase})
vinnsrc innsrc 0 sin(1.2 {-amplitude/2} {frequency} 0 0 {phase})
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
