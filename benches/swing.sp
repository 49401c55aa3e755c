frameflash CML swing of every gate type and tail headroom

.include spice/frameflash_core.spice

.param rate=500e6 period={1/rate}
.param stop_clock={20*period + 4n}
.param hold_low={stop_clock - 50p} hold_high={stop_clock + 4n - 50p}
.param lsb=0.0625 outer_step={hold_high + 1n} lowest_step={outer_step + 6n}
.param outer_read={lowest_step - 100p} lowest_read={lowest_step + 6n}
.csparam hold_low={hold_low} hold_high={hold_high} outer_read={outer_read} lowest_read={lowest_read}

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
* After twenty cycles the clock rests low for 5 ns and then high for 4 ns, so every gate has
* settled when it is read and the figure is the DC swing that the replica sets. Settling at
* speed is judged by the ramp, sine and encoder benches.
vclkp clkpsrc clkpstep pulse({vdd-0.45} {vdd-0.15} 0 50p 50p {period/2-50p} {period} 20)
vclkn clknsrc clknstep pulse({vdd-0.15} {vdd-0.45} 0 50p 50p {period/2-50p} {period} 20)
vstepp clkpstep 0 pwl(0 0 {stop_clock} 0 {stop_clock + 50p} 0.3)
vstepn clknstep 0 pwl(0 0 {stop_clock} 0 {stop_clock + 50p} -0.3)
rclkp clkpsrc clkp 50
rclkn clknsrc clkn 50

* INPUT
* A static input in the middle of code 11 leaves every gate fully steered one way or the
* other, so a gate's settled differential output is its tail current times its load. After
* the swing is read the input steps to -7 LSB, where slice 1 decides, and then to -8 LSB,
* the lowest input of the full scale.
vinpsrc inpsrc 0 pwl(0 {1.2 + 0.109375} {outer_step} {1.2 + 0.109375} {outer_step + 100p} {1.2 - 3.5*lsb}
+ {lowest_step} {1.2 - 3.5*lsb} {lowest_step + 100p} {1.2 - 4*lsb})
vinnsrc innsrc 0 pwl(0 {1.2 - 0.109375} {outer_step} {1.2 - 0.109375} {outer_step + 100p} {1.2 + 3.5*lsb}
+ {lowest_step} {1.2 + 3.5*lsb} {lowest_step + 100p} {1.2 + 4*lsb})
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

.tran 20p {lowest_read + 100p}

.control
save xcore.xslice1.amp_p xcore.xslice1.amp_n xcore.xslice8.l1_p xcore.xslice8.l1_n xcore.tp8 xcore.tn8
+ xcore.xencoder.gray2p xcore.xencoder.gray2n xcore.xencoder.g2p xcore.xencoder.g2n dp2 dn2
+ xcore.xclkbuf.prep xcore.xclkbuf.pren xcore.xclkbuf.sp xcore.xclkbuf.sn xcore.xclkbuf.ep xcore.xclkbuf.en
+ xcore.cksp xcore.cksn xcore.ckep xcore.cken
+ xcore.xslice1.tail_a xcore.xslice1.cas_a xcore.xslice8.l1_tail xcore.xslice8.l2_tail xcore.xencoder.xg2.tail
+ xcore.xencoder.xlg2.tail xcore.xencoder.xlb2.tail xcore.xencoder.xg2.blp xcore.xclkbuf.stail
+ xcore.xclkbuf.intail_c xcore.xclkbuf.etail_c xcore.xclkbuf.stail_c xcore.xbias.rep_tail
+ @m.xcore.xencoder.xg2.xt1.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xcore.xencoder.xlg2.xt1.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xcore.xencoder.xlb2.xt1.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xcore.xencoder.xg2.xshift.xtp.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xcore.xclkbuf.xtss1.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xcore.xclkbuf.xtin1.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xcore.xclkbuf.xtes1.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xcore.xbias.xrep1.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xcore.xslice1.xvbn__vss__cas_a.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xcore.xslice8.xvbn__vss__l1_tail.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xcore.xslice8.xvbn__vss__l2_tail.msky130_fd_pr__nfet_01v8[vdsat]
+ xcore.xslice1.tail_a xcore.xslice1.cas_a xcore.xslice1.amp_p xcore.xslice1.amp_n
+ @m.xcore.xslice1.xvinp__amp_n__tail_a.msky130_fd_pr__nfet_01v8_lvt[vdsat]
+ @m.xcore.xslice1.xvrp__amp_p__tail_a.msky130_fd_pr__nfet_01v8_lvt[vdsat]
+ @m.xcore.xslice1.xvcas__cas_a__tail_a.msky130_fd_pr__nfet_01v8_lvt[vdsat]
run

