offsets of slices 1, 8 and 15, threshold search on one staircase transient

.param period=2n edge=50p
.param settle=10 levels=61 vstart=-30m vstep=1m
* L1 samples on the first CKS fall at 1.23 ns, the pins' crossing at 1.025 ns plus the
* buffer's delay.
.param sample=1.23n
.param stop={sample + (settle + levels)*period + 2n}
.csparam sample={sample} period={period} settle={settle} levels={levels}
.csparam vstart={vstart} vstep={vstep} stop={stop}

* SUPPLY
vdd vdd 0 {vdd}

* LADDER
vreft reft 0 1.45
vrefb refb 0 0.95
rreft reft vreft 5
rrefb refb vrefb 5
xladder vreft vrefb t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 0 ladder

* BIAS
vref ref 0 1.2
rref ref vref 10
vpd pdsrc 0 0
rpd pdsrc pd 100
xbias vref pd vbn vcas bias_ok vdd 0 bias
cw_bias_ok bias_ok 0 20f $ route to the sequencer
cw_vbn vbn 0 150f $ bias distribution, as in the core

* CLOCK
vclkp clkpsrc 0 pulse({vdd-0.45} {vdd-0.15} 0 {edge} {edge} {period/2-edge} {period})
vclkn clknsrc 0 pulse({vdd-0.15} {vdd-0.45} 0 {edge} {edge} {period/2-edge} {period})
rclkp clkpsrc clkp 50
rclkn clknsrc clkn 50
xclkbuf clkp clkn vbn vcas cksp cksn ckep cken vdd 0 clkbuf
cw_cksp cksp 0 61f $ slice column line
cw_cksn cksn 0 61f
cw_ckep ckep 0 25f $ line to the encoder ranks
cw_cken cken 0 25f

* CLOCK LOAD OF THE OTHER SLICES
* The other twelve slices and the eight encoder ranks load the lines with their clock pairs
* only. Each group is lumped into one device of the summed width a position, on the summed
* tails, with its drains on a copy of the data pair's source.
xsd1 vdd vdd slice_n1 0 sky130_fd_pr__nfet_01v8_lvt w=360 l=0.2 ad=104.4 as=104.4 pd=720.58 ps=720.58 $ 12 L1 data pairs
xsc1t slice_n1 cksp slice_tail1 0 sky130_fd_pr__nfet_01v8_lvt w=6.67 l=0.15 m=72 mult=72 ad=1.9343 as=1.9343 pd=13.92 ps=13.92 $ 12 clock devices
xsc1h slice_n1 cksn slice_tail1 0 sky130_fd_pr__nfet_01v8_lvt w=6.67 l=0.15 m=72 mult=72 ad=1.9343 as=1.9343 pd=13.92 ps=13.92
xst1 slice_tail1 vbn 0 0 sky130_fd_pr__nfet_01v8 w=6 l=0.3 m=72 mult=72 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 36 unit tails
xsd2 vdd vdd slice_n2 0 sky130_fd_pr__nfet_01v8_lvt w=192 l=0.15 ad=55.68 as=55.68 pd=384.58 ps=384.58 $ 12 L2 data pairs
xsc2t slice_n2 cksn slice_tail2 0 sky130_fd_pr__nfet_01v8_lvt w=6.67 l=0.15 m=72 mult=72 ad=1.9343 as=1.9343 pd=13.92 ps=13.92
xsc2h slice_n2 cksp slice_tail2 0 sky130_fd_pr__nfet_01v8_lvt w=6.67 l=0.15 m=72 mult=72 ad=1.9343 as=1.9343 pd=13.92 ps=13.92
xst2 slice_tail2 vbn 0 0 sky130_fd_pr__nfet_01v8 w=6 l=0.3 m=72 mult=72 ad=1.74 as=1.74 pd=12.58 ps=12.58
xed vdd vdd ranks_n 0 sky130_fd_pr__nfet_01v8_lvt w=256 l=0.15 ad=74.24 as=74.24 pd=512.58 ps=512.58 $ 8 rank data pairs
xect ranks_n ckep ranks_tail 0 sky130_fd_pr__nfet_01v8_lvt w=288 l=0.15 ad=83.52 as=83.52 pd=576.58 ps=576.58 $ 8 clock devices
xech ranks_n cken ranks_tail 0 sky130_fd_pr__nfet_01v8_lvt w=288 l=0.15 ad=83.52 as=83.52 pd=576.58 ps=576.58
xet ranks_tail vbn 0 0 sky130_fd_pr__nfet_01v8 w=6 l=0.3 m=48 mult=48 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 24 unit tails

