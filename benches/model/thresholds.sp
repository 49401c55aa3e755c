frameflash model: slice thresholds from a triangle with every L1 tracking

.include SIGNOFF_HEADER
.include SIGNOFF_NETLIST
.include spice/frameflash_core.spice

* The triangle of the slices deck alone, with the clock held high: the converter's devices
* are the same instances in the same order as there, so one seed draws the same mismatch.
.param span=0.56 sweep=3n stop={4*sweep}
.csparam span={span} sweep={sweep} stop={stop}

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
vclkp clkpsrc 0 {vdd-0.15}
vclkn clknsrc 0 {vdd-0.45}
rclkp clkpsrc clkp 50
rclkn clknsrc clkn 50

* INPUT
vtriangle diff 0 pwl(0 {-span} {2*sweep} {span} {4*sweep} {-span})
einp inpsrc 0 value={1.2 + v(diff)/2}
einn innsrc 0 value={1.2 - v(diff)/2}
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
save vinp vinn
save xcore.xslice1.l1_p xcore.xslice1.l1_n xcore.xslice2.l1_p xcore.xslice2.l1_n
save xcore.xslice3.l1_p xcore.xslice3.l1_n xcore.xslice4.l1_p xcore.xslice4.l1_n
save xcore.xslice5.l1_p xcore.xslice5.l1_n xcore.xslice6.l1_p xcore.xslice6.l1_n
save xcore.xslice7.l1_p xcore.xslice7.l1_n xcore.xslice8.l1_p xcore.xslice8.l1_n
save xcore.xslice9.l1_p xcore.xslice9.l1_n xcore.xslice10.l1_p xcore.xslice10.l1_n
save xcore.xslice11.l1_p xcore.xslice11.l1_n xcore.xslice12.l1_p xcore.xslice12.l1_n
save xcore.xslice13.l1_p xcore.xslice13.l1_n xcore.xslice14.l1_p xcore.xslice14.l1_n
save xcore.xslice15.l1_p xcore.xslice15.l1_n
tran 1p $&stop 0 50p
set wr_singlescale
set wr_vecnames
wrdata thresholds.txt v(vinp)-v(vinn)
+ v(xcore.xslice1.l1_p)-v(xcore.xslice1.l1_n) v(xcore.xslice2.l1_p)-v(xcore.xslice2.l1_n)
+ v(xcore.xslice3.l1_p)-v(xcore.xslice3.l1_n) v(xcore.xslice4.l1_p)-v(xcore.xslice4.l1_n)
+ v(xcore.xslice5.l1_p)-v(xcore.xslice5.l1_n) v(xcore.xslice6.l1_p)-v(xcore.xslice6.l1_n)
+ v(xcore.xslice7.l1_p)-v(xcore.xslice7.l1_n) v(xcore.xslice8.l1_p)-v(xcore.xslice8.l1_n)
+ v(xcore.xslice9.l1_p)-v(xcore.xslice9.l1_n) v(xcore.xslice10.l1_p)-v(xcore.xslice10.l1_n)
+ v(xcore.xslice11.l1_p)-v(xcore.xslice11.l1_n) v(xcore.xslice12.l1_p)-v(xcore.xslice12.l1_n)
+ v(xcore.xslice13.l1_p)-v(xcore.xslice13.l1_n) v(xcore.xslice14.l1_p)-v(xcore.xslice14.l1_n)
+ v(xcore.xslice15.l1_p)-v(xcore.xslice15.l1_n)
print span sweep stop > thresholds_stimulus.txt
.endc
.end
