slice preamplifier gain and bandwidth around balance, L1 tracking

* SUPPLY
vdd vdd 0 {vdd}

* REFERENCE TAP
* Slice 8 compares against tap 8 on both sides, so balance is at zero differential input.
* The tap is driven through the ladder's Thevenin resistance at the middle (about 240 Ohm).
vtap tap_src 0 1.2
rtap tap_src t8 240

* BIAS
* Only the slice is simulated from its layout, so the bias is built here from kit devices. Seven
* unit tails in a diode take their current from two load bars, which puts VBN within a few mV
* of the bias block's at tt and follows the resistor corner; unlike the replica it also follows
* the supply. VCAS comes from a copy of the bias block's LVT follower.
xrb1 vdd vbn 0 sky130_fd_pr__res_high_po w=0.35 l=5.06
xrb2 vdd vbn 0 sky130_fd_pr__res_high_po w=0.35 l=5.06
xd1 vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=6 l=0.3 m=2 mult=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
xd2 vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=6 l=0.3 m=2 mult=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
xd3 vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=6 l=0.3 m=2 mult=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
xd4 vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=6 l=0.3 m=2 mult=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
xd5 vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=6 l=0.3 m=2 mult=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
xd6 vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=6 l=0.3 m=2 mult=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
xd7 vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=6 l=0.3 m=2 mult=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
cw_vbn vbn 0 150f $ bias distribution, as in the core
xlvl vdd vdd vcas vcas sky130_fd_pr__nfet_01v8_lvt w=18 l=0.15 ad=5.22 as=5.22 pd=36.58 ps=36.58
xrl1 vcas level1 0 sky130_fd_pr__res_high_po w=0.35 l=5.06
xrl2 level1 level2 0 sky130_fd_pr__res_high_po w=0.35 l=5.06
xrl3 level2 0 0 sky130_fd_pr__res_high_po w=0.35 l=5.06
xcdec 0 vcas 0 0 sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
cw_vcas vcas 0 100f

* CLOCK
* The lines rest with CK high at the clock buffer's levels (1.20 V and 0.92 V at tt), so L1
* tracks and the preamplifier sees its tracking load.
vcksp cksp_src 0 {vdd-0.60}
vcksn cksn_src 0 {vdd-0.88}
rcksp cksp_src cksp 200
rcksn cksn_src cksn 200
cw_cksp cksp 0 61f $ slice column line
cw_cksn cksn 0 61f

* INPUT
vinp_src inp_src 0 dc 1.2 ac 0.5
vinn_src inn_src 0 dc 1.2 ac 0.5 180
rvinp inp_src vinp 50
rvinn inn_src vinn 50

* SLICE 8
x1 vinp vinn t8 t8 cksp cksn vbn vcas tp tn vdd 0 slice
cw_tp tp 0 3f $ 30 um to rank G
cw_tn tn 0 3f

* NEXT STAGE
* The input side of rank G, as in the offset testbench.
xrp1 vdd rank_p 0 sky130_fd_pr__res_high_po w=0.35 l=5.06
xrp2 vdd rank_p 0 sky130_fd_pr__res_high_po w=0.35 l=5.06
xrp3 vdd rank_p 0 sky130_fd_pr__res_high_po w=0.35 l=5.06
xrn1 vdd rank_n 0 sky130_fd_pr__res_high_po w=0.35 l=5.06
xrn2 vdd rank_n 0 sky130_fd_pr__res_high_po w=0.35 l=5.06
xrn3 vdd rank_n 0 sky130_fd_pr__res_high_po w=0.35 l=5.06
xmd1 rank_n tp rank_track 0 sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmd2 rank_p tn rank_track 0 sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmc1 rank_track vdd rank_tail 0 sky130_fd_pr__nfet_01v8_lvt w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58
xmt1 rank_tail vbn 0 0 sky130_fd_pr__nfet_01v8 w=6 l=0.3 m=2 mult=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmt2 rank_tail vbn 0 0 sky130_fd_pr__nfet_01v8 w=6 l=0.3 m=2 mult=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmt3 rank_tail vbn 0 0 sky130_fd_pr__nfet_01v8 w=6 l=0.3 m=2 mult=2 ad=1.74 as=1.74 pd=12.58 ps=12.58

.control
op
let vcm_amp = (v(x1.amp_p) + v(x1.amp_n))/2
let drop = v(vdd) - vcm_amp
echo "preamp_drop_v = $&drop"
echo "vbn_v = $&v(vbn)"
echo "vcas_v = $&v(vcas)"

ac dec 40 1meg 100g
let gain = abs(v(x1.amp_p) - v(x1.amp_n))
let gain_db = db(gain)
let gain_low = gain[0]
let corner_db = gain_db[0] - 3
meas ac f3db when gain_db=$&corner_db fall=1
let bw_mhz = f3db/1e6
echo "preamp_gain = $&gain_low"
echo "preamp_bw_mhz = $&bw_mhz"
.endc
.end
