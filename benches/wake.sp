frameflash wake from power-down with the sequencer

.include spice/frameflash_core.spice
.include spice/frameflash.spice

.param rate=500e6 period={1/rate}
.param release=50.3n stop=330n
.csparam release={release} vsupply={vdd}

* SUPPLY
vdd vdd 0 {vdd}

* SEQUENCER PINS
* SEQCLK rises every 10 ns from 0. EN rises 0.3 ns after an edge, the worst phase, so the
* synchroniser adds almost three cycles.
vseqclk seqclksrc 0 pulse(0 {vdd} 0 200p 200p 4.8n 10n)
rseqclk seqclksrc seqclk 100
* RST_N is held low for the first 5 ns, then released, as the chip's reset would be.
vrst rstsrc 0 pwl(0 0 5n 0 5.2n {vdd})
rrst rstsrc rst_n 100
ven ensrc 0 pwl(0 0 {release-0.1n} 0 {release+0.1n} {vdd})
ren ensrc en 100

* CLOCK
vclkp clkpsrc 0 pulse({vdd-0.45} {vdd-0.15} 0 50p 50p {period/2-50p} {period})
vclkn clknsrc 0 pulse({vdd-0.15} {vdd-0.45} 0 50p 50p {period/2-50p} {period})
rclkp clkpsrc clkp 50
rclkn clknsrc clkn 50

.include benches/wake_converter.spice
.csparam record={record}

* The error control sets the step and 60 ps caps it, off the period grid; a 17 ps cap gave
* the same codes at tt in about twice the time.
.tran 17p {stop} 0 60p

.control
save clkp clkn vinp vinn dp3 dn3 dp2 dn2 dp1 dn1 dp0 dn0 ready xadc.pd xadc.xcore.vbn
save xadc.xcore.cksp xadc.xcore.cksn xadc.bias_ok vdd
run

* BIAS SETTLING ON THE CONVERTER'S OWN VBN NET
* From the last fall of PD to VBN staying within 1 % of its final value, with every tail
* and the clock running. An EN pulse or a reset during the wake restarts the bias, so the
* first fall of PD would time a start that was cut short.
let half = vsupply/2
meas tran pd_fall when v(xadc.pd)=$&half fall=last
let last = length(v(xadc.xcore.vbn)) - 1
let vbn_final = v(xadc.xcore.vbn)[last]
let band = abs(v(xadc.xcore.vbn) - vbn_final) - 0.01*vbn_final
meas tran settle_end when band=0 cross=last
let bias_settle_ns = (settle_end - pd_fall)*1e9
let pd_release_ns = (pd_fall - release)*1e9
echo "bias_settle_ns = $&bias_settle_ns"
echo "pd_release_ns = $&pd_release_ns"
set wr_singlescale
set wr_vecnames
* The slices' clock last: the post takes each sample's ideal code from the input that the
* slices decide on, before the clock's falling crossing.
wrdata wave.txt v(clkp)-v(clkn) v(vinp)-v(vinn) v(dp3)-v(dn3) v(dp2)-v(dn2) v(dp1)-v(dn1) v(dp0)-v(dn0) v(ready)
+ v(xadc.xcore.cksp)-v(xadc.xcore.cksn) v(xadc.bias_ok) v(xadc.pd) v(vdd)
* PD and VBN for the datasheet's wake-up plot
wrdata bias.txt v(xadc.pd) v(xadc.xcore.vbn)
echo "vdd $&vsupply" > stimulus.txt
echo "release $&release" >> stimulus.txt
echo "full_scale 1.0" >> stimulus.txt
echo "wake_count 13" >> stimulus.txt
echo "seq_period 10e-9" >> stimulus.txt
echo "record $&record" >> stimulus.txt
echo "power_down 1" >> stimulus.txt
.endc
.end
