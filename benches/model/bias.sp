frameflash model: bias settling and BIAS_OK after power-down release

.include SIGNOFF_HEADER
.include SIGNOFF_NETLIST
.include benches/vbn_load.spice

.param release=20n stop=320n
.csparam release={release} stop={stop} supply={vdd}

* SUPPLY AND REFERENCE
vdd vdd 0 {vdd}
vref ref 0 1.2
rref ref vref 10

* POWER-DOWN
* PD is driven by a logic cell's edge, 0.1 ns.
vpd pd 0 pwl(0 {vdd} {release} {vdd} {release + 0.1n} 0)

* BLOCK AND LOAD
* Every unit tail gate on VBN, and the preamplifier and clock-buffer cascodes on VCAS.
xbias vref pd vbn vcas bias_ok vdd 0 bias
cw_bias_ok bias_ok 0 20f $ route to the sequencer
xload vbn 0 vbn_load
cw_vcas vcas 0 1.2p

.control
save vbn bias_ok
tran 0.05n $&stop 0 0.2n
set wr_singlescale
set wr_vecnames
wrdata vbn.txt v(vbn) v(bias_ok)
print release stop supply > bias_stimulus.txt
.endc
.end
