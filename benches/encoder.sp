frameflash encoder testbench

.param period=2n edge=50p
* The pin clock leads by about the buffer's delay, so CKS and CKE cross near 1 ns (rising)
* and 2 ns (falling) of every period.
.param lead=0.7n
.param skew=0

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
vlow low 0 {vdd-0.3}
vref ref 0 1.2
rref ref vref 10
vpd pdsrc 0 0
rpd pdsrc pd 100
xbias vref pd vbn vcas bias_ok vdd 0 bias
cw_bias_ok bias_ok 0 20f $ route to the sequencer
cw_vbn vbn 0 150f $ bias distribution, as in the core
cw_vcas vcas 0 100f $ beside VBN

* CLOCK
vclkp clkpsrc 0 pulse({vdd-0.45} {vdd-0.15} {lead} {edge} {edge} {period/2-edge} {period})
vclkn clknsrc 0 pulse({vdd-0.15} {vdd-0.45} {lead} {edge} {edge} {period/2-edge} {period})
rclkp clkpsrc clkp 50
rclkn clknsrc clkn 50
xclkbuf clkp clkn vbn vcas cksp cksn ckep cken vdd 0 clkbuf
cw_cksp cksp 0 61f $ slice column line
cw_cksn cksn 0 61f
cw_ckep ckep 0 25f $ line to the encoder ranks
cw_cken cken 0 25f

* CLOCK LOAD OF THE SLICES
* The fifteen slices load CKS with their clock pairs only. Each group is lumped into one
* device of the summed width a position, on the summed tails, with its drains on a copy of
* the data pair's source.
xsd1 vdd vdd slice_n1 0 sky130_fd_pr__nfet_01v8_lvt w=450 l=0.2 ad=130.5 as=130.5 pd=900.58 ps=900.58 $ 15 L1 data pairs
xsc1t slice_n1 cksp slice_tail1 0 sky130_fd_pr__nfet_01v8_lvt w=6.67 l=0.15 m=90 mult=90 ad=1.9343 as=1.9343 pd=13.92 ps=13.92 $ 15 clock devices
xsc1h slice_n1 cksn slice_tail1 0 sky130_fd_pr__nfet_01v8_lvt w=6.67 l=0.15 m=90 mult=90 ad=1.9343 as=1.9343 pd=13.92 ps=13.92
xst1 slice_tail1 vbn 0 0 sky130_fd_pr__nfet_01v8 w=6 l=0.3 m=90 mult=90 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 45 unit tails
xsd2 vdd vdd slice_n2 0 sky130_fd_pr__nfet_01v8_lvt w=240 l=0.15 ad=69.6 as=69.6 pd=480.58 ps=480.58 $ 15 L2 data pairs
xsc2t slice_n2 cksn slice_tail2 0 sky130_fd_pr__nfet_01v8_lvt w=6.67 l=0.15 m=90 mult=90 ad=1.9343 as=1.9343 pd=13.92 ps=13.92
xsc2h slice_n2 cksp slice_tail2 0 sky130_fd_pr__nfet_01v8_lvt w=6.67 l=0.15 m=90 mult=90 ad=1.9343 as=1.9343 pd=13.92 ps=13.92
xst2 slice_tail2 vbn 0 0 sky130_fd_pr__nfet_01v8 w=6 l=0.3 m=90 mult=90 ad=1.74 as=1.74 pd=12.58 ps=12.58

* PREAMP TAILS OF THE SLICES
* Thirty cascoded preamp tails, lumped, so that VBN and VCAS carry their real gate load.
xpc vdd vcas preamp_tail 0 sky130_fd_pr__nfet_01v8_lvt w=640.2 l=0.15 ad=185.66 as=185.66 pd=1280.98 ps=1280.98
xpt preamp_tail vbn 0 0 sky130_fd_pr__nfet_01v8 w=6 l=0.3 m=120 mult=120 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 60 unit tails

