frameflash model: clocked offsets and hysteresis of all fifteen slices on one staircase

.include SIGNOFF_HEADER
.include SIGNOFF_NETLIST

* The converter's blocks in the order of frameflash_core, at the top level so that each slice
* takes its own input: one seed then draws the same mismatch as in the slices deck. Each slice
* sees one staircase, up and then down again, moved to its own centre, so one run finds every
* slice's clocked threshold from below and from above. The staircase (settle, levels, vstart,
* vstep, the source vlevel on node `level`) and the centres (centre1 to centre15) come from the
* included file; level k is flat from 0.3 ns after sample settle+k-1 to sample settle+k.
.param period=2n edge=50p
* L1 samples on the first CKS fall, about 1.23 ns at tt; L2 holds sample k from the next rise of
* CKS, so the decision read 1.8 ns after `sample` is held at every corner.
.param sample=1.23n
.include OFFSET_LEVELS
.param stop={sample + (settle + 2*levels)*period + 2n}
.csparam sample={sample} period={period} settle={settle} levels={levels}
.csparam vstart={vstart} vstep={vstep} stop={stop}

* SUPPLY AND REFERENCES
vdd vdd 0 {vdd}
vreft reft 0 1.45
rreft reft vreft 2 $ reference buffer output
vrefb refb 0 0.95
rrefb refb vrefb 2
vref ref 0 1.2
rref ref vref 10
vpd pdsrc 0 0
rpd pdsrc pd 100

* CLOCK
vclkp clkpsrc 0 pulse({vdd-0.45} {vdd-0.15} 0 {edge} {edge} {period/2-edge} {period})
vclkn clknsrc 0 pulse({vdd-0.15} {vdd-0.45} 0 {edge} {edge} {period/2-edge} {period})
rclkp clkpsrc clkp 50
rclkn clknsrc clkn 50

* INPUT
vcm common 0 1.2
eshift1 level1 0 value={v(level) + centre1}
einp1 inp1_src common level1 0 0.5
einn1 inn1_src common level1 0 -0.5
rinp1 inp1_src vinp1 50
rinn1 inn1_src vinn1 50
eshift2 level2 0 value={v(level) + centre2}
einp2 inp2_src common level2 0 0.5
einn2 inn2_src common level2 0 -0.5
rinp2 inp2_src vinp2 50
rinn2 inn2_src vinn2 50
eshift3 level3 0 value={v(level) + centre3}
einp3 inp3_src common level3 0 0.5
einn3 inn3_src common level3 0 -0.5
rinp3 inp3_src vinp3 50
rinn3 inn3_src vinn3 50
eshift4 level4 0 value={v(level) + centre4}
einp4 inp4_src common level4 0 0.5
einn4 inn4_src common level4 0 -0.5
rinp4 inp4_src vinp4 50
rinn4 inn4_src vinn4 50
eshift5 level5 0 value={v(level) + centre5}
einp5 inp5_src common level5 0 0.5
einn5 inn5_src common level5 0 -0.5
rinp5 inp5_src vinp5 50
rinn5 inn5_src vinn5 50
eshift6 level6 0 value={v(level) + centre6}
einp6 inp6_src common level6 0 0.5
einn6 inn6_src common level6 0 -0.5
rinp6 inp6_src vinp6 50
rinn6 inn6_src vinn6 50
eshift7 level7 0 value={v(level) + centre7}
einp7 inp7_src common level7 0 0.5
einn7 inn7_src common level7 0 -0.5
rinp7 inp7_src vinp7 50
rinn7 inn7_src vinn7 50
eshift8 level8 0 value={v(level) + centre8}
einp8 inp8_src common level8 0 0.5
einn8 inn8_src common level8 0 -0.5
rinp8 inp8_src vinp8 50
rinn8 inn8_src vinn8 50
eshift9 level9 0 value={v(level) + centre9}
einp9 inp9_src common level9 0 0.5
einn9 inn9_src common level9 0 -0.5
rinp9 inp9_src vinp9 50
rinn9 inn9_src vinn9 50
eshift10 level10 0 value={v(level) + centre10}
einp10 inp10_src common level10 0 0.5
einn10 inn10_src common level10 0 -0.5
rinp10 inp10_src vinp10 50
rinn10 inn10_src vinn10 50
eshift11 level11 0 value={v(level) + centre11}
einp11 inp11_src common level11 0 0.5
einn11 inn11_src common level11 0 -0.5
rinp11 inp11_src vinp11 50
rinn11 inn11_src vinn11 50
eshift12 level12 0 value={v(level) + centre12}
einp12 inp12_src common level12 0 0.5
einn12 inn12_src common level12 0 -0.5
rinp12 inp12_src vinp12 50
rinn12 inn12_src vinn12 50
eshift13 level13 0 value={v(level) + centre13}
einp13 inp13_src common level13 0 0.5
einn13 inn13_src common level13 0 -0.5
rinp13 inp13_src vinp13 50
rinn13 inn13_src vinn13 50
eshift14 level14 0 value={v(level) + centre14}
einp14 inp14_src common level14 0 0.5
einn14 inn14_src common level14 0 -0.5
rinp14 inp14_src vinp14 50
rinn14 inn14_src vinn14 50
eshift15 level15 0 value={v(level) + centre15}
einp15 inp15_src common level15 0 0.5
einn15 inn15_src common level15 0 -0.5
rinp15 inp15_src vinp15 50
rinn15 inn15_src vinn15 50

