BIAS_OK on supply ramps from 0 V with the block enabled
.include benches/vbn_load.spice
.csparam vdd_level={vdd}

* SUPPLIES AND REFERENCE
* VREF is present before VDD, as the bench reference is on its own supply.
vsup vdd 0 pwl(0 0 100n {vdd} 1u {vdd})
vref ref 0 1.2
rref ref vref 10
vpd pd 0 0

* BLOCK AND LOAD
xbias vref pd vbn vcas bias_ok vdd 0 bias
cw_bias_ok bias_ok 0 20f $ route to the sequencer
xload vbn 0 vbn_load
cw_vcas vcas 0 1.2p $ thirty preamp cascodes and three in the clock buffer

.control
save v(vdd) v(bias_ok) v(vbn)

* FAST RAMP
* BIAS_OK is read high above half the supply of the same instant, with that supply above
* 0.5 V. Below about 0.4 V no gate of the kit restores a level at ff_hot (an inverter with its
* input at VDD puts out 0.25 V of 0.3 V), so nothing on that supply can read BIAS_OK there.
tran 0.1n 800n 0 0.5n
let above_half = v(bias_ok) - 0.5 * v(vdd)
let above_floor = v(vdd) - 0.5
let ok_read = (above_half + above_floor - abs(above_half - above_floor)) / 2
let ok_high = ok_read gt 0
let points = length(ok_high)
let ok_steps = ok_high[1,points-1] - ok_high[0,points-2]
let ok_rises = ok_steps gt 0.5
let fast_ok_rises = floor(mean(ok_rises) * length(ok_rises) + 0.5)
meas tran ok_rise when ok_read=0 rise=1
meas tran rise_vdd find v(vdd) at=ok_rise
meas tran rise_vbn find v(vbn) at=ok_rise
let fast_ok_vbn_pct = 100 * rise_vbn / v(vbn)[points-1]
let fast_ok_vdd = rise_vdd
echo "fast_ok_rises = $&fast_ok_rises"
echo "fast_ok_vbn_pct = $&fast_ok_vbn_pct"
echo "fast_ok_vdd = $&fast_ok_vdd"

* SLOW RAMP
* Nothing moves faster than the supply here, so the steps are left to the error control.
compose slow values 0 0 10u $&vdd_level 12u $&vdd_level
alter @vsup[pwl] = slow
tran 10n 11u
let above_half = v(bias_ok) - 0.5 * v(vdd)
let above_floor = v(vdd) - 0.5
let ok_read = (above_half + above_floor - abs(above_half - above_floor)) / 2
let ok_high = ok_read gt 0
let points = length(ok_high)
let ok_steps = ok_high[1,points-1] - ok_high[0,points-2]
let ok_rises = ok_steps gt 0.5
let slow_ok_rises = floor(mean(ok_rises) * length(ok_rises) + 0.5)
meas tran ok_rise when ok_read=0 rise=1
meas tran rise_vdd find v(vdd) at=ok_rise
meas tran rise_vbn find v(vbn) at=ok_rise
let slow_ok_vbn_pct = 100 * rise_vbn / v(vbn)[points-1]
let slow_ok_vdd = rise_vdd
echo "slow_ok_rises = $&slow_ok_rises"
echo "slow_ok_vbn_pct = $&slow_ok_vbn_pct"
echo "slow_ok_vdd = $&slow_ok_vdd"
.endc
.end