* THERMOMETER CODE
* Bit k of code i starts to move at the CKS falling crossing near 2i ns, when the slices'
* L2 opens. A real L2 output moves its clock-to-output delay later, so the bench is early by
* that much and covers the hold race at rank G. The sequence is the sixteen codes in the
* order 0 15 1 14 ... 7 8, then seven single bubbles, each followed by a distant code.
vbit1 bit1 0 pwl(0 0 {4n+skew} 0 {4.05n+skew} 1 {42n+skew} 1 {42.05n+skew} 0 {44n+skew} 0 {44.05n+skew} 1 {62n+skew} 1 {62.05n+skew} 0)
vbit2 bit2 0 pwl(0 0 {4n+skew} 0 {4.05n+skew} 1 {6n+skew} 1 {6.05n+skew} 0 {8n+skew} 0 {8.05n+skew} 1 {50n+skew} 1 {50.05n+skew} 0 {52n+skew} 0 {52.05n+skew} 1 {62n+skew} 1 {62.05n+skew} 0)
vbit3 bit3 0 pwl(0 0 {4n+skew} 0 {4.05n+skew} 1 {6n+skew} 1 {6.05n+skew} 0 {8n+skew} 0 {8.05n+skew} 1 {10n+skew} 1 {10.05n+skew} 0 {12n+skew} 0 {12.05n+skew} 1 {42n+skew} 1 {42.05n+skew} 0 {44n+skew} 0 {44.05n+skew} 1 {48n+skew} 1 {48.05n+skew} 0 {50n+skew} 0 {50.05n+skew} 1 {62n+skew} 1 {62.05n+skew} 0)
vbit4 bit4 0 pwl(0 0 {4n+skew} 0 {4.05n+skew} 1 {6n+skew} 1 {6.05n+skew} 0 {8n+skew} 0 {8.05n+skew} 1 {10n+skew} 1 {10.05n+skew} 0 {12n+skew} 0 {12.05n+skew} 1 {14n+skew} 1 {14.05n+skew} 0 {16n+skew} 0 {16.05n+skew} 1 {42n+skew} 1 {42.05n+skew} 0 {44n+skew} 0 {44.05n+skew} 1 {48n+skew} 1 {48.05n+skew} 0 {52n+skew} 0 {52.05n+skew} 1 {54n+skew} 1 {54.05n+skew} 0 {56n+skew} 0 {56.05n+skew} 1 {62n+skew} 1 {62.05n+skew} 0)
vbit5 bit5 0 pwl(0 0 {4n+skew} 0 {4.05n+skew} 1 {6n+skew} 1 {6.05n+skew} 0 {8n+skew} 0 {8.05n+skew} 1 {10n+skew} 1 {10.05n+skew} 0 {12n+skew} 0 {12.05n+skew} 1 {14n+skew} 1 {14.05n+skew} 0 {16n+skew} 0 {16.05n+skew} 1 {18n+skew} 1 {18.05n+skew} 0 {20n+skew} 0 {20.05n+skew} 1 {34n+skew} 1 {34.05n+skew} 0 {36n+skew} 0 {36.05n+skew} 1 {42n+skew} 1 {42.05n+skew} 0 {44n+skew} 0 {44.05n+skew} 1 {48n+skew} 1 {48.05n+skew} 0 {52n+skew} 0 {52.05n+skew} 1 {62n+skew} 1 {62.05n+skew} 0)
vbit6 bit6 0 pwl(0 0 {4n+skew} 0 {4.05n+skew} 1 {6n+skew} 1 {6.05n+skew} 0 {8n+skew} 0 {8.05n+skew} 1 {10n+skew} 1 {10.05n+skew} 0 {12n+skew} 0 {12.05n+skew} 1 {14n+skew} 1 {14.05n+skew} 0 {16n+skew} 0 {16.05n+skew} 1 {18n+skew} 1 {18.05n+skew} 0 {20n+skew} 0 {20.05n+skew} 1 {22n+skew} 1 {22.05n+skew} 0 {24n+skew} 0 {24.05n+skew} 1 {42n+skew} 1 {42.05n+skew} 0 {44n+skew} 0 {44.05n+skew} 1 {48n+skew} 1 {48.05n+skew} 0 {52n+skew} 0 {52.05n+skew} 1 {54n+skew} 1 {54.05n+skew} 0 {56n+skew} 0 {56.05n+skew} 1 {62n+skew} 1 {62.05n+skew} 0)
vbit7 bit7 0 pwl(0 0 {4n+skew} 0 {4.05n+skew} 1 {6n+skew} 1 {6.05n+skew} 0 {8n+skew} 0 {8.05n+skew} 1 {10n+skew} 1 {10.05n+skew} 0 {12n+skew} 0 {12.05n+skew} 1 {14n+skew} 1 {14.05n+skew} 0 {16n+skew} 0 {16.05n+skew} 1 {18n+skew} 1 {18.05n+skew} 0 {20n+skew} 0 {20.05n+skew} 1 {22n+skew} 1 {22.05n+skew} 0 {24n+skew} 0 {24.05n+skew} 1 {26n+skew} 1 {26.05n+skew} 0 {28n+skew} 0 {28.05n+skew} 1 {34n+skew} 1 {34.05n+skew} 0 {36n+skew} 0 {36.05n+skew} 1 {40n+skew} 1 {40.05n+skew} 0 {44n+skew} 0 {44.05n+skew} 1 {48n+skew} 1 {48.05n+skew} 0 {52n+skew} 0 {52.05n+skew} 1 {54n+skew} 1 {54.05n+skew} 0 {56n+skew} 0 {56.05n+skew} 1 {60n+skew} 1 {60.05n+skew} 0)
vbit8 bit8 0 pwl(0 0 {4n+skew} 0 {4.05n+skew} 1 {6n+skew} 1 {6.05n+skew} 0 {8n+skew} 0 {8.05n+skew} 1 {10n+skew} 1 {10.05n+skew} 0 {12n+skew} 0 {12.05n+skew} 1 {14n+skew} 1 {14.05n+skew} 0 {16n+skew} 0 {16.05n+skew} 1 {18n+skew} 1 {18.05n+skew} 0 {20n+skew} 0 {20.05n+skew} 1 {22n+skew} 1 {22.05n+skew} 0 {24n+skew} 0 {24.05n+skew} 1 {26n+skew} 1 {26.05n+skew} 0 {28n+skew} 0 {28.05n+skew} 1 {30n+skew} 1 {30.05n+skew} 0 {32n+skew} 0 {32.05n+skew} 1 {34n+skew} 1 {34.05n+skew} 0 {36n+skew} 0 {36.05n+skew} 1 {40n+skew} 1 {40.05n+skew} 0 {44n+skew} 0 {44.05n+skew} 1 {48n+skew} 1 {48.05n+skew} 0 {52n+skew} 0 {52.05n+skew} 1 {54n+skew} 1 {54.05n+skew} 0 {56n+skew} 0 {56.05n+skew} 1 {58n+skew} 1 {58.05n+skew} 0)
vbit9 bit9 0 pwl(0 0 {4n+skew} 0 {4.05n+skew} 1 {6n+skew} 1 {6.05n+skew} 0 {8n+skew} 0 {8.05n+skew} 1 {10n+skew} 1 {10.05n+skew} 0 {12n+skew} 0 {12.05n+skew} 1 {14n+skew} 1 {14.05n+skew} 0 {16n+skew} 0 {16.05n+skew} 1 {18n+skew} 1 {18.05n+skew} 0 {20n+skew} 0 {20.05n+skew} 1 {22n+skew} 1 {22.05n+skew} 0 {24n+skew} 0 {24.05n+skew} 1 {26n+skew} 1 {26.05n+skew} 0 {28n+skew} 0 {28.05n+skew} 1 {30n+skew} 1 {30.05n+skew} 0 {36n+skew} 0 {36.05n+skew} 1 {40n+skew} 1 {40.05n+skew} 0 {44n+skew} 0 {44.05n+skew} 1 {48n+skew} 1 {48.05n+skew} 0 {52n+skew} 0 {52.05n+skew} 1 {54n+skew} 1 {54.05n+skew} 0 {56n+skew} 0 {56.05n+skew} 1 {60n+skew} 1 {60.05n+skew} 0)
vbit10 bit10 0 pwl(0 0 {4n+skew} 0 {4.05n+skew} 1 {6n+skew} 1 {6.05n+skew} 0 {8n+skew} 0 {8.05n+skew} 1 {10n+skew} 1 {10.05n+skew} 0 {12n+skew} 0 {12.05n+skew} 1 {14n+skew} 1 {14.05n+skew} 0 {16n+skew} 0 {16.05n+skew} 1 {18n+skew} 1 {18.05n+skew} 0 {20n+skew} 0 {20.05n+skew} 1 {22n+skew} 1 {22.05n+skew} 0 {24n+skew} 0 {24.05n+skew} 1 {26n+skew} 1 {26.05n+skew} 0 {44n+skew} 0 {44.05n+skew} 1 {48n+skew} 1 {48.05n+skew} 0 {52n+skew} 0 {52.05n+skew} 1 {54n+skew} 1 {54.05n+skew} 0 {56n+skew} 0 {56.05n+skew} 1 {58n+skew} 1 {58.05n+skew} 0)
vbit11 bit11 0 pwl(0 0 {4n+skew} 0 {4.05n+skew} 1 {6n+skew} 1 {6.05n+skew} 0 {8n+skew} 0 {8.05n+skew} 1 {10n+skew} 1 {10.05n+skew} 0 {12n+skew} 0 {12.05n+skew} 1 {14n+skew} 1 {14.05n+skew} 0 {16n+skew} 0 {16.05n+skew} 1 {18n+skew} 1 {18.05n+skew} 0 {20n+skew} 0 {20.05n+skew} 1 {22n+skew} 1 {22.05n+skew} 0 {38n+skew} 0 {38.05n+skew} 1 {40n+skew} 1 {40.05n+skew} 0 {44n+skew} 0 {44.05n+skew} 1 {48n+skew} 1 {48.05n+skew} 0 {52n+skew} 0 {52.05n+skew} 1 {54n+skew} 1 {54.05n+skew} 0)
vbit12 bit12 0 pwl(0 0 {4n+skew} 0 {4.05n+skew} 1 {6n+skew} 1 {6.05n+skew} 0 {8n+skew} 0 {8.05n+skew} 1 {10n+skew} 1 {10.05n+skew} 0 {12n+skew} 0 {12.05n+skew} 1 {14n+skew} 1 {14.05n+skew} 0 {16n+skew} 0 {16.05n+skew} 1 {18n+skew} 1 {18.05n+skew} 0 {44n+skew} 0 {44.05n+skew} 1 {48n+skew} 1 {48.05n+skew} 0 {52n+skew} 0 {52.05n+skew} 1 {54n+skew} 1 {54.05n+skew} 0)
vbit13 bit13 0 pwl(0 0 {4n+skew} 0 {4.05n+skew} 1 {6n+skew} 1 {6.05n+skew} 0 {8n+skew} 0 {8.05n+skew} 1 {10n+skew} 1 {10.05n+skew} 0 {12n+skew} 0 {12.05n+skew} 1 {14n+skew} 1 {14.05n+skew} 0 {44n+skew} 0 {44.05n+skew} 1 {48n+skew} 1 {48.05n+skew} 0)
vbit14 bit14 0 pwl(0 0 {4n+skew} 0 {4.05n+skew} 1 {6n+skew} 1 {6.05n+skew} 0 {8n+skew} 0 {8.05n+skew} 1 {10n+skew} 1 {10.05n+skew} 0)
vbit15 bit15 0 pwl(0 0 {4n+skew} 0 {4.05n+skew} 1 {6n+skew} 1 {6.05n+skew} 0 {46n+skew} 0 {46.05n+skew} 1 {48n+skew} 1 {48.05n+skew} 0)

