Replica-bias start-up from power-down and from a supply ramp
.include benches/vbn_load.spice
.csparam vdd_level={vdd}

* SUPPLIES AND REFERENCE
vsup vdd 0 pwl(0 {vdd} 1u {vdd})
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
save v(vbn) v(xbias.rep_tail) v(xbias.y) v(xbias.inject_n) v(bias_ok) v(vdd) i(vsup)
save @m.xbias.xrep1.msky130_fd_pr__nfet_01v8[id] @m.xbias.xmry.msky130_fd_pr__pfet_01v8[id]
save @m.xbias.xtl1.msky130_fd_pr__pfet_01v8[vds] @m.xbias.xtl1.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xbias.xtl1.msky130_fd_pr__pfet_01v8[id] @m.xbias.xtl2.msky130_fd_pr__pfet_01v8[id]
save @m.xbias.xflm.msky130_fd_pr__pfet_01v8[id]
save @m.xbias.xweak.msky130_fd_pr__pfet_01v8[id] @m.xbias.xisw.msky130_fd_pr__pfet_01v8[id]
let half = vdd_level / 2

* WAKE FROM POWER-DOWN
tran 0.05n 600n 0 0.1n
let last = length(v(vbn)) - 1
let vbn_final = v(vbn)[last]
let band = abs(v(vbn) - vbn_final) - 0.01 * vbn_final
meas tran settle_end when band=0 cross=last
let settle_ns = (settle_end - 20.1e-9) * 1e9
echo "settle_ns = $&settle_ns"

* RELEASE
meas tran release_time when v(xbias.inject_n)=$&half rise=1 from=20.1n
meas tran release_vbn find v(vbn) at=release_time
meas tran release_id find @m.xbias.xrep1.msky130_fd_pr__nfet_01v8[id] at=release_time
let replica_id = @m.xbias.xrep1.msky130_fd_pr__nfet_01v8[id][last]
let vbn_release_mv = 1e3 * release_vbn
let release_pct = 100 * release_id / replica_id
echo "vbn_release_mv = $&vbn_release_mv"
echo "release_pct = $&release_pct"

* BIAS GOOD
* BIAS_OK must stay low through power-down and rise once, after the release. It is read
* high above half the supply of the same instant, with that supply above 0.5 V, where the
* kit's gates first restore a level at every corner.
meas tran wake_pd_ok max v(bias_ok) from=0 to=20.1n
set wake_pd_ok = $&wake_pd_ok
let above_half = v(bias_ok) - 0.5 * v(vdd)
let above_floor = v(vdd) - 0.5
let ok_read = (above_half + above_floor - abs(above_half - above_floor)) / 2
let ok_high = ok_read gt 0
let ok_steps = ok_high[1,last] - ok_high[0,last-1]
let ok_rises = ok_steps gt 0.5
let wake_ok_rises = floor(mean(ok_rises) * length(ok_rises) + 0.5)
meas tran bias_ok_rise when ok_read=0 rise=1
let bias_ok_after_release_ns = (bias_ok_rise - release_time)*1e9
let bias_ok_ns = (bias_ok_rise - 20.1e-9)*1e9
echo "wake_ok_rises = $&wake_ok_rises"
echo "bias_ok_after_release_ns = $&bias_ok_after_release_ns"
echo "bias_ok_ns = $&bias_ok_ns"

* INJECTOR AGAINST OTA SINK
* The injector is read 2 ns after release, past the spike that charges its own resistor chain.
meas tran inject_start find @m.xbias.xisw.msky130_fd_pr__pfet_01v8[id] at=22n
let inject_ua = 1e6 * abs(inject_start)
let ota_sink_ua = 1e6 * (abs(@m.xbias.xtl1.msky130_fd_pr__pfet_01v8[id][last]) + abs(@m.xbias.xtl2.msky130_fd_pr__pfet_01v8[id][last]) + abs(@m.xbias.xflm.msky130_fd_pr__pfet_01v8[id][last]))
let startup_ua = 1e6 * (abs(@m.xbias.xweak.msky130_fd_pr__pfet_01v8[id][last]) + abs(@m.xbias.xisw.msky130_fd_pr__pfet_01v8[id][last]))
echo "inject_ua = $&inject_ua"
echo "ota_sink_ua = $&ota_sink_ua"
echo "startup_ua = $&startup_ua"

