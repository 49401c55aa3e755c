* REFERENCES
vreft reft 0 1.45
rreft reft vreft 2
vrefb refb 0 0.95
rrefb refb vrefb 2
vref ref 0 1.2
rref ref vref 10

* WAKE_COUNT
* Strapped to 13 on the board.
vcount3 count3 0 {vdd}
vcount2 count2 0 {vdd}
vcount1 count1 0 0
vcount0 count0 0 {vdd}

* INPUT
* 15 cycles in 32 samples, 234 MHz at 500 MS/s: the input moves up to 0.66 mV/ps, so a sample
* taken 50 ps away from its steady instant is up to half an LSB off. Every 32nd sample repeats
* the input, and the post judges each code after READY against the same phase in the last
* record of the run.
.param record=32 cycles=15
vinpsrc inpsrc 0 sin(1.2 0.225 {cycles/record*rate})
vinnsrc innsrc 0 sin(1.2 -0.225 {cycles/record*rate})
rinp inpsrc vinp 50
rinn innsrc vinn 50

* CONVERTER
xadc vinp vinn vreft vrefb vref clkp clkn seqclk rst_n en count3 count2 count1 count0 ready
+ dp3 dn3 dp2 dn2 dp1 dn1 dp0 dn0 vdd 0 frameflash
cl3p dp3 0 20f
cl3n dn3 0 20f
cl2p dp2 0 20f
cl2n dn2 0 20f
cl1p dp1 0 20f
cl1n dn1 0 20f
cl0p dp0 0 20f
cl0n dn0 0 20f
cready ready 0 20f