* CML DRIVERS
* Each side is a Thevenin copy of a slice output (VDD or VDD-0.3 V behind its 2 kOhm load).
etp1 tpd1 low bit1 0 0.3
etn1 tnd1 vdd bit1 0 -0.3
rtp1 tpd1 tp1 2k
rtn1 tnd1 tn1 2k
etp2 tpd2 low bit2 0 0.3
etn2 tnd2 vdd bit2 0 -0.3
rtp2 tpd2 tp2 2k
rtn2 tnd2 tn2 2k
etp3 tpd3 low bit3 0 0.3
etn3 tnd3 vdd bit3 0 -0.3
rtp3 tpd3 tp3 2k
rtn3 tnd3 tn3 2k
etp4 tpd4 low bit4 0 0.3
etn4 tnd4 vdd bit4 0 -0.3
rtp4 tpd4 tp4 2k
rtn4 tnd4 tn4 2k
etp5 tpd5 low bit5 0 0.3
etn5 tnd5 vdd bit5 0 -0.3
rtp5 tpd5 tp5 2k
rtn5 tnd5 tn5 2k
etp6 tpd6 low bit6 0 0.3
etn6 tnd6 vdd bit6 0 -0.3
rtp6 tpd6 tp6 2k
rtn6 tnd6 tn6 2k
etp7 tpd7 low bit7 0 0.3
etn7 tnd7 vdd bit7 0 -0.3
rtp7 tpd7 tp7 2k
rtn7 tnd7 tn7 2k
etp8 tpd8 low bit8 0 0.3
etn8 tnd8 vdd bit8 0 -0.3
rtp8 tpd8 tp8 2k
rtn8 tnd8 tn8 2k
etp9 tpd9 low bit9 0 0.3
etn9 tnd9 vdd bit9 0 -0.3
rtp9 tpd9 tp9 2k
rtn9 tnd9 tn9 2k
etp10 tpd10 low bit10 0 0.3
etn10 tnd10 vdd bit10 0 -0.3
rtp10 tpd10 tp10 2k
rtn10 tnd10 tn10 2k
etp11 tpd11 low bit11 0 0.3
etn11 tnd11 vdd bit11 0 -0.3
rtp11 tpd11 tp11 2k
rtn11 tnd11 tn11 2k
etp12 tpd12 low bit12 0 0.3
etn12 tnd12 vdd bit12 0 -0.3
rtp12 tpd12 tp12 2k
rtn12 tnd12 tn12 2k
etp13 tpd13 low bit13 0 0.3
etn13 tnd13 vdd bit13 0 -0.3
rtp13 tpd13 tp13 2k
rtn13 tnd13 tn13 2k
etp14 tpd14 low bit14 0 0.3
etn14 tnd14 vdd bit14 0 -0.3
rtp14 tpd14 tp14 2k
rtn14 tnd14 tn14 2k
etp15 tpd15 low bit15 0 0.3
etn15 tnd15 vdd bit15 0 -0.3
rtp15 tpd15 tp15 2k
rtn15 tnd15 tn15 2k