* INPUT STAIRCASE
* A ramp less a sawtooth of the same slope gives flat steps of vstep with 50 ps edges.
* Each step begins 0.3 ns after a sample, so level k is flat well before sample settle+k.
.param ramp_start={sample + settle*period - period + 0.3n}
.param saw={vstep*(period - edge)/period}
vramp ramp 0 pwl({ramp_start} {vstart} {ramp_start + 200*period} {vstart + 200*vstep})
vsaw ramp level pulse(0 {saw} {ramp_start} {period - edge} {edge} 0 {period})
vcm common 0 1.2

* Each slice has its own input, the staircase moved to its ideal threshold, (k - 8) LSB.
vth1 level level1 dc 0.4375
vth15 level15 level dc 0.4375
evinp vinp_src common level 0 0.5
evinn vinn_src common level 0 -0.5
rvinp vinp_src vinp 50
rvinn vinn_src vinn 50
evinp1 vinp1_src common level1 0 0.5
evinn1 vinn1_src common level1 0 -0.5
rvinp1 vinp1_src vinp1 50
rvinn1 vinn1_src vinn1 50
evinp15 vinp15_src common level15 0 0.5
evinn15 vinn15_src common level15 0 -0.5
rvinp15 vinp15_src vinp15 50
rvinn15 vinn15_src vinn15 50

* SLICES 1, 8 AND 15
x1 vinp vinn t8 t8 cksp cksn vbn vcas tp tn vdd 0 slice
cw_tp tp 0 3f $ 30 um to rank G
cw_tn tn 0 3f
xlow vinp1 vinn1 t1 t15 cksp cksn vbn vcas tp1 tn1 vdd 0 slice
cw_tp1 tp1 0 8f $ 80 um to the encoder
cw_tn1 tn1 0 8f
xhigh vinp15 vinn15 t15 t1 cksp cksn vbn vcas tp15 tn15 vdd 0 slice
cw_tp15 tp15 0 8f $ 80 um to the encoder
cw_tn15 tn15 0 8f

* NEXT STAGE
* Slice 8 drives rank G of Gray bit 3 alone. The rank's input side is copied here (data pair,
* track device and tail on its loads), because the encoder is not part of this bench.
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

* Slice 1 drives the upper quad of the first odd-bit XOR, two 20 um gates a side. Its loads
* and lower pair are copied as one side of the quad on the XOR's tail.
xxr1 vdd xor_p 0 sky130_fd_pr__res_high_po w=0.35 l=5.06
xxr2 vdd xor_p 0 sky130_fd_pr__res_high_po w=0.35 l=5.06
xxr3 vdd xor_p 0 sky130_fd_pr__res_high_po w=0.35 l=5.06
xxp xor_p tp1 xor_left 0 sky130_fd_pr__nfet_01v8_lvt w=20 l=0.2 m=2 mult=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xxn vdd tn1 xor_left 0 sky130_fd_pr__nfet_01v8_lvt w=20 l=0.2 m=2 mult=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xxt1 xor_left vbn 0 0 sky130_fd_pr__nfet_01v8 w=6 l=0.3 m=2 mult=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
xxt2 xor_left vbn 0 0 sky130_fd_pr__nfet_01v8 w=6 l=0.3 m=2 mult=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
xxt3 xor_left vbn 0 0 sky130_fd_pr__nfet_01v8 w=6 l=0.3 m=2 mult=2 ad=1.74 as=1.74 pd=12.58 ps=12.58