* HEADROOM AND SWING
* R_u is taken from Y and the mirror current (four units into R_u/8), so the
* swing follows the corner's resistors.
let ota_tail_margin_mv = 1e3 * (abs(@m.xbias.xtl1.msky130_fd_pr__pfet_01v8[vds][last]) - abs(@m.xbias.xtl1.msky130_fd_pr__pfet_01v8[vdsat][last]))
let replica_tail_vds_mv = 1e3 * v(xbias.rep_tail)[last]
let mirror_id = @m.xbias.xmry.msky130_fd_pr__pfet_01v8[id][last]
let swing_ref_mv = 1e3 * 8 * v(xbias.y)[last] * replica_id / abs(mirror_id)
let vbn_mv = 1e3 * vbn_final
echo "ota_tail_margin_mv = $&ota_tail_margin_mv"
echo "replica_tail_vds_mv = $&replica_tail_vds_mv"
echo "swing_ref_mv = $&swing_ref_mv"
echo "vbn_mv = $&vbn_mv"

* SUPPLY CURRENT
meas tran pd_supply find i(vsup) at=19n
let pd_ua = -1e6 * pd_supply
let bias_ua = -1e6 * i(vsup)[last]
echo "pd_ua = $&pd_ua"
echo "bias_ua = $&bias_ua"

* SUPPLY RAMP WITH PD LOW
compose ramp values 0 0 100n $&vdd_level 1u $&vdd_level
compose low values 0 0 1u 0
alter @vsup[pwl] = ramp
alter @vpd[pwl] = low
tran 0.05n 700n 0 0.1n
let vbn_final = v(vbn)[length(v(vbn)) - 1]
let band = abs(v(vbn) - vbn_final) - 0.01 * vbn_final
meas tran settle_end when band=0 cross=last
* VBN can settle before the supply has finished its ramp; that counts as no delay at all.
let settle_ns = max((settle_end - 100e-9) * 1e9, 0)
echo "settle_ns = $&settle_ns"
let last = length(v(vbn)) - 1
let above_half = v(bias_ok) - 0.5 * v(vdd)
let above_floor = v(vdd) - 0.5
let ok_read = (above_half + above_floor - abs(above_half - above_floor)) / 2
let ok_high = ok_read gt 0
let ok_steps = ok_high[1,last] - ok_high[0,last-1]
let ok_rises = ok_steps gt 0.5
let ramp_ok_rises = floor(mean(ok_rises) * length(ok_rises) + 0.5)
meas tran ramp_ok when ok_read=0 rise=1
meas tran ramp_ok_vdd find v(vdd) at=ramp_ok
meas tran ramp_ok_vbn find v(vbn) at=ramp_ok
let ramp_ok_vbn_pct = 100*ramp_ok_vbn/vbn_final
echo "ramp_ok_rises = $&ramp_ok_rises"
echo "ramp_bias_ok_vdd = $&ramp_ok_vdd"
echo "ramp_bias_ok_vbn_pct = $&ramp_ok_vbn_pct"

* ONE-CYCLE POWER-DOWN DURING WAKE
compose steady values 0 $&vdd_level 1u $&vdd_level
compose pulse values 0 $&vdd_level 20n $&vdd_level 20.1n 0 50n 0 50.1n $&vdd_level 60n $&vdd_level 60.1n 0 1u 0
alter @vsup[pwl] = steady
alter @vpd[pwl] = pulse
tran 0.05n 660n 0 0.1n
let last = length(v(vbn)) - 1
let vbn_final = v(vbn)[last]
let band = abs(v(vbn) - vbn_final) - 0.01 * vbn_final
meas tran settle_end when band=0 cross=last
let settle_ns = (settle_end - 60.1e-9) * 1e9
echo "settle_ns = $&settle_ns"

* BIAS GOOD THROUGH THE PULSE
* The second power-down interval runs from PD rising to the release, so BIAS_OK must not
* have risen in the 30 ns of the first wake either.
meas tran pulse_pd_ok max v(bias_ok) from=50n to=60.1n
meas tran pulse_start_ok max v(bias_ok) from=0 to=20.1n
let above_half = v(bias_ok) - 0.5 * v(vdd)
let above_floor = v(vdd) - 0.5
let ok_read = (above_half + above_floor - abs(above_half - above_floor)) / 2
let ok_high = ok_read gt 0
let ok_steps = ok_high[1,last] - ok_high[0,last-1]
let ok_rises = ok_steps gt 0.5
let pulse_ok_rises = floor(mean(ok_rises) * length(ok_rises) + 0.5)
echo "pulse_ok_rises = $&pulse_ok_rises"
let pulse_pd_max = (pulse_start_ok + pulse_pd_ok + abs(pulse_start_ok - pulse_pd_ok)) / 2
let bias_ok_pd_v = ($wake_pd_ok + pulse_pd_max + abs($wake_pd_ok - pulse_pd_max)) / 2
echo "bias_ok_pd_v = $&bias_ok_pd_v"
.endc
.end