* SLICE TO ENCODER WIRES
cw_tp1 tp1 0 8f $ 80 um, as in the core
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

* ENCODER
xenc tp1 tn1 tp2 tn2 tp3 tn3 tp4 tn4 tp5 tn5 tp6 tn6 tp7 tn7 tp8 tn8 tp9 tn9 tp10 tn10 tp11 tn11 tp12 tn12 tp13 tn13 tp14 tn14 tp15 tn15 ckep cken vbn dp3 dn3 dp2 dn2 dp1 dn1 dp0 dn0 vdd 0 encoder

* OUTPUT LOAD
cdp3 dp3 0 20f
cdn3 dn3 0 20f
cdp2 dp2 0 20f
cdn2 dn2 0 20f
cdp1 dp1 0 20f
cdn1 dn1 0 20f
cdp0 dp0 0 20f
cdn0 dn0 0 20f

.control
save cksp cksn

* CLOCK TIMING
* A short first run finds the CKS falling crossing of this corner, and the stimulus is moved
* onto it before the full run.
tran 5p 4.5n
meas tran cks_fall when v(cksp)=v(cksn) fall=1 from=3n
let shift = cks_fall - 4e-9
alterparam skew=$&shift
reset
save dp3 dn3 dp2 dn2 dp1 dn1 dp0 dn0 cksp cksn ckep cken xenc.gray2p xenc.g2p @m.xenc.xg0a.xt1.msky130_fd_pr__nfet_01v8[vds] @m.xenc.xg0a.xt1.msky130_fd_pr__nfet_01v8[vdsat] @m.xenc.xg0.xt1.msky130_fd_pr__nfet_01v8[vds] @m.xenc.xg0.xt1.msky130_fd_pr__nfet_01v8[vdsat] @m.xenc.xb0.xt1.msky130_fd_pr__nfet_01v8[vds] @m.xenc.xb0.xt1.msky130_fd_pr__nfet_01v8[vdsat] @m.xenc.xlg3.xt1.msky130_fd_pr__nfet_01v8[vds] @m.xenc.xlg3.xt1.msky130_fd_pr__nfet_01v8[vdsat] @m.xenc.xlb0.xt1.msky130_fd_pr__nfet_01v8[vds] @m.xenc.xlb0.xt1.msky130_fd_pr__nfet_01v8[vdsat] @m.xenc.xg0.xshift.xtp.msky130_fd_pr__nfet_01v8[vds] @m.xenc.xg0.xshift.xtp.msky130_fd_pr__nfet_01v8[vdsat] @m.xenc.xb0.xshift.xtp.msky130_fd_pr__nfet_01v8[vds] @m.xenc.xb0.xshift.xtp.msky130_fd_pr__nfet_01v8[vdsat]
tran 5p 62.1n
linearize
meas tran launch when v(cksp)=v(cksn) fall=1 from=3n
meas tran cke_fall when v(ckep)=v(cken) fall=1 from=3n
meas tran cke_rise when v(ckep)=v(cken) rise=1 from=2n
let fall_shift = cke_fall - 4e-9
let rise_shift = cke_rise - 3e-9

