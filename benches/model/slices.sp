frameflash model: thresholds, track path, L1 regeneration and clock-to-output of the converter

.include SIGNOFF_HEADER
.include SIGNOFF_NETLIST
.include spice/frameflash_core.spice

* TIMELINE
* The clock rests high through the triangle, so every L1 tracks: a triangle over the full
* input range gives the thresholds and the static transfer. The clock then runs, first under
* 24 samples of a full-scale sine at 211 MHz, which give the track path as the slices work,
* then under eleven samples of single levels and ramps after one idle sample.
.param rate=500e6 period={1/rate}
.param lsb=0.0625 span=0.56 sweep=6n
.param sine_start={4*sweep + 1n} clock_start={sine_start + period/2} sine_samples=24 warm=4
.param samples={sine_samples + 12} slope=0.75e9 vernier=24p
.param stop={clock_start + (samples - 1)*period + 1.2n}

* The sine lies apart from both compared records (242 MHz at 0.49 V and 102 MHz at 0.354 V):
* 27 cycles in 64 samples at the full scale, 0.5 V, whose peaks take the outer slices out of
* limiting and 62 mV past their thresholds. It is switched on and off at its zero crossings,
* the last of them inside the idle sample.
.param amplitude=0.5 frequency={27/64*rate} phase=0
.param sine_on={sine_start - phase/(360*frequency)}
.param sine_off={sine_on + ceil((clock_start + (sine_samples - 1)*period + 0.8n - sine_on)*2*frequency)/(2*frequency)}
.csparam rate={rate} span={span} sweep={sweep} amplitude={amplitude} frequency={frequency}
.csparam phase={phase} sine_start={sine_start} sine_on={sine_on} sine_off={sine_off}
.csparam clock_start={clock_start} sine_samples={sine_samples} warm={warm} samples={samples}
.csparam slope={slope} vernier={vernier} stop={stop}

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
* A CML driver at 300 mV a side with 50 ps edges, high until the first falling edge at
* clock_start. Sample n of the sine is taken on the edge that crosses at
* sine_start + (n + 0.5) period + 25 ps, as in the sine deck.
vclkp clkpsrc 0 pulse({vdd-0.15} {vdd-0.45} {clock_start} 50p 50p {period/2-50p} {period})
vclkn clknsrc 0 pulse({vdd-0.45} {vdd-0.15} {clock_start} 50p 50p {period/2-50p} {period})
rclkp clkpsrc clkp 50
rclkn clknsrc clkn 50

* INPUT
* Triangle, then the sine, then one input a sample, each set just after the sample before.
* Ramp samples 1 to 4 ramp through the whole input range at 0.75 V/ns, up and down in turn,
* each crossing zero 24 ps later against its own clock edge than the one before, so that
* their codes bracket the instant at which the slices sample. Ramp sample 0 lies half an LSB
* below slice 8's threshold. The last ramp is cut short after its sample, so that the
* preamplifiers have settled when samples 5 to 10 start L1's regeneration from steady levels
* 1, 5 and 9 mV to either side of slice 8's ideal threshold. Under mismatch one of them still
* lies within 2 mV of the threshold for offsets up to 11 mV.
.param half={lsb/2}
.param edge0={clock_start + (sine_samples + 1)*period + 25p}
.param cross1={edge0 + 1*period + (1 - 2.5)*vernier}
.param cross2={edge0 + 2*period + (2 - 2.5)*vernier}
.param cross3={edge0 + 3*period + (3 - 2.5)*vernier}
.param cross4={edge0 + 4*period + (4 - 2.5)*vernier}
.csparam edge0={edge0}
vtriangle triangle 0 pwl(0 {-span} {2*sweep} {span} {4*sweep} {-span} {4*sweep + 0.5n} 0
+ {sine_off} 0 {sine_off + 50p} {-half}
+ {edge0 + 0.55n} {-half} {edge0 + 0.6n} {-span}
+ {cross1 - span/slope} {-span} {cross1 + span/slope} {span}
+ {cross2 - span/slope} {span} {cross2 + span/slope} {-span}
+ {cross3 - span/slope} {-span} {cross3 + span/slope} {span}
+ {cross4 - span/slope} {span} {edge0 + 4*period + 0.5n} {slope*(cross4 - edge0 - 4*period - 0.5n)}
+ {edge0 + 4*period + 0.55n} 1m
+ {edge0 + 5*period + 0.55n} 1m {edge0 + 5*period + 0.6n} -1m
+ {edge0 + 6*period + 0.55n} -1m {edge0 + 6*period + 0.6n} 5m
+ {edge0 + 7*period + 0.55n} 5m {edge0 + 7*period + 0.6n} -5m
+ {edge0 + 8*period + 0.55n} -5m {edge0 + 8*period + 0.6n} 9m
+ {edge0 + 9*period + 0.55n} 9m {edge0 + 9*period + 0.6n} -9m)
bsine sine 0 v = (time > sine_on && time < sine_off) ? amplitude*sin(2*pi*frequency*(time - sine_start) + phase*pi/180) : 0
ediff diff 0 value={v(triangle) + v(sine)}
einp inpsrc 0 value={1.2 + v(diff)/2}
einn innsrc 0 value={1.2 - v(diff)/2}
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