* CONVERTER
xladder vreft vrefb t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 0 ladder
xbias vref pd vbn vcas bias_ok vdd 0 bias
xclkbuf clkp clkn vbn vcas cksp cksn ckep cken vdd 0 clkbuf
xslice1 vinp1 vinn1 t1 t15 cksp cksn vbn vcas tp1 tn1 vdd 0 slice
xslice2 vinp2 vinn2 t2 t14 cksp cksn vbn vcas tp2 tn2 vdd 0 slice
xslice3 vinp3 vinn3 t3 t13 cksp cksn vbn vcas tp3 tn3 vdd 0 slice
xslice4 vinp4 vinn4 t4 t12 cksp cksn vbn vcas tp4 tn4 vdd 0 slice
xslice5 vinp5 vinn5 t5 t11 cksp cksn vbn vcas tp5 tn5 vdd 0 slice
xslice6 vinp6 vinn6 t6 t10 cksp cksn vbn vcas tp6 tn6 vdd 0 slice
xslice7 vinp7 vinn7 t7 t9 cksp cksn vbn vcas tp7 tn7 vdd 0 slice
xslice8 vinp8 vinn8 t8 t8 cksp cksn vbn vcas tp8 tn8 vdd 0 slice
xslice9 vinp9 vinn9 t9 t7 cksp cksn vbn vcas tp9 tn9 vdd 0 slice
xslice10 vinp10 vinn10 t10 t6 cksp cksn vbn vcas tp10 tn10 vdd 0 slice
xslice11 vinp11 vinn11 t11 t5 cksp cksn vbn vcas tp11 tn11 vdd 0 slice
xslice12 vinp12 vinn12 t12 t4 cksp cksn vbn vcas tp12 tn12 vdd 0 slice
xslice13 vinp13 vinn13 t13 t3 cksp cksn vbn vcas tp13 tn13 vdd 0 slice
xslice14 vinp14 vinn14 t14 t2 cksp cksn vbn vcas tp14 tn14 vdd 0 slice
xslice15 vinp15 vinn15 t15 t1 cksp cksn vbn vcas tp15 tn15 vdd 0 slice
xencoder tp1 tn1 tp2 tn2 tp3 tn3 tp4 tn4 tp5 tn5 tp6 tn6 tp7 tn7 tp8 tn8 tp9 tn9 tp10 tn10 tp11 tn11 tp12 tn12 tp13 tn13 tp14 tn14 tp15 tn15 ckep cken vbn dp3 dn3 dp2 dn2 dp1 dn1 dp0 dn0 vdd 0 encoder