* SAMPLED CODES
* Code i is read 250 ps before CKE falls near 2i+4 ns, at the end of the high phase in which
* rank B holds it.
compose index values 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 19 21 23 25 27 29
compose bubble values 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 1 1 1 1 1 1 1
compose expect values 0 15 1 14 2 13 3 12 4 11 5 10 6 9 7 8 7 8 3 12 0 2 6
compose base values 0 15 1 14 2 13 3 12 4 11 5 10 6 9 7 8 6 9 2 13 3 5 9
let code_errors = 0
let bubble_errors = 0
let bubble_mismatches = 0
let xor_high = 0
let xor_low = 10
let latch_high = 0
let latch_low = 10
let out_high = 0
let out_low = 10
let n = 0
while n < length(index)
  let point = floor((2e-9*index[n] + 4e-9 + fall_shift - 250e-12)/5e-12 + 0.5)
  let code = 8*(v(dp3)[point] gt v(dn3)[point]) + 4*(v(dp2)[point] gt v(dn2)[point]) + 2*(v(dp1)[point] gt v(dn1)[point]) + (v(dp0)[point] gt v(dn0)[point])
  let wanted = expect[n]
  let near = base[n]
  if bubble[n] = 0
    if code ne wanted
      let code_errors = code_errors + 1
    end
  else
    if abs(code - near) > 1
      let bubble_errors = bubble_errors + 1
    end
    if code ne wanted
      let bubble_mismatches = bubble_mismatches + 1
    end
  end
  let x = v(xenc.gray2p)[point]
  let xor_high = max(xor_high, x)
  let xor_low = min(xor_low, x)
  let x = v(xenc.g2p)[point]
  let latch_high = max(latch_high, x)
  let latch_low = min(latch_low, x)
  let x = v(dp0)[point]
  let out_high = max(out_high, x)
  let out_low = min(out_low, x)
  let slot = index[n]
  echo "slot $&slot wanted $&wanted read $&code"
  let n = n + 1