* SWING
* The preamp's two pairs add on one load, so its differential output is twice a pair's swing.
let d_preamp = v(xcore.xslice1.amp_p) - v(xcore.xslice1.amp_n)
meas tran preamp find d_preamp at=$&hold_low
let d_latch1 = v(xcore.xslice8.l1_p) - v(xcore.xslice8.l1_n)
meas tran latch1 find d_latch1 at=$&hold_low
let d_latch2 = v(xcore.tp8) - v(xcore.tn8)
meas tran latch2 find d_latch2 at=$&hold_high
let d_xor = v(xcore.xencoder.gray2p) - v(xcore.xencoder.gray2n)
meas tran xor find d_xor at=$&hold_high
let d_rankg = v(xcore.xencoder.g2p) - v(xcore.xencoder.g2n)
meas tran rankg find d_rankg at=$&hold_low
let d_rankb = v(dp2) - v(dn2)
meas tran rankb find d_rankb at=$&hold_high
let d_clockin = v(xcore.xclkbuf.prep) - v(xcore.xclkbuf.pren)
meas tran clockin find d_clockin at=$&hold_high
let d_clocks = v(xcore.xclkbuf.sp) - v(xcore.xclkbuf.sn)
meas tran clocks find d_clocks at=$&hold_high
let d_clocke = v(xcore.xclkbuf.ep) - v(xcore.xclkbuf.en)
meas tran clocke find d_clocke at=$&hold_high
let d_lines = v(xcore.cksp) - v(xcore.cksn)
meas tran lines find d_lines at=$&hold_high
let d_linee = v(xcore.ckep) - v(xcore.cken)
meas tran linee find d_linee at=$&hold_high
let preamp_swing_mv = abs(preamp)*1e3/2
let latch1_swing_mv = abs(latch1)*1e3
let latch2_swing_mv = abs(latch2)*1e3
let xor_swing_mv = abs(xor)*1e3
let rankg_swing_mv = abs(rankg)*1e3
let rankb_swing_mv = abs(rankb)*1e3
let clock_swing_mv = abs(clocks)*1e3
let clockin_swing_mv = abs(clockin)*1e3
let clocke_swing_mv = abs(clocke)*1e3
let cks_swing_mv = abs(lines)*1e3
let cke_swing_mv = abs(linee)*1e3
echo "preamp_swing_mv = $&preamp_swing_mv"
echo "latch1_swing_mv = $&latch1_swing_mv"
echo "latch2_swing_mv = $&latch2_swing_mv"
echo "xor_swing_mv = $&xor_swing_mv"
echo "rankg_swing_mv = $&rankg_swing_mv"
echo "rankb_swing_mv = $&rankb_swing_mv"
echo "clock_swing_mv = $&clock_swing_mv"
echo "clockin_swing_mv = $&clockin_swing_mv"
echo "clocke_swing_mv = $&clocke_swing_mv"
echo "swing_mv = $&preamp_swing_mv"
echo "swing_mv = $&latch1_swing_mv"
echo "swing_mv = $&latch2_swing_mv"
echo "swing_mv = $&xor_swing_mv"
echo "swing_mv = $&rankg_swing_mv"
echo "swing_mv = $&rankb_swing_mv"
echo "swing_mv = $&clockin_swing_mv"
echo "swing_mv = $&clock_swing_mv"
echo "swing_mv = $&clocke_swing_mv"
echo "cks_swing_mv = $&cks_swing_mv"
echo "cke_swing_mv = $&cke_swing_mv"