.control
save clkp clkn xcore.cksp xcore.cksn diff vinp vinn dp3 dn3 dp2 dn2 dp1 dn1 dp0 dn0
save xcore.tp8 xcore.tn8
save xcore.xslice1.amp_p xcore.xslice1.amp_n
save xcore.xslice2.amp_p xcore.xslice2.amp_n
save xcore.xslice3.amp_p xcore.xslice3.amp_n
save xcore.xslice4.amp_p xcore.xslice4.amp_n
save xcore.xslice5.amp_p xcore.xslice5.amp_n
save xcore.xslice6.amp_p xcore.xslice6.amp_n
save xcore.xslice7.amp_p xcore.xslice7.amp_n
save xcore.xslice8.amp_p xcore.xslice8.amp_n
save xcore.xslice9.amp_p xcore.xslice9.amp_n
save xcore.xslice10.amp_p xcore.xslice10.amp_n
save xcore.xslice11.amp_p xcore.xslice11.amp_n
save xcore.xslice12.amp_p xcore.xslice12.amp_n
save xcore.xslice13.amp_p xcore.xslice13.amp_n
save xcore.xslice14.amp_p xcore.xslice14.amp_n
save xcore.xslice15.amp_p xcore.xslice15.amp_n
save xcore.xslice1.l1_p xcore.xslice1.l1_n xcore.xslice2.l1_p xcore.xslice2.l1_n
save xcore.xslice3.l1_p xcore.xslice3.l1_n xcore.xslice4.l1_p xcore.xslice4.l1_n
save xcore.xslice5.l1_p xcore.xslice5.l1_n xcore.xslice6.l1_p xcore.xslice6.l1_n
save xcore.xslice7.l1_p xcore.xslice7.l1_n xcore.xslice8.l1_p xcore.xslice8.l1_n
save xcore.xslice9.l1_p xcore.xslice9.l1_n xcore.xslice10.l1_p xcore.xslice10.l1_n
save xcore.xslice11.l1_p xcore.xslice11.l1_n xcore.xslice12.l1_p xcore.xslice12.l1_n
save xcore.xslice13.l1_p xcore.xslice13.l1_n xcore.xslice14.l1_p xcore.xslice14.l1_n
save xcore.xslice15.l1_p xcore.xslice15.l1_n
* The error control sets the step and 40 ps caps it. A 20 ps cap gave the same parameters at
* tt within 1.3 % (regeneration) in nearly twice the time.
tran 1p $&stop 0 40p
set wr_singlescale
set wr_vecnames
wrdata slices.txt v(clkp)-v(clkn) v(xcore.cksp)-v(xcore.cksn) v(diff) v(vinp)-v(vinn)
+ v(xcore.tp8)-v(xcore.tn8) v(dp3)-v(dn3) v(dp2)-v(dn2) v(dp1)-v(dn1) v(dp0)-v(dn0)
+ v(xcore.xslice1.l1_p)-v(xcore.xslice1.l1_n) v(xcore.xslice2.l1_p)-v(xcore.xslice2.l1_n)
+ v(xcore.xslice3.l1_p)-v(xcore.xslice3.l1_n) v(xcore.xslice4.l1_p)-v(xcore.xslice4.l1_n)
+ v(xcore.xslice5.l1_p)-v(xcore.xslice5.l1_n) v(xcore.xslice6.l1_p)-v(xcore.xslice6.l1_n)
+ v(xcore.xslice7.l1_p)-v(xcore.xslice7.l1_n) v(xcore.xslice8.l1_p)-v(xcore.xslice8.l1_n)
+ v(xcore.xslice9.l1_p)-v(xcore.xslice9.l1_n) v(xcore.xslice10.l1_p)-v(xcore.xslice10.l1_n)
+ v(xcore.xslice11.l1_p)-v(xcore.xslice11.l1_n) v(xcore.xslice12.l1_p)-v(xcore.xslice12.l1_n)
+ v(xcore.xslice13.l1_p)-v(xcore.xslice13.l1_n) v(xcore.xslice14.l1_p)-v(xcore.xslice14.l1_n)
+ v(xcore.xslice15.l1_p)-v(xcore.xslice15.l1_n)
+ v(xcore.xslice1.amp_p)-v(xcore.xslice1.amp_n)
+ v(xcore.xslice2.amp_p)-v(xcore.xslice2.amp_n)
+ v(xcore.xslice3.amp_p)-v(xcore.xslice3.amp_n)
+ v(xcore.xslice4.amp_p)-v(xcore.xslice4.amp_n)
+ v(xcore.xslice5.amp_p)-v(xcore.xslice5.amp_n)
+ v(xcore.xslice6.amp_p)-v(xcore.xslice6.amp_n)
+ v(xcore.xslice7.amp_p)-v(xcore.xslice7.amp_n)
+ v(xcore.xslice8.amp_p)-v(xcore.xslice8.amp_n)
+ v(xcore.xslice9.amp_p)-v(xcore.xslice9.amp_n)
+ v(xcore.xslice10.amp_p)-v(xcore.xslice10.amp_n)
+ v(xcore.xslice11.amp_p)-v(xcore.xslice11.amp_n)
+ v(xcore.xslice12.amp_p)-v(xcore.xslice12.amp_n)
+ v(xcore.xslice13.amp_p)-v(xcore.xslice13.amp_n)
+ v(xcore.xslice14.amp_p)-v(xcore.xslice14.amp_n)
+ v(xcore.xslice15.amp_p)-v(xcore.xslice15.amp_n)
print rate span sweep amplitude frequency phase sine_start sine_on sine_off clock_start sine_samples warm samples edge0 slope vernier > slices_stimulus.txt
.endc
.end