end

* SWINGS
let xor_swing_mv = 1000*(xor_high - xor_low)
let latch_swing_mv = 1000*(latch_high - latch_low)
let swing_mv = min(xor_swing_mv, latch_swing_mv)
let output_swing_mv = 1000*(out_high - out_low)

* INPUT TIMING
* A negative figure means the inputs start to move before CKE falls at the encoder pins.
let input_after_clock_ps = 1e12*(launch - cke_fall)

* TAIL MARGIN
* The least VDS - VDSAT read from the models, for a tail of each gate type, 250 ps before
* the CKE crossing that closes the rank the gate feeds. That is the falling crossing for the
* Gray XORs, the rising one for the binary chain and both for the ranks. Gray bit 0 passes
* three XORs and is still settling 250 ps before the rising crossing, and a tail dips while
* both sides of its lower pair sit near their crossing level, so that point is left out.
let tail_margin_mv = 10000
let margin = 1000*(@m.xenc.xg0a.xt1.msky130_fd_pr__nfet_01v8[vds] - @m.xenc.xg0a.xt1.msky130_fd_pr__nfet_01v8[vdsat])
let least = 10000
let n = 4
while n < 62
  let point = floor((1e-9*n + fall_shift - 250e-12)/5e-12 + 0.5)
  let least = min(least, margin[point])
  let n = n + 2