* TAIL HEADROOM
meas tran vds_preamp find v(xcore.xslice1.cas_a) at=$&hold_low
meas tran vds_preamp_cascode find v(xcore.xslice1.tail_a) at=$&hold_low
meas tran vds_latch1 find v(xcore.xslice8.l1_tail) at=$&hold_low
meas tran vds_latch2 find v(xcore.xslice8.l2_tail) at=$&hold_high
meas tran vds_xor find v(xcore.xencoder.xg2.tail) at=$&hold_high
meas tran vds_rankg find v(xcore.xencoder.xlg2.tail) at=$&hold_low
meas tran vds_rankb find v(xcore.xencoder.xlb2.tail) at=$&hold_high
meas tran vds_follower find v(xcore.xencoder.xg2.blp) at=$&hold_high
meas tran vds_clocks find v(xcore.xclkbuf.stail_c) at=$&hold_high
meas tran vds_clockin find v(xcore.xclkbuf.intail_c) at=$&hold_high
meas tran vds_clocke find v(xcore.xclkbuf.etail_c) at=$&hold_high
meas tran vds_replica find v(xcore.xbias.rep_tail) at=$&hold_high
meas tran sat_xor find @m.xcore.xencoder.xg2.xt1.msky130_fd_pr__nfet_01v8[vdsat] at=$&hold_high
meas tran sat_rankg find @m.xcore.xencoder.xlg2.xt1.msky130_fd_pr__nfet_01v8[vdsat] at=$&hold_low
meas tran sat_rankb find @m.xcore.xencoder.xlb2.xt1.msky130_fd_pr__nfet_01v8[vdsat] at=$&hold_high
meas tran sat_follower find @m.xcore.xencoder.xg2.xshift.xtp.msky130_fd_pr__nfet_01v8[vdsat] at=$&hold_high
meas tran sat_clocks find @m.xcore.xclkbuf.xtss1.msky130_fd_pr__nfet_01v8[vdsat] at=$&hold_high
meas tran sat_clockin find @m.xcore.xclkbuf.xtin1.msky130_fd_pr__nfet_01v8[vdsat] at=$&hold_high
meas tran sat_clocke find @m.xcore.xclkbuf.xtes1.msky130_fd_pr__nfet_01v8[vdsat] at=$&hold_high
meas tran sat_replica find @m.xcore.xbias.xrep1.msky130_fd_pr__nfet_01v8[vdsat] at=$&hold_high
meas tran sat_preamp find @m.xcore.xslice1.xvbn__vss__cas_a.msky130_fd_pr__nfet_01v8[vdsat] at=$&hold_low
meas tran sat_latch1 find @m.xcore.xslice8.xvbn__vss__l1_tail.msky130_fd_pr__nfet_01v8[vdsat] at=$&hold_low
meas tran sat_latch2 find @m.xcore.xslice8.xvbn__vss__l2_tail.msky130_fd_pr__nfet_01v8[vdsat] at=$&hold_high
let preamp_tail_margin_mv = (vds_preamp - sat_preamp)*1e3
let latch1_tail_margin_mv = (vds_latch1 - sat_latch1)*1e3
let latch2_tail_margin_mv = (vds_latch2 - sat_latch2)*1e3
let xor_tail_margin_mv = (vds_xor - sat_xor)*1e3
let rankg_tail_margin_mv = (vds_rankg - sat_rankg)*1e3
let rankb_tail_margin_mv = (vds_rankb - sat_rankb)*1e3
let follower_tail_margin_mv = (vds_follower - sat_follower)*1e3
let clocks_tail_margin_mv = (vds_clocks - sat_clocks)*1e3
let clockin_tail_margin_mv = (vds_clockin - sat_clockin)*1e3
let clocke_tail_margin_mv = (vds_clocke - sat_clocke)*1e3
let replica_tail_margin_mv = (vds_replica - sat_replica)*1e3
echo "preamp_tail_margin_mv = $&preamp_tail_margin_mv"
echo "latch1_tail_margin_mv = $&latch1_tail_margin_mv"
echo "latch2_tail_margin_mv = $&latch2_tail_margin_mv"
echo "xor_tail_margin_mv = $&xor_tail_margin_mv"
echo "rankg_tail_margin_mv = $&rankg_tail_margin_mv"
echo "rankb_tail_margin_mv = $&rankb_tail_margin_mv"
echo "follower_tail_margin_mv = $&follower_tail_margin_mv"
echo "clock_tail_margin_mv = $&clocks_tail_margin_mv"
echo "clockin_tail_margin_mv = $&clockin_tail_margin_mv"
echo "clocke_tail_margin_mv = $&clocke_tail_margin_mv"
echo "replica_tail_margin_mv = $&replica_tail_margin_mv"
let cascode_vds_mv = (vds_preamp_cascode - vds_preamp)*1e3
echo "preamp_cascode_vds_mv = $&cascode_vds_mv"
let margin = vector(11)
let margin[0] = preamp_tail_margin_mv
let margin[1] = latch1_tail_margin_mv
let margin[2] = latch2_tail_margin_mv
let margin[3] = xor_tail_margin_mv
let margin[4] = rankg_tail_margin_mv
let margin[5] = rankb_tail_margin_mv
let margin[6] = follower_tail_margin_mv
let margin[7] = clocks_tail_margin_mv
let margin[8] = clockin_tail_margin_mv
let margin[9] = clocke_tail_margin_mv
let margin[10] = replica_tail_margin_mv
let least = vecmin(margin)
echo "tail_margin_mv = $&least"

