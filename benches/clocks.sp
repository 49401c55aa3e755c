frameflash clock lines with their real loads

.include spice/frameflash_core.spice

.param rate=500e6 period={1/rate}
.param stop={12*period}
.csparam period={period}

* SUPPLY AND REFERENCES
vdd vdd 0 {vdd}
vreft reft 0 1.45
rreft reft vreft 2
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
vinpsrc inpsrc 0 sin(1.2 0.2 31e6)
vinnsrc innsrc 0 sin(1.2 -0.2 31e6)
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

.tran 5p {stop}

.control
save clkp clkn xcore.cksp xcore.cksn xcore.ckep xcore.cken
run
let from = 8*period
let to = 10*period

* CROSSINGS
* CKE must not lag CKS by more than the L2 to rank G hold path covers, on either edge.
meas tran pin_fall when v(clkp)=v(clkn) fall=1 from=$&from
meas tran slice_fall when v(xcore.cksp)=v(xcore.cksn) fall=1 from=$&from
meas tran encoder_fall when v(xcore.ckep)=v(xcore.cken) fall=1 from=$&from
meas tran slice_rise when v(xcore.cksp)=v(xcore.cksn) rise=1 from=$&from
meas tran encoder_rise when v(xcore.ckep)=v(xcore.cken) rise=1 from=$&from
let cke_lag_fall_ps = (encoder_fall - slice_fall)*1e12
let cke_lag_rise_ps = (encoder_rise - slice_rise)*1e12
let cks_delay_ps = (slice_fall - pin_fall)*1e12
echo "cke_lag_ps = $&cke_lag_fall_ps"
echo "cke_lag_ps = $&cke_lag_rise_ps"
echo "cks_delay_ps = $&cks_delay_ps"

* LOWER LEVEL
meas tran cks_high max v(xcore.cksp) from=$&from to=$&to
meas tran cks_low min v(xcore.cksp) from=$&from to=$&to
meas tran cke_high max v(xcore.ckep) from=$&from to=$&to
let cks_high_v = cks_high
let cks_low_v = cks_low
let cke_high_v = cke_high
echo "lower_high_v = $&cks_high_v"
echo "lower_high_v = $&cke_high_v"
echo "cks_low_v = $&cks_low_v"

* EDGES
meas tran cks_rise_time trig v(xcore.cksp) val={cks_low + 0.2*(cks_high-cks_low)} rise=1 from=$&from targ v(xcore.cksp) val={cks_low + 0.8*(cks_high-cks_low)} rise=1 from=$&from
meas tran cks_fall_time trig v(xcore.cksp) val={cks_low + 0.8*(cks_high-cks_low)} fall=1 from=$&from targ v(xcore.cksp) val={cks_low + 0.2*(cks_high-cks_low)} fall=1 from=$&from
let cks_edge_ps = max(cks_rise_time, cks_fall_time)*1e12
echo "cks_edge_ps = $&cks_edge_ps"
.endc
.end
