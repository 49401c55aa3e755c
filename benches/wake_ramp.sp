frameflash wake on a supply ramp with the sequencer

.include spice/frameflash_core.spice
.include spice/frameflash.spice

.param rate=500e6 period={1/rate}
.param ramp=400n stop=600n
.csparam vsupply={vdd} ramp={ramp}

* SUPPLY
* VDD rises from 0 in 400 ns, and the run goes on for 200 ns, long enough for READY at the
* slowest corner and a last record of settled codes after it. The bias block alone is run
* on ramps of 100 ns and 10 us by its own bench. The references and the system's logic that drives EN, RST_N and
* SEQCLK are on supplies that are already up, as on a board where the converter's supply
* comes last.
vdd vdd 0 pwl(0 0 {ramp} {vdd})

* SEQUENCER PINS
vseqclk seqclksrc 0 pulse(0 1.8 0 200p 200p 4.8n 10n)
rseqclk seqclksrc seqclk 100
vrst rstsrc 0 1.8
rrst rstsrc rst_n 100
ven ensrc 0 1.8
ren ensrc en 100

* CLOCK
* The clock's CML driver shares the converter's supply, so its levels follow VDD up.
vclock clock 0 pulse(0 0.3 0 50p 50p {period/2-50p} {period})
bclkp clkpsrc 0 v = v(vdd) - 0.45 + v(clock)
bclkn clknsrc 0 v = v(vdd) - 0.15 - v(clock)
rclkp clkpsrc clkp 50
rclkn clknsrc clkn 50

.include benches/wake_converter.spice
.csparam record={record}

.tran 17p {stop} 0 60p

.control
save clkp clkn vinp vinn dp3 dn3 dp2 dn2 dp1 dn1 dp0 dn0 ready vdd xadc.pd xadc.bias_ok xadc.xcore.vbn xadc.xcore.cksp xadc.xcore.cksn
run

* SUPPLY AT BIAS_OK AND READY
let half = vsupply/2
meas tran ready_rise when v(ready)=$&half rise=1
meas tran ok_rise when v(xadc.bias_ok)=$&half rise=1
meas tran bias_ok_vdd find v(vdd) at=ok_rise
meas tran ready_vdd find v(vdd) at=ready_rise
set wr_singlescale
set wr_vecnames
wrdata wave.txt v(clkp)-v(clkn) v(vinp)-v(vinn) v(dp3)-v(dn3) v(dp2)-v(dn2) v(dp1)-v(dn1) v(dp0)-v(dn0) v(ready)
+ v(xadc.xcore.cksp)-v(xadc.xcore.cksn) v(xadc.bias_ok) v(xadc.pd) v(vdd)
echo "vdd $&vsupply" > stimulus.txt
echo "release 0" >> stimulus.txt
echo "full_scale 1.0" >> stimulus.txt
echo "wake_count 13" >> stimulus.txt
echo "seq_period 10e-9" >> stimulus.txt
echo "record $&record" >> stimulus.txt
echo "power_down 0" >> stimulus.txt
.endc
.end
