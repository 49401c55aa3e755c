frameflash near-Nyquist sine at 500 MS/s

.include spice/frameflash_core.spice

* RECORD
* 31 cycles in 64 samples puts the input at 242 MHz, so adjacent samples nearly alternate
* in sign. The 0.49 V differential amplitude stays inside the 1.0 Vpp full scale.
.param count=64 cycles=31 amplitude=0.49 phase=17
.include benches/sine_stimulus.spice

* The error control sets the step and 60 ps caps it, off the period grid; a 10 ps cap gave
* the same codes at tt in five times the time.
.tran 10p {stop} 0 60p

.control
save clkp clkn vinp vinn dp3 dn3 dp2 dn2 dp1 dn1 dp0 dn0 i(vdd) i(vreft) i(vrefb) i(vref)
save vreft vrefb
save @m.xcore.xslice1.xvbn__vss__cas_a.msky130_fd_pr__nfet_01v8[id] @m.xcore.xslice1.xvbn__vss__cas_b.msky130_fd_pr__nfet_01v8[id] @m.xcore.xslice1.xvbn__vss__l1_tail.msky130_fd_pr__nfet_01v8[id] @m.xcore.xslice1.xvbn__vss__l2_tail.msky130_fd_pr__nfet_01v8[id]
save @m.xcore.xslice2.xvbn__vss__cas_a.msky130_fd_pr__nfet_01v8[id] @m.xcore.xslice2.xvbn__vss__cas_b.msky130_fd_pr__nfet_01v8[id] @m.xcore.xslice2.xvbn__vss__l1_tail.msky130_fd_pr__nfet_01v8[id] @m.xcore.xslice2.xvbn__vss__l2_tail.msky130_fd_pr__nfet_01v8[id]
save @m.xcore.xslice3.xvbn__vss__cas_a.msky130_fd_pr__nfet_01v8[id] @m.xcore.xslice3.xvbn__vss__cas_b.msky130_fd_pr__nfet_01v8[id] @m.xcore.xslice3.xvbn__vss__l1_tail.msky130_fd_pr__nfet_01v8[id] @m.xcore.xslice3.xvbn__vss__l2_tail.msky130_fd_pr__nfet_01v8[id]
save @m.xcore.xslice4.xvbn__vss__cas_a.msky130_fd_pr__nfet_01v8[id] @m.xcore.xslice4.xvbn__vss__cas_b.msky130_fd_pr__nfet_01v8[id] @m.xcore.xslice4.xvbn__vss__l1_tail.msky130_fd_pr__nfet_01v8[id] @m.xcore.xslice4.xvbn__vss__l2_tail.msky130_fd_pr__nfet_01v8[id]
save @m.xcore.xslice5.xvbn__vss__cas_a.msky130_fd_pr__nfet_01v8[id] @m.xcore.xslice5.xvbn__vss__cas_b.msky130_fd_pr__nfet_01v8[id] @m.xcore.xslice5.xvbn__vss__l1_tail.msky130_fd_pr__nfet_01v8[id] @m.xcore.xslice5.xvbn__vss__l2_tail.msky130_fd_pr__nfet_01v8[id]
save @m.xcore.xslice6.xvbn__vss__cas_a.msky130_fd_pr__nfet_01v8[id] @m.xcore.xslice6.xvbn__vss__cas_b.msky130_fd_pr__nfet_01v8[id] @m.xcore.xslice6.xvbn__vss__l1_tail.msky130_fd_pr__nfet_01v8[id] @m.xcore.xslice6.xvbn__vss__l2_tail.msky130_fd_pr__nfet_01v8[id]
save @m.xcore.xslice7.xvbn__vss__cas_a.msky130_fd_pr__nfet_01v8[id] @m.xcore.xslice7.xvbn__vss__cas_b.msky130_fd_pr__nfet_01v8[id] @m.xcore.xslice7.xvbn__vss__l1_tail.msky130_fd_pr__nfet_01v8[id] @m.xcore.xslice7.xvbn__vss__l2_tail.msky130_fd_pr__nfet_01v8[id]
save @m.xcore.xslice8.xvbn__vss__cas_a.msky130_fd_pr__nfet_01v8[id] @m.xcore.xslice8.xvbn__vss__cas_b.msky130_fd_pr__nfet_01v8[id] @m.xcore.xslice8.xvbn__vss__l1_tail.msky130_fd_pr__nfet_01v8[id] @m.xcore.xslice8.xvbn__vss__l2_tail.msky130_fd_pr__nfet_01v8[id]
save @m.xcore.xslice9.xvbn__vss__cas_a.msky130_fd_pr__nfet_01v8[id] @m.xcore.xslice9.xvbn__vss__cas_b.msky130_fd_pr__nfet_01v8[id] @m.xcore.xslice9.xvbn__vss__l1_tail.msky130_fd_pr__nfet_01v8[id] @m.xcore.xslice9.xvbn__vss__l2_tail.msky130_fd_pr__nfet_01v8[id]
save @m.xcore.xslice10.xvbn__vss__cas_a.msky130_fd_pr__nfet_01v8[id] @m.xcore.xslice10.xvbn__vss__cas_b.msky130_fd_pr__nfet_01v8[id] @m.xcore.xslice10.xvbn__vss__l1_tail.msky130_fd_pr__nfet_01v8[id] @m.xcore.xslice10.xvbn__vss__l2_tail.msky130_fd_pr__nfet_01v8[id]
save @m.xcore.xslice11.xvbn__vss__cas_a.msky130_fd_pr__nfet_01v8[id] @m.xcore.xslice11.xvbn__vss__cas_b.msky130_fd_pr__nfet_01v8[id] @m.xcore.xslice11.xvbn__vss__l1_tail.msky130_fd_pr__nfet_01v8[id] @m.xcore.xslice11.xvbn__vss__l2_tail.msky130_fd_pr__nfet_01v8[id]
save @m.xcore.xslice12.xvbn__vss__cas_a.msky130_fd_pr__nfet_01v8[id] @m.xcore.xslice12.xvbn__vss__cas_b.msky130_fd_pr__nfet_01v8[id] @m.xcore.xslice12.xvbn__vss__l1_tail.msky130_fd_pr__nfet_01v8[id] @m.xcore.xslice12.xvbn__vss__l2_tail.msky130_fd_pr__nfet_01v8[id]
save @m.xcore.xslice13.xvbn__vss__cas_a.msky130_fd_pr__nfet_01v8[id] @m.xcore.xslice13.xvbn__vss__cas_b.msky130_fd_pr__nfet_01v8[id] @m.xcore.xslice13.xvbn__vss__l1_tail.msky130_fd_pr__nfet_01v8[id] @m.xcore.xslice13.xvbn__vss__l2_tail.msky130_fd_pr__nfet_01v8[id]
save @m.xcore.xslice14.xvbn__vss__cas_a.msky130_fd_pr__nfet_01v8[id] @m.xcore.xslice14.xvbn__vss__cas_b.msky130_fd_pr__nfet_01v8[id] @m.xcore.xslice14.xvbn__vss__l1_tail.msky130_fd_pr__nfet_01v8[id] @m.xcore.xslice14.xvbn__vss__l2_tail.msky130_fd_pr__nfet_01v8[id]
save @m.xcore.xslice15.xvbn__vss__cas_a.msky130_fd_pr__nfet_01v8[id] @m.xcore.xslice15.xvbn__vss__cas_b.msky130_fd_pr__nfet_01v8[id] @m.xcore.xslice15.xvbn__vss__l1_tail.msky130_fd_pr__nfet_01v8[id] @m.xcore.xslice15.xvbn__vss__l2_tail.msky130_fd_pr__nfet_01v8[id]
save @m.xcore.xclkbuf.xtin1.msky130_fd_pr__nfet_01v8[id] @m.xcore.xclkbuf.xtss1.msky130_fd_pr__nfet_01v8[id] @m.xcore.xclkbuf.xtes1.msky130_fd_pr__nfet_01v8[id] @m.xcore.xclkbuf.xtfsp1.msky130_fd_pr__nfet_01v8[id] @m.xcore.xclkbuf.xtfsn1.msky130_fd_pr__nfet_01v8[id] @m.xcore.xclkbuf.xtfep1.msky130_fd_pr__nfet_01v8[id] @m.xcore.xclkbuf.xtfen1.msky130_fd_pr__nfet_01v8[id]
save @m.xcore.xencoder.xg2.xt1.msky130_fd_pr__nfet_01v8[id] @m.xcore.xencoder.xg2.xshift.xtp.msky130_fd_pr__nfet_01v8[id] @m.xcore.xencoder.xg2.xshift.xtn.msky130_fd_pr__nfet_01v8[id] @m.xcore.xencoder.xlg2.xt1.msky130_fd_pr__nfet_01v8[id] @m.xcore.xencoder.xlb2.xt1.msky130_fd_pr__nfet_01v8[id]
run
let from = warm * period

