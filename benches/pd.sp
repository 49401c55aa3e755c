frameflash supply current in power-down

.include spice/frameflash_core.spice

.param rate=500e6 period={1/rate}

* SUPPLY AND REFERENCES
* The ladder's references are switched off in power-down; VREF stays on.
vdd vdd 0 {vdd}
vreft reft 0 0
rreft reft vreft 2
vrefb refb 0 0
rrefb refb vrefb 2
vref ref 0 1.2
rref ref vref 10
vpd pdsrc 0 {vdd}
rpd pdsrc pd 100

* CLOCK AND INPUT
vclkp clkpsrc 0 pulse({vdd-0.45} {vdd-0.15} 0 50p 50p {period/2-50p} {period})
vclkn clknsrc 0 pulse({vdd-0.15} {vdd-0.45} 0 50p 50p {period/2-50p} {period})
rclkp clkpsrc clkp 50
rclkn clknsrc clkn 50
vinpsrc inpsrc 0 sin(1.2 0.2 20e6)
vinnsrc innsrc 0 sin(1.2 -0.2 20e6)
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

.tran 20p 100n 0 200p

.control
save i(vdd) i(vref) xcore.vbn
run
meas tran supply avg i(vdd) from=60n to=100n
meas tran reference avg i(vref) from=60n to=100n
meas tran vbn_level max xcore.vbn from=60n to=100n
let supply_ua = -supply*1e6
let reference_ua = -reference*1e6
let vbn_mv = vbn_level*1e3
echo "supply_ua = $&supply_ua"
echo "reference_ua = $&reference_ua"
echo "vbn_mv = $&vbn_mv"
.endc
.end