* WIRE LOADS
* Those of frameflash_core; each input line now carries one slice's spur.
cw_vinp1 vinp1 0 4f
cw_vinn1 vinn1 0 4f
cw_vinp2 vinp2 0 4f
cw_vinn2 vinn2 0 4f
cw_vinp3 vinp3 0 4f
cw_vinn3 vinn3 0 4f
cw_vinp4 vinp4 0 4f
cw_vinn4 vinn4 0 4f
cw_vinp5 vinp5 0 4f
cw_vinn5 vinn5 0 4f
cw_vinp6 vinp6 0 4f
cw_vinn6 vinn6 0 4f
cw_vinp7 vinp7 0 4f
cw_vinn7 vinn7 0 4f
cw_vinp8 vinp8 0 4f
cw_vinn8 vinn8 0 4f
cw_vinp9 vinp9 0 4f
cw_vinn9 vinn9 0 4f
cw_vinp10 vinp10 0 4f
cw_vinn10 vinn10 0 4f
cw_vinp11 vinp11 0 4f
cw_vinn11 vinn11 0 4f
cw_vinp12 vinp12 0 4f
cw_vinn12 vinn12 0 4f
cw_vinp13 vinp13 0 4f
cw_vinn13 vinn13 0 4f
cw_vinp14 vinp14 0 4f
cw_vinn14 vinn14 0 4f
cw_vinp15 vinp15 0 4f
cw_vinn15 vinn15 0 4f
cw_cksp cksp 0 61f
cw_cksn cksn 0 61f
cw_ckep ckep 0 25f
cw_cken cken 0 25f
cw_vbn vbn 0 150f
cw_vcas vcas 0 100f
cw_bias_ok bias_ok 0 20f $ route to the sequencer
cw_tp1 tp1 0 8f
cw_tn1 tn1 0 8f
cw_tp2 tp2 0 8f
cw_tn2 tn2 0 8f
cw_tp3 tp3 0 8f
cw_tn3 tn3 0 8f
cw_tp4 tp4 0 8f
cw_tn4 tn4 0 8f
cw_tp5 tp5 0 8f
cw_tn5 tn5 0 8f
cw_tp6 tp6 0 8f
cw_tn6 tn6 0 8f
cw_tp7 tp7 0 8f
cw_tn7 tn7 0 8f
cw_tp8 tp8 0 8f
cw_tn8 tn8 0 8f
cw_tp9 tp9 0 8f
cw_tn9 tn9 0 8f
cw_tp10 tp10 0 8f
cw_tn10 tn10 0 8f
cw_tp11 tp11 0 8f
cw_tn11 tn11 0 8f
cw_tp12 tp12 0 8f
cw_tn12 tn12 0 8f
cw_tp13 tp13 0 8f
cw_tn13 tn13 0 8f
cw_tp14 tp14 0 8f
cw_tn14 tn14 0 8f
cw_tp15 tp15 0 8f
cw_tn15 tn15 0 8f
cl3p dp3 0 20f
cl3n dn3 0 20f
cl2p dp2 0 20f
cl2n dn2 0 20f
cl1p dp1 0 20f
cl1n dn1 0 20f
cl0p dp0 0 20f
cl0n dn0 0 20f

.control
save vbn tp1 tn1 tp2 tn2 tp3 tn3 tp4 tn4 tp5 tn5 tp6 tn6 tp7 tn7 tp8 tn8 tp9 tn9 tp10 tn10 tp11 tn11 tp12 tn12 tp13 tn13 tp14 tn14 tp15 tn15
* The error control sets the step and 60 ps caps it, as in the offset deck.
tran 5p $&stop 0 60p
set wr_singlescale
set wr_vecnames
wrdata offsets.txt v(vbn) v(tp1)-v(tn1) v(tp2)-v(tn2) v(tp3)-v(tn3) v(tp4)-v(tn4) v(tp5)-v(tn5) v(tp6)-v(tn6) v(tp7)-v(tn7) v(tp8)-v(tn8) v(tp9)-v(tn9) v(tp10)-v(tn10) v(tp11)-v(tn11) v(tp12)-v(tn12) v(tp13)-v(tn13) v(tp14)-v(tn14) v(tp15)-v(tn15)
print sample period settle levels vstart vstep stop > offsets_stimulus.txt
.endc
.end