end
echo "margin_xor_first = $&least"
let tail_margin_mv = min(tail_margin_mv, least)
let margin = 1000*(@m.xenc.xg0.xt1.msky130_fd_pr__nfet_01v8[vds] - @m.xenc.xg0.xt1.msky130_fd_pr__nfet_01v8[vdsat])
let least = 10000
let n = 4
while n < 62
  let point = floor((1e-9*n + fall_shift - 250e-12)/5e-12 + 0.5)
  let least = min(least, margin[point])
  let n = n + 2
end
echo "margin_xor_last = $&least"
let tail_margin_mv = min(tail_margin_mv, least)
let margin = 1000*(@m.xenc.xb0.xt1.msky130_fd_pr__nfet_01v8[vds] - @m.xenc.xb0.xt1.msky130_fd_pr__nfet_01v8[vdsat])
let least = 10000
let n = 5
while n < 62
  let point = floor((1e-9*n + rise_shift - 250e-12)/5e-12 + 0.5)
  let least = min(least, margin[point])
  let n = n + 2
end
echo "margin_xor_chain = $&least"
let tail_margin_mv = min(tail_margin_mv, least)
let margin = 1000*(@m.xenc.xlg3.xt1.msky130_fd_pr__nfet_01v8[vds] - @m.xenc.xlg3.xt1.msky130_fd_pr__nfet_01v8[vdsat])
let least = 10000
let n = 4
while n < 62
  let point = floor((1e-9*n + rise_shift - 250e-12)/5e-12 + 0.5)
  if n - 2*floor(n/2) = 0
    let point = floor((1e-9*n + fall_shift - 250e-12)/5e-12 + 0.5)
  end
  let least = min(least, margin[point])
  let n = n + 1
end
echo "margin_latch_g = $&least"
let tail_margin_mv = min(tail_margin_mv, least)
let margin = 1000*(@m.xenc.xlb0.xt1.msky130_fd_pr__nfet_01v8[vds] - @m.xenc.xlb0.xt1.msky130_fd_pr__nfet_01v8[vdsat])
let least = 10000
let n = 4
while n < 62
  let point = floor((1e-9*n + rise_shift - 250e-12)/5e-12 + 0.5)
  if n - 2*floor(n/2) = 0
    let point = floor((1e-9*n + fall_shift - 250e-12)/5e-12 + 0.5)
  end
  let least = min(least, margin[point])
  let n = n + 1
end
echo "margin_latch_b = $&least"
let tail_margin_mv = min(tail_margin_mv, least)
let margin = 1000*(@m.xenc.xg0.xshift.xtp.msky130_fd_pr__nfet_01v8[vds] - @m.xenc.xg0.xshift.xtp.msky130_fd_pr__nfet_01v8[vdsat])
let least = 10000
let n = 4
while n < 62
  let point = floor((1e-9*n + fall_shift - 250e-12)/5e-12 + 0.5)
  let least = min(least, margin[point])
  let n = n + 2
end
echo "margin_follower = $&least"
let tail_margin_mv = min(tail_margin_mv, least)
let margin = 1000*(@m.xenc.xb0.xshift.xtp.msky130_fd_pr__nfet_01v8[vds] - @m.xenc.xb0.xshift.xtp.msky130_fd_pr__nfet_01v8[vdsat])
let least = 10000
let n = 5
while n < 62
  let point = floor((1e-9*n + rise_shift - 250e-12)/5e-12 + 0.5)
  let least = min(least, margin[point])
  let n = n + 2
end
echo "margin_follower_chain = $&least"
let tail_margin_mv = min(tail_margin_mv, least)

echo "code_errors = $&code_errors"
echo "bubble_errors = $&bubble_errors"
echo "bubble_mismatches = $&bubble_mismatches"
echo "xor_swing_mv = $&xor_swing_mv"
echo "latch_swing_mv = $&latch_swing_mv"
echo "swing_mv = $&swing_mv"
echo "output_swing_mv = $&output_swing_mv"
echo "tail_margin_mv = $&tail_margin_mv"
echo "input_after_clock_ps = $&input_after_clock_ps"
.endc
.end
