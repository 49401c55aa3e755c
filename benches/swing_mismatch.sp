frameflash swing of one gate of each type under mismatch

* The encoder's gates are subcircuits of its file, not cells of the library, so the file is
* read here.
.include spice/encoder.spice

.param rate=500e6 period={1/rate}
.param stop_clock={3*period + 4n}
.param hold_low={stop_clock - 50p} hold_high={stop_clock + 4n - 50p} stop={hold_high + 100p}
.csparam hold_low={hold_low} hold_high={hold_high} stop={stop}

* SUPPLY AND REFERENCES
vdd vdd 0 {vdd}
vreft reft 0 1.45
rreft reft vreft 2
vrefb refb 0 0.95
rrefb refb vrefb 2
xladder vreft vrefb t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 0 ladder

* BIAS
vref ref 0 1.2
rref ref vref 10
vpd pdsrc 0 0
rpd pdsrc pd 100
xbias vref pd vbn vcas bias_ok vdd 0 bias
cw_bias_ok bias_ok 0 20f $ route to the sequencer
cw_vbn vbn 0 150f $ bias distribution, as in the core
cw_vcas vcas 0 1.1p $ the other 28 preamp cascodes and the VCAS wire

* CLOCK
* Three cycles let every latch take its data. The clock then rests low for 5 ns and high for
* 4 ns, as in the swing bench, so each gate is read settled at the DC swing that the replica
* sets.
vclkp clkpsrc clkpstep pulse({vdd-0.45} {vdd-0.15} 0 50p 50p {period/2-50p} {period} 3)
vclkn clknsrc clknstep pulse({vdd-0.15} {vdd-0.45} 0 50p 50p {period/2-50p} {period} 3)
vstepp clkpstep 0 pwl(0 0 {stop_clock} 0 {stop_clock + 50p} 0.3)
vstepn clknstep 0 pwl(0 0 {stop_clock} 0 {stop_clock + 50p} -0.3)
rclkp clkpsrc clkp 50
rclkn clknsrc clkn 50
xclkbuf clkp clkn vbn vcas cksp cksn ckep cken vdd 0 clkbuf
cw_cksp cksp 0 61f $ slice column line
cw_cksn cksn 0 61f
cw_ckep ckep 0 25f $ line to the encoder ranks
cw_cken cken 0 25f

* CLOCK LOAD OF THE OTHER SLICES AND RANKS
* Fourteen slices and seven ranks are lumped as in the offset bench: one device of the
* summed width a position, on the summed tails, with its drains on a copy of the data pair's
* source.
xsd1 vdd vdd slice_n1 0 sky130_fd_pr__nfet_01v8_lvt w=420 l=0.2 ad=121.8 as=121.8 pd=840.58 ps=840.58 $ 14 L1 data pairs
xsc1t slice_n1 cksp slice_tail1 0 sky130_fd_pr__nfet_01v8_lvt w=6.67 l=0.15 m=84 mult=84 ad=1.9343 as=1.9343 pd=13.92 ps=13.92 $ 14 clock devices
xsc1h slice_n1 cksn slice_tail1 0 sky130_fd_pr__nfet_01v8_lvt w=6.67 l=0.15 m=84 mult=84 ad=1.9343 as=1.9343 pd=13.92 ps=13.92
xst1 slice_tail1 vbn 0 0 sky130_fd_pr__nfet_01v8 w=6 l=0.3 m=84 mult=84 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 42 unit tails
xsd2 vdd vdd slice_n2 0 sky130_fd_pr__nfet_01v8_lvt w=224 l=0.15 ad=64.96 as=64.96 pd=448.58 ps=448.58 $ 14 L2 data pairs
xsc2t slice_n2 cksn slice_tail2 0 sky130_fd_pr__nfet_01v8_lvt w=6.67 l=0.15 m=84 mult=84 ad=1.9343 as=1.9343 pd=13.92 ps=13.92
xsc2h slice_n2 cksp slice_tail2 0 sky130_fd_pr__nfet_01v8_lvt w=6.67 l=0.15 m=84 mult=84 ad=1.9343 as=1.9343 pd=13.92 ps=13.92
xst2 slice_tail2 vbn 0 0 sky130_fd_pr__nfet_01v8 w=6 l=0.3 m=84 mult=84 ad=1.74 as=1.74 pd=12.58 ps=12.58
xed vdd vdd ranks_n 0 sky130_fd_pr__nfet_01v8_lvt w=224 l=0.15 ad=64.96 as=64.96 pd=448.58 ps=448.58 $ 7 rank data pairs
xect ranks_n ckep ranks_tail 0 sky130_fd_pr__nfet_01v8_lvt w=252 l=0.15 ad=73.08 as=73.08 pd=504.58 ps=504.58 $ 7 clock devices
xech ranks_n cken ranks_tail 0 sky130_fd_pr__nfet_01v8_lvt w=252 l=0.15 ad=73.08 as=73.08 pd=504.58 ps=504.58
xet ranks_tail vbn 0 0 sky130_fd_pr__nfet_01v8 w=6 l=0.3 m=42 mult=42 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 21 unit tails