* Slice 15 drives the lower input of the last odd-bit XOR through its pair of followers.
xfp vdd tp15 follow_p follow_p sky130_fd_pr__nfet_01v8_lvt w=18 l=0.15 ad=5.22 as=5.22 pd=36.58 ps=36.58
xfn vdd tn15 follow_n follow_n sky130_fd_pr__nfet_01v8_lvt w=18 l=0.15 ad=5.22 as=5.22 pd=36.58 ps=36.58
xftp follow_p vbn 0 0 sky130_fd_pr__nfet_01v8 w=6 l=0.3 m=2 mult=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
xftn follow_n vbn 0 0 sky130_fd_pr__nfet_01v8 w=6 l=0.3 m=2 mult=2 ad=1.74 as=1.74 pd=12.58 ps=12.58

.control
save tp tn tp1 tn1 tp15 tn15 level x1.amp_p x1.amp_n vbn
* The error control sets the step and 60 ps caps it, off the period grid: a 20 ps cap landed
* next to a clock breakpoint and aborted (timestep too small). A 17 ps cap gave the same 30
* offsets at tt in twice the time.
tran 5p $&stop 0 60p

linearize tp tn tp1 tn1 tp15 tn15 x1.amp_p x1.amp_n vbn
let decision = v(tp) - v(tn)
let decision1 = v(tp1) - v(tn1)
let decision15 = v(tp15) - v(tn15)
let amp = v(x1.amp_p) - v(x1.amp_n)
let dt = 5e-12

* BIAS AT THE FIRST SAMPLE
* The operating point normally starts the bias at its working point. If it finds the
* zero-current state instead, the start-up takes longer than the settling periods, so VBN at
* the first sample is compared with its final value and the search is refused.
let first_sample = sample + settle*period
meas tran vbn_first find v(vbn) at=$&first_sample
let vbn_last = v(vbn)[length(v(vbn)) - 1]
let vbn_drift_pct = 100*abs(vbn_first - vbn_last)/vbn_last
echo "vbn_drift_pct = $&vbn_drift_pct"

* THRESHOLD SEARCH
* L2 holds sample k from 1 ns to 2 ns after it; the decision is read at 1.8 ns.
let first = -1
let first1 = -1
let first15 = -1
let n = 0
while n < levels
  let index = floor((sample + (settle + n)*period + 1.8e-9)/dt + 0.5)
  if first < 0
    if decision[index] > 0
      let first = n
    end
  end
  if first1 < 0
    if decision1[index] > 0
      let first1 = n
    end
  end
  if first15 < 0
    if decision15[index] > 0
      let first15 = n
    end
  end
  let n = n + 1
end

* A flip on the first level, or none, leaves the threshold outside the search range, so no
* figure is printed and the row fails.
if vbn_drift_pct > 0.5
  echo "error: the bias was still settling at the first sample"
  let first = -1
  let first1 = -1
  let first15 = -1
end
if first1 < 1
  echo "error: no decision flip of slice 1 inside the search range"
else
  let offset1_mv = 1e3*(vstart + vstep*(first1 - 0.5))
  echo "offset1_mv = $&offset1_mv"
end
if first15 < 1
  echo "error: no decision flip of slice 15 inside the search range"
else
  let offset15_mv = 1e3*(vstart + vstep*(first15 - 0.5))
  echo "offset15_mv = $&offset15_mv"
end
if first < 1
  echo "error: no decision flip of slice 8 inside the search range"
else
  let offset_mv = 1e3*(vstart + vstep*(first - 0.5))
  echo "offset_mv = $&offset_mv"

  * PREAMP GAIN
  * Taken across 10 steps on either side of the flip, 20 ps before each sample.
  let low = max(0, first - 10)
  let high = min(levels - 1, first + 10)
  let index_low = floor((sample + (settle + low)*period - 20e-12)/dt + 0.5)
  let index_high = floor((sample + (settle + high)*period - 20e-12)/dt + 0.5)
  let preamp_gain = (amp[index_high] - amp[index_low])/(vstep*(high - low))
  echo "preamp_gain = $&preamp_gain"
end
.endc
.end
