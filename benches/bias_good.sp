BIAS_OK after power-down release and on a slow supply dip
.include benches/vbn_load.spice
.param leg=10u
.param dip_start={1.2u} dip_low={dip_start + leg} dip_end={dip_low + leg} stop={dip_end + 0.3u}
.csparam vdd_level={vdd}
.csparam dip_start={dip_start}
.csparam stop={stop}

* SUPPLIES AND REFERENCE
* The second run takes VDD from the corner's supply down to 1.2 V and back, 42 mV a
* microsecond at the low corners; legs of twice the length move both trips by under 2 mV.
vsup vdd 0 pwl(0 {vdd} {dip_start} {vdd} {dip_low} 1.2 {dip_end} {vdd} {stop} {vdd})
vref ref 0 1.2
rref ref vref 10

* POWER-DOWN
vpd pd 0 pwl(0 {vdd} 20n {vdd} 20.1n 0)

* BLOCK AND LOAD
xbias vref pd vbn vcas bias_ok vdd 0 bias
cw_bias_ok bias_ok 0 20f $ route to the sequencer
xload vbn 0 vbn_load
cw_vcas vcas 0 1.2p $ thirty preamp cascodes and three in the clock buffer

.control
save v(vdd) v(bias_ok) v(vbn) v(xbias.y) v(xbias.vsw) v(xbias.reg_tail) v(xbias.reg_degen) v(xbias.rep_tail)

* RELEASE
* BIAS_OK is read high above half the supply of the same instant, with that supply above
* 0.5 V. Below about 0.4 V no gate of the kit restores a level at ff_hot (an inverter with its
* input at VDD puts out 0.25 V of 0.3 V), so nothing on that supply can read BIAS_OK there.
tran 0.1n 200n 0 0.2n
let above_half = v(bias_ok) - 0.5 * v(vdd)
let above_floor = v(vdd) - 0.5
let ok_read = (above_half + above_floor - abs(above_half - above_floor)) / 2
let ok_high = ok_read gt 0
let points = length(ok_high)
let ok_steps = ok_high[1,points-1] - ok_high[0,points-2]
let ok_rises = ok_steps gt 0.5
let release_ok_rises = floor(mean(ok_rises) * length(ok_rises) + 0.5)
echo "release_ok_rises = $&release_ok_rises"
meas tran pd_ok_max max v(bias_ok) from=0 to=20.1n
meas tran ok_rise when ok_read=0 rise=1
let bias_ok_ns = (ok_rise - 20.1e-9) * 1e9
let release_pd_ok_v = pd_ok_max
echo "bias_ok_ns = $&bias_ok_ns"
echo "release_pd_ok_v = $&release_pd_ok_v"

* REGULATION MARGIN
* The designed offset of the regulation term (the drop on the Y device's degeneration) plus
* the loop's own error at Y, both at the end of the run.
let last = length(v(vbn)) - 1
let reg_margin_mv = 1e3 * (v(xbias.reg_tail)[last] - v(xbias.reg_degen)[last] + v(xbias.y)[last] - v(xbias.vsw)[last])
echo "reg_margin_mv = $&reg_margin_mv"

* SUPPLY DIP
tran 1n $&stop 0 20n
let above_half = v(bias_ok) - 0.5 * v(vdd)
let above_floor = v(vdd) - 0.5
let ok_read = (above_half + above_floor - abs(above_half - above_floor)) / 2
meas tran dip_fall when ok_read=0 fall=1 from=$&dip_start
meas tran dip_rise when ok_read=0 rise=1 from=$&dip_fall
meas tran fall_vdd find v(vdd) at=dip_fall
meas tran rise_vdd find v(vdd) at=dip_rise
meas tran trip_tail find v(xbias.rep_tail) at=dip_fall
let trip_down_v = fall_vdd
let trip_up_v = rise_vdd
let hysteresis_mv = 1e3 * (trip_up_v - trip_down_v)
let trip_margin_mv = 1e3 * (1.62 - trip_down_v)
let trip_tail_mv = 1e3 * trip_tail
echo "trip_down_v = $&trip_down_v"
echo "trip_up_v = $&trip_up_v"
echo "hysteresis_mv = $&hysteresis_mv"
echo "trip_margin_mv = $&trip_margin_mv"
echo "trip_tail_mv = $&trip_tail_mv"

* The supply dip must take BIAS_OK down once and up once. The release before it runs on
* this run's long steps and is judged in the first run.
let ok_high = (ok_read gt 0) * (time ge dip_start)
let points = length(ok_high)
let ok_steps = ok_high[1,points-1] - ok_high[0,points-2]
let ok_falls = ok_steps lt -0.5
let dip_ok_falls = floor(mean(ok_falls) * length(ok_falls) + 0.5)
echo "dip_ok_falls = $&dip_ok_falls"
.endc
.end
