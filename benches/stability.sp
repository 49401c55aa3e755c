Replica-bias loop gain with every tail on VBN
.include benches/vbn_load.spice

* SUPPLIES AND REFERENCE
vdd vdd 0 {vdd}
vref ref 0 1.2
rref ref vref 10
vpd pd 0 0

* BLOCK AND LOAD
xbias vref pd vbn vcas bias_ok vdd 0 bias
cw_bias_ok bias_ok 0 20f $ route to the sequencer
xload vbn 0 vbn_load
cw_vcas vcas 0 1.2p $ thirty preamp cascodes and three in the clock buffer

* LOOP PROBE
* VBN is held for AC through 1 F from the probe source, so the loop stays closed at DC.
* A second run also holds VBP for AC, which cuts every path from VBN back to the OTA output.
* The loop gain is then the ratio of the two probe currents less one.
vprobe probe 0 dc 0 ac 1
cprobe probe vbn 1
vhold hold 0 dc 0
chold hold xbias.vbp 1

.control
save i(vprobe)
alter chold c=1e-18
ac dec 40 1k 2g
let iloop = i(vprobe)
alter chold c=1
ac dec 40 1k 2g
let gain = ac1.iloop / i(vprobe) - 1
let gain_db = db(gain)
let phase = 180 / pi * cph(gain)
meas ac unity_gain_hz when gain_db=0 fall=1
meas ac phase_at_unity find phase at=unity_gain_hz
meas ac dc_gain find gain_db at=1k
let phase_margin_deg = 180 + phase_at_unity
let unity_gain_mhz = unity_gain_hz / 1e6
echo "phase_margin_deg = $&phase_margin_deg"
echo "unity_gain_mhz = $&unity_gain_mhz"
echo "dc_loop_gain_db = $&dc_gain"
.endc
.end