* ACTIVE POWER
* Every source is counted at the power it delivers, and the bottom reference, which sinks
* the ladder's current, is credited nothing for the power it absorbs.
let p_vdd = -vsupply*i(vdd)
let p_top = -v(vreft)*i(vreft) - i(vreft)*i(vreft)*2
let p_bottom = -v(vrefb)*i(vrefb) - i(vrefb)*i(vrefb)*2
let p_ref = -1.2*i(vref)
meas tran supply_w avg p_vdd from=$&from to=$&stop
meas tran top_w avg p_top from=$&from to=$&stop
meas tran bottom_w avg p_bottom from=$&from to=$&stop
meas tran ref_w avg p_ref from=$&from to=$&stop
let ladder_mw = (top_w + max(bottom_w, 0))*1e3
let power_mw = (supply_w + max(ref_w, 0))*1e3 + ladder_mw
echo "power_mw = $&power_mw"
echo "ladder_mw = $&ladder_mw"

* POWER BY BLOCK
* Every current of a CML block reaches VSS through its unit tails. The slices' tails are
* summed one by one; the clock buffer and encoder count their units at the current of one
* unit of each kind. The bias block is what remains of VDD's current.
let i_slices = 0
let i_slices = i_slices + abs(@m.xcore.xslice1.xvbn__vss__cas_a.msky130_fd_pr__nfet_01v8[id] + @m.xcore.xslice1.xvbn__vss__cas_b.msky130_fd_pr__nfet_01v8[id] + @m.xcore.xslice1.xvbn__vss__l1_tail.msky130_fd_pr__nfet_01v8[id] + @m.xcore.xslice1.xvbn__vss__l2_tail.msky130_fd_pr__nfet_01v8[id])
let i_slices = i_slices + abs(@m.xcore.xslice2.xvbn__vss__cas_a.msky130_fd_pr__nfet_01v8[id] + @m.xcore.xslice2.xvbn__vss__cas_b.msky130_fd_pr__nfet_01v8[id] + @m.xcore.xslice2.xvbn__vss__l1_tail.msky130_fd_pr__nfet_01v8[id] + @m.xcore.xslice2.xvbn__vss__l2_tail.msky130_fd_pr__nfet_01v8[id])
let i_slices = i_slices + abs(@m.xcore.xslice3.xvbn__vss__cas_a.msky130_fd_pr__nfet_01v8[id] + @m.xcore.xslice3.xvbn__vss__cas_b.msky130_fd_pr__nfet_01v8[id] + @m.xcore.xslice3.xvbn__vss__l1_tail.msky130_fd_pr__nfet_01v8[id] + @m.xcore.xslice3.xvbn__vss__l2_tail.msky130_fd_pr__nfet_01v8[id])
let i_slices = i_slices + abs(@m.xcore.xslice4.xvbn__vss__cas_a.msky130_fd_pr__nfet_01v8[id] + @m.xcore.xslice4.xvbn__vss__cas_b.msky130_fd_pr__nfet_01v8[id] + @m.xcore.xslice4.xvbn__vss__l1_tail.msky130_fd_pr__nfet_01v8[id] + @m.xcore.xslice4.xvbn__vss__l2_tail.msky130_fd_pr__nfet_01v8[id])
let i_slices = i_slices + abs(@m.xcore.xslice5.xvbn__vss__cas_a.msky130_fd_pr__nfet_01v8[id] + @m.xcore.xslice5.xvbn__vss__cas_b.msky130_fd_pr__nfet_01v8[id] + @m.xcore.xslice5.xvbn__vss__l1_tail.msky130_fd_pr__nfet_01v8[id] + @m.xcore.xslice5.xvbn__vss__l2_tail.msky130_fd_pr__nfet_01v8[id])
let i_slices = i_slices + abs(@m.xcore.xslice6.xvbn__vss__cas_a.msky130_fd_pr__nfet_01v8[id] + @m.xcore.xslice6.xvbn__vss__cas_b.msky130_fd_pr__nfet_01v8[id] + @m.xcore.xslice6.xvbn__vss__l1_tail.msky130_fd_pr__nfet_01v8[id] + @m.xcore.xslice6.xvbn__vss__l2_tail.msky130_fd_pr__nfet_01v8[id])
let i_slices = i_slices + abs(@m.xcore.xslice7.xvbn__vss__cas_a.msky130_fd_pr__nfet_01v8[id] + @m.xcore.xslice7.xvbn__vss__cas_b.msky130_fd_pr__nfet_01v8[id] + @m.xcore.xslice7.xvbn__vss__l1_tail.msky130_fd_pr__nfet_01v8[id] + @m.xcore.xslice7.xvbn__vss__l2_tail.msky130_fd_pr__nfet_01v8[id])
let i_slices = i_slices + abs(@m.xcore.xslice8.xvbn__vss__cas_a.msky130_fd_pr__nfet_01v8[id] + @m.xcore.xslice8.xvbn__vss__cas_b.msky130_fd_pr__nfet_01v8[id] + @m.xcore.xslice8.xvbn__vss__l1_tail.msky130_fd_pr__nfet_01v8[id] + @m.xcore.xslice8.xvbn__vss__l2_tail.msky130_fd_pr__nfet_01v8[id])
let i_slices = i_slices + abs(@m.xcore.xslice9.xvbn__vss__cas_a.msky130_fd_pr__nfet_01v8[id] + @m.xcore.xslice9.xvbn__vss__cas_b.msky130_fd_pr__nfet_01v8[id] + @m.xcore.xslice9.xvbn__vss__l1_tail.msky130_fd_pr__nfet_01v8[id] + @m.xcore.xslice9.xvbn__vss__l2_tail.msky130_fd_pr__nfet_01v8[id])
let i_slices = i_slices + abs(@m.xcore.xslice10.xvbn__vss__cas_a.msky130_fd_pr__nfet_01v8[id] + @m.xcore.xslice10.xvbn__vss__cas_b.msky130_fd_pr__nfet_01v8[id] + @m.xcore.xslice10.xvbn__vss__l1_tail.msky130_fd_pr__nfet_01v8[id] + @m.xcore.xslice10.xvbn__vss__l2_tail.msky130_fd_pr__nfet_01v8[id])
let i_slices = i_slices + abs(@m.xcore.xslice11.xvbn__vss__cas_a.msky130_fd_pr__nfet_01v8[id] + @m.xcore.xslice11.xvbn__vss__cas_b.msky130_fd_pr__nfet_01v8[id] + @m.xcore.xslice11.xvbn__vss__l1_tail.msky130_fd_pr__nfet_01v8[id] + @m.xcore.xslice11.xvbn__vss__l2_tail.msky130_fd_pr__nfet_01v8[id])
let i_slices = i_slices + abs(@m.xcore.xslice12.xvbn__vss__cas_a.msky130_fd_pr__nfet_01v8[id] + @m.xcore.xslice12.xvbn__vss__cas_b.msky130_fd_pr__nfet_01v8[id] + @m.xcore.xslice12.xvbn__vss__l1_tail.msky130_fd_pr__nfet_01v8[id] + @m.xcore.xslice12.xvbn__vss__l2_tail.msky130_fd_pr__nfet_01v8[id])
let i_slices = i_slices + abs(@m.xcore.xslice13.xvbn__vss__cas_a.msky130_fd_pr__nfet_01v8[id] + @m.xcore.xslice13.xvbn__vss__cas_b.msky130_fd_pr__nfet_01v8[id] + @m.xcore.xslice13.xvbn__vss__l1_tail.msky130_fd_pr__nfet_01v8[id] + @m.xcore.xslice13.xvbn__vss__l2_tail.msky130_fd_pr__nfet_01v8[id])
let i_slices = i_slices + abs(@m.xcore.xslice14.xvbn__vss__cas_a.msky130_fd_pr__nfet_01v8[id] + @m.xcore.xslice14.xvbn__vss__cas_b.msky130_fd_pr__nfet_01v8[id] + @m.xcore.xslice14.xvbn__vss__l1_tail.msky130_fd_pr__nfet_01v8[id] + @m.xcore.xslice14.xvbn__vss__l2_tail.msky130_fd_pr__nfet_01v8[id])
let i_slices = i_slices + abs(@m.xcore.xslice15.xvbn__vss__cas_a.msky130_fd_pr__nfet_01v8[id] + @m.xcore.xslice15.xvbn__vss__cas_b.msky130_fd_pr__nfet_01v8[id] + @m.xcore.xslice15.xvbn__vss__l1_tail.msky130_fd_pr__nfet_01v8[id] + @m.xcore.xslice15.xvbn__vss__l2_tail.msky130_fd_pr__nfet_01v8[id])
let i_clock = 4*abs(@m.xcore.xclkbuf.xtin1.msky130_fd_pr__nfet_01v8[id]) + 12*abs(@m.xcore.xclkbuf.xtss1.msky130_fd_pr__nfet_01v8[id]) + 4*abs(@m.xcore.xclkbuf.xtes1.msky130_fd_pr__nfet_01v8[id]) + 30*abs(@m.xcore.xclkbuf.xtfsp1.msky130_fd_pr__nfet_01v8[id]) + 30*abs(@m.xcore.xclkbuf.xtfsn1.msky130_fd_pr__nfet_01v8[id]) + 4*abs(@m.xcore.xclkbuf.xtfep1.msky130_fd_pr__nfet_01v8[id]) + 4*abs(@m.xcore.xclkbuf.xtfen1.msky130_fd_pr__nfet_01v8[id])
let i_encoder = 42*abs(@m.xcore.xencoder.xg2.xt1.msky130_fd_pr__nfet_01v8[id]) + 14*abs(@m.xcore.xencoder.xg2.xshift.xtp.msky130_fd_pr__nfet_01v8[id]) + 14*abs(@m.xcore.xencoder.xg2.xshift.xtn.msky130_fd_pr__nfet_01v8[id]) + 12*abs(@m.xcore.xencoder.xlg2.xt1.msky130_fd_pr__nfet_01v8[id]) + 12*abs(@m.xcore.xencoder.xlb2.xt1.msky130_fd_pr__nfet_01v8[id])
let i_bias = -i(vdd) - i_slices - i_clock - i_encoder
meas tran slices_a avg i_slices from=$&from to=$&stop
meas tran clock_a avg i_clock from=$&from to=$&stop
meas tran encoder_a avg i_encoder from=$&from to=$&stop
meas tran bias_a avg i_bias from=$&from to=$&stop
let slices_mw = vsupply*slices_a*1e3
let clock_mw = vsupply*clock_a*1e3
let encoder_mw = vsupply*encoder_a*1e3
let bias_mw = vsupply*bias_a*1e3 + max(ref_w, 0)*1e3
echo "slices_mw = $&slices_mw"
echo "clock_mw = $&clock_mw"
echo "encoder_mw = $&encoder_mw"
echo "bias_mw = $&bias_mw"
set wr_singlescale
set wr_vecnames
wrdata wave.txt v(clkp)-v(clkn) v(vinp)-v(vinn) v(dp3)-v(dn3) v(dp2)-v(dn2) v(dp1)-v(dn1) v(dp0)-v(dn0)
echo "first $&warm" > stimulus.txt
echo "count $&count" >> stimulus.txt
echo "cycles $&cycles" >> stimulus.txt
.endc
.end