* INPUT
* The input sits in code 11, 0.66 V above slice 1's threshold, so its preamplifier and
* latches are fully steered.
vinpsrc inpsrc 0 {1.2 + 0.109375}
vinnsrc innsrc 0 {1.2 - 0.109375}
rinp inpsrc vinp 50
rinn innsrc vinn 50
cw_vinp vinp 0 61f $ input line, as in the core
cw_vinn vinn 0 61f

* SLICE 1
* Slice 1 stands in for slice 4, which drives the direct input of Gray bit 2's XOR. Both
* are above their thresholds in code 11.
xslice vinp vinn t1 t15 cksp cksn vbn vcas tp tn vdd 0 slice
cw_tp tp 0 19f $ 80 um to the encoder and 110 um inside it
cw_tn tn 0 19f

* GRAY XOR
* The shifted input is a static Thevenin copy of slice 12's output, which is below its
* threshold in code 11, so the XOR's output is high.
vlow low 0 {vdd-0.3}
rbp low bp 2k
rbn vdd bn 2k
cw_bp bp 0 19f
cw_bn bn 0 19f
xxor tp tn bp bn gray_p gray_n vbn vdd 0 encoder_xor
cw_gray_p gray_p 0 2f $ 20 um to rank G
cw_gray_n gray_n 0 2f

* RANK G
xrank gray_p gray_n ckep cken rank_p rank_n vbn vdd 0 encoder_latch
cw_rank_p rank_p 0 2f $ 20 um to the binary chain
cw_rank_n rank_n 0 2f

* NEXT STAGE
* The rank drives the shifted input of a binary-chain XOR. Its follower is the real one, and
* the XOR's lower pair under it is copied on its own tail.
xshift rank_p rank_n shift_p shift_n vbn vdd 0 encoder_follower
xlp vdd shift_p lower_tail 0 sky130_fd_pr__nfet_01v8_lvt w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58
xln vdd shift_n lower_tail 0 sky130_fd_pr__nfet_01v8_lvt w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58
xlt1 lower_tail vbn 0 0 sky130_fd_pr__nfet_01v8 w=6 l=0.3 m=2 mult=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
xlt2 lower_tail vbn 0 0 sky130_fd_pr__nfet_01v8 w=6 l=0.3 m=2 mult=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
xlt3 lower_tail vbn 0 0 sky130_fd_pr__nfet_01v8 w=6 l=0.3 m=2 mult=2 ad=1.74 as=1.74 pd=12.58 ps=12.58

.control
save xslice.amp_p xslice.amp_n xslice.l1_p xslice.l1_n tp tn gray_p gray_n rank_p rank_n
+ xclkbuf.prep xclkbuf.pren xclkbuf.sp xclkbuf.sn xclkbuf.ep xclkbuf.en vbn
tran 10p $&stop 0 60p

* SWING
* The preamp's two pairs add on one load, so its differential output is twice a pair's swing.
let d_preamp = v(xslice.amp_p) - v(xslice.amp_n)
meas tran preamp find d_preamp at=$&hold_low
let d_latch1 = v(xslice.l1_p) - v(xslice.l1_n)
meas tran latch1 find d_latch1 at=$&hold_low
let d_latch2 = v(tp) - v(tn)
meas tran latch2 find d_latch2 at=$&hold_high
let d_xor = v(gray_p) - v(gray_n)
meas tran xor find d_xor at=$&hold_high
let d_rankg = v(rank_p) - v(rank_n)
meas tran rankg find d_rankg at=$&hold_low
let d_clockin = v(xclkbuf.prep) - v(xclkbuf.pren)
meas tran clockin find d_clockin at=$&hold_high
let d_clocks = v(xclkbuf.sp) - v(xclkbuf.sn)
meas tran clocks find d_clocks at=$&hold_high
let d_clocke = v(xclkbuf.ep) - v(xclkbuf.en)
meas tran clocke find d_clocke at=$&hold_high
meas tran vbn_hold find v(vbn) at=$&hold_high
let preamp_swing_mv = abs(preamp)*1e3/2
let latch1_swing_mv = abs(latch1)*1e3
let latch2_swing_mv = abs(latch2)*1e3
let xor_swing_mv = abs(xor)*1e3
let rankg_swing_mv = abs(rankg)*1e3
let clockin_swing_mv = abs(clockin)*1e3
let clock_swing_mv = abs(clocks)*1e3
let clocke_swing_mv = abs(clocke)*1e3
let vbn_mv = vbn_hold*1e3
echo "preamp_swing_mv = $&preamp_swing_mv"
echo "latch1_swing_mv = $&latch1_swing_mv"
echo "latch2_swing_mv = $&latch2_swing_mv"
echo "xor_swing_mv = $&xor_swing_mv"
echo "rankg_swing_mv = $&rankg_swing_mv"
echo "clockin_swing_mv = $&clockin_swing_mv"
echo "clock_swing_mv = $&clock_swing_mv"
echo "clocke_swing_mv = $&clocke_swing_mv"
echo "swing_mv = $&preamp_swing_mv"
echo "swing_mv = $&latch1_swing_mv"
echo "swing_mv = $&latch2_swing_mv"
echo "swing_mv = $&xor_swing_mv"
echo "swing_mv = $&rankg_swing_mv"
echo "swing_mv = $&clockin_swing_mv"
echo "swing_mv = $&clock_swing_mv"
echo "swing_mv = $&clocke_swing_mv"
echo "vbn_mv = $&vbn_mv"
.endc
.end