* PREAMPLIFIER TAIL PATH OF SLICE 1
* Slice 1's pair A takes the lowest input where it decides, at -7 LSB (VINP near 0.98 V),
* and at the lowest input of the full scale (VINP at 0.95 V). Its common source then sits
* lowest, so the cascode and the unit tails under it have the least room in the converter.
* Every device is read against its own VDSAT.
let common = v(xcore.xslice1.tail_a)
let cascode = v(xcore.xslice1.cas_a)
let pair_in = 1e3*(v(xcore.xslice1.amp_n) - common - @m.xcore.xslice1.xvinp__amp_n__tail_a.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let pair_ref = 1e3*(v(xcore.xslice1.amp_p) - common - @m.xcore.xslice1.xvrp__amp_p__tail_a.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let cascode_margin = 1e3*(common - cascode - @m.xcore.xslice1.xvcas__cas_a__tail_a.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let unit_margin = 1e3*(cascode - @m.xcore.xslice1.xvbn__vss__cas_a.msky130_fd_pr__nfet_01v8[vdsat])
foreach side outer lowest
  let when = {$side}_read
  meas tran {$side}_common_source find common at=$&when
  meas tran {$side}_pair_in_margin_mv find pair_in at=$&when
  meas tran {$side}_pair_ref_margin_mv find pair_ref at=$&when
  meas tran {$side}_cascode_margin_mv find cascode_margin at=$&when
  meas tran {$side}_tail_margin_mv find unit_margin at=$&when
  let cascode_now = {$side}_cascode_margin_mv
  let unit_now = {$side}_tail_margin_mv
  echo "cascode_margin_mv = $&cascode_now"
  echo "tail_margin_mv = $&unit_now"
end
.endc
.end
