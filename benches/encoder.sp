frameflash encoder testbench

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
vlow low 0 {vdd-0.3}
vref ref 0 1.2
rref ref vref 10
vpd pd 0 0
xbias vref pd vbn vdd 0 bias
cw_vbn vbn 0 150f $ bias distribution

* CLOCK
* A bench pulse through 1 kOhm at the lower level stands in for the CKE line of the clock
* buffer. The source leads by 200 ps, the delay of the 1 kOhm into the clock pairs at tt, so
* CK crosses at the encoder pins near 1 ns (rising) and 2 ns (falling) of every 2 ns period.
vckp ckpd 0 pulse({vdd-0.95} {vdd-0.65} 0.775n 50p 50p 0.95n 2n)
vckn cknd 0 pulse({vdd-0.65} {vdd-0.95} 0.775n 50p 50p 0.95n 2n)
rckp ckpd ckp 1k
rckn cknd ckn 1k

* THERMOMETER CODE
* Bit k of code i starts to move at 2i ns, the falling crossing of CK, as a slice L2 output
* would when CKE lags CKS by the full 30 ps. The sequence is the sixteen codes in the order
* 0 15 1 14 ... 7 8, then seven single bubbles, each followed by a distant code.
vbit1 bit1 0 pwl(0 0 4n 0 4.05n 1 42n 1 42.05n 0 44n 0 44.05n 1 62n 1 62.05n 0)
vbit2 bit2 0 pwl(0 0 4n 0 4.05n 1 6n 1 6.05n 0 8n 0 8.05n 1 50n 1 50.05n 0 52n 0 52.05n 1 62n 1 62.05n 0)
vbit3 bit3 0 pwl(0 0 4n 0 4.05n 1 6n 1 6.05n 0 8n 0 8.05n 1 10n 1 10.05n 0 12n 0 12.05n 1 42n 1 42.05n 0 44n 0 44.05n 1 48n 1 48.05n 0 50n 0 50.05n 1 62n 1 62.05n 0)
vbit4 bit4 0 pwl(0 0 4n 0 4.05n 1 6n 1 6.05n 0 8n 0 8.05n 1 10n 1 10.05n 0 12n 0 12.05n 1 14n 1 14.05n 0 16n 0 16.05n 1 42n 1 42.05n 0 44n 0 44.05n 1 48n 1 48.05n 0 52n 0 52.05n 1 54n 1 54.05n 0 56n 0 56.05n 1 62n 1 62.05n 0)
vbit5 bit5 0 pwl(0 0 4n 0 4.05n 1 6n 1 6.05n 0 8n 0 8.05n 1 10n 1 10.05n 0 12n 0 12.05n 1 14n 1 14.05n 0 16n 0 16.05n 1 18n 1 18.05n 0 20n 0 20.05n 1 34n 1 34.05n 0 36n 0 36.05n 1 42n 1 42.05n 0 44n 0 44.05n 1 48n 1 48.05n 0 52n 0 52.05n 1 62n 1 62.05n 0)
vbit6 bit6 0 pwl(0 0 4n 0 4.05n 1 6n 1 6.05n 0 8n 0 8.05n 1 10n 1 10.05n 0 12n 0 12.05n 1 14n 1 14.05n 0 16n 0 16.05n 1 18n 1 18.05n 0 20n 0 20.05n 1 22n 1 22.05n 0 24n 0 24.05n 1 42n 1 42.05n 0 44n 0 44.05n 1 48n 1 48.05n 0 52n 0 52.05n 1 54n 1 54.05n 0 56n 0 56.05n 1 62n 1 62.05n 0)
vbit7 bit7 0 pwl(0 0 4n 0 4.05n 1 6n 1 6.05n 0 8n 0 8.05n 1 10n 1 10.05n 0 12n 0 12.05n 1 14n 1 14.05n 0 16n 0 16.05n 1 18n 1 18.05n 0 20n 0 20.05n 1 22n 1 22.05n 0 24n 0 24.05n 1 26n 1 26.05n 0 28n 0 28.05n 1 34n 1 34.05n 0 36n 0 36.05n 1 40n 1 40.05n 0 44n 0 44.05n 1 48n 1 48.05n 0 52n 0 52.05n 1 54n 1 54.05n 0 56n 0 56.05n 1 60n 1 60.05n 0)
vbit8 bit8 0 pwl(0 0 4n 0 4.05n 1 6n 1 6.05n 0 8n 0 8.05n 1 10n 1 10.05n 0 12n 0 12.05n 1 14n 1 14.05n 0 16n 0 16.05n 1 18n 1 18.05n 0 20n 0 20.05n 1 22n 1 22.05n 0 24n 0 24.05n 1 26n 1 26.05n 0 28n 0 28.05n 1 30n 1 30.05n 0 32n 0 32.05n 1 34n 1 34.05n 0 36n 0 36.05n 1 40n 1 40.05n 0 44n 0 44.05n 1 48n 1 48.05n 0 52n 0 52.05n 1 54n 1 54.05n 0 56n 0 56.05n 1 58n 1 58.05n 0)
vbit9 bit9 0 pwl(0 0 4n 0 4.05n 1 6n 1 6.05n 0 8n 0 8.05n 1 10n 1 10.05n 0 12n 0 12.05n 1 14n 1 14.05n 0 16n 0 16.05n 1 18n 1 18.05n 0 20n 0 20.05n 1 22n 1 22.05n 0 24n 0 24.05n 1 26n 1 26.05n 0 28n 0 28.05n 1 30n 1 30.05n 0 36n 0 36.05n 1 40n 1 40.05n 0 44n 0 44.05n 1 48n 1 48.05n 0 52n 0 52.05n 1 54n 1 54.05n 0 56n 0 56.05n 1 60n 1 60.05n 0)
vbit10 bit10 0 pwl(0 0 4n 0 4.05n 1 6n 1 6.05n 0 8n 0 8.05n 1 10n 1 10.05n 0 12n 0 12.05n 1 14n 1 14.05n 0 16n 0 16.05n 1 18n 1 18.05n 0 20n 0 20.05n 1 22n 1 22.05n 0 24n 0 24.05n 1 26n 1 26.05n 0 44n 0 44.05n 1 48n 1 48.05n 0 52n 0 52.05n 1 54n 1 54.05n 0 56n 0 56.05n 1 58n 1 58.05n 0)
vbit11 bit11 0 pwl(0 0 4n 0 4.05n 1 6n 1 6.05n 0 8n 0 8.05n 1 10n 1 10.05n 0 12n 0 12.05n 1 14n 1 14.05n 0 16n 0 16.05n 1 18n 1 18.05n 0 20n 0 20.05n 1 22n 1 22.05n 0 38n 0 38.05n 1 40n 1 40.05n 0 44n 0 44.05n 1 48n 1 48.05n 0 52n 0 52.05n 1 54n 1 54.05n 0)
vbit12 bit12 0 pwl(0 0 4n 0 4.05n 1 6n 1 6.05n 0 8n 0 8.05n 1 10n 1 10.05n 0 12n 0 12.05n 1 14n 1 14.05n 0 16n 0 16.05n 1 18n 1 18.05n 0 44n 0 44.05n 1 48n 1 48.05n 0 52n 0 52.05n 1 54n 1 54.05n 0)
vbit13 bit13 0 pwl(0 0 4n 0 4.05n 1 6n 1 6.05n 0 8n 0 8.05n 1 10n 1 10.05n 0 12n 0 12.05n 1 14n 1 14.05n 0 44n 0 44.05n 1 48n 1 48.05n 0)
vbit14 bit14 0 pwl(0 0 4n 0 4.05n 1 6n 1 6.05n 0 8n 0 8.05n 1 10n 1 10.05n 0)
vbit15 bit15 0 pwl(0 0 4n 0 4.05n 1 6n 1 6.05n 0 46n 0 46.05n 1 48n 1 48.05n 0)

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

* ENCODER
xenc tp1 tn1 tp2 tn2 tp3 tn3 tp4 tn4 tp5 tn5 tp6 tn6 tp7 tn7 tp8 tn8 tp9 tn9 tp10 tn10 tp11 tn11 tp12 tn12 tp13 tn13 tp14 tn14 tp15 tn15 ckp ckn vbn dp3 dn3 dp2 dn2 dp1 dn1 dp0 dn0 vdd 0 encoder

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
save dp3 dn3 dp2 dn2 dp1 dn1 dp0 dn0 ckp ckn xenc.gray2p xenc.g2p @m.xenc.xg0a.xt1.msky130_fd_pr__nfet_01v8[vds] @m.xenc.xg0a.xt1.msky130_fd_pr__nfet_01v8[vdsat] @m.xenc.xg0.xt1.msky130_fd_pr__nfet_01v8[vds] @m.xenc.xg0.xt1.msky130_fd_pr__nfet_01v8[vdsat] @m.xenc.xb0.xt1.msky130_fd_pr__nfet_01v8[vds] @m.xenc.xb0.xt1.msky130_fd_pr__nfet_01v8[vdsat] @m.xenc.xlg3.xt1.msky130_fd_pr__nfet_01v8[vds] @m.xenc.xlg3.xt1.msky130_fd_pr__nfet_01v8[vdsat] @m.xenc.xlb0.xt1.msky130_fd_pr__nfet_01v8[vds] @m.xenc.xlb0.xt1.msky130_fd_pr__nfet_01v8[vdsat] @m.xenc.xg0.xshift.xtp.msky130_fd_pr__nfet_01v8[vds] @m.xenc.xg0.xshift.xtp.msky130_fd_pr__nfet_01v8[vdsat] @m.xenc.xb0.xshift.xtp.msky130_fd_pr__nfet_01v8[vds] @m.xenc.xb0.xshift.xtp.msky130_fd_pr__nfet_01v8[vdsat]
tran 5p 62.1n
linearize

* SAMPLED CODES
* Code i is read 250 ps before CK falls at the pins at 2i+4 ns, at the end of the high phase
* in which rank B holds it, before the slow 1 kOhm clock edge starts to move there.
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
  let point = floor((2e-9*index[n] + 4e-9 - 250e-12)/5e-12 + 0.5)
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
* The thermometer inputs start to move at 10 ns; a negative figure means before CK falls at
* the encoder pins.
let clock = v(ckp) - v(ckn)
meas tran clock_fall when clock=0 fall=5
let input_after_clock_ps = 1e12*(10e-9 - clock_fall)

* TAIL MARGIN
* The least VDS - VDSAT read from the models, for a tail of each gate type, in the settled
* part of both clock phases (250 ps before each CK crossing at the pins). For a moment at
* every edge both sides of a lower-level pair sit near their crossing level, which is left out.
let tail_margin_mv = 1000
let margin = 1000*(@m.xenc.xg0a.xt1.msky130_fd_pr__nfet_01v8[vds] - @m.xenc.xg0a.xt1.msky130_fd_pr__nfet_01v8[vdsat])
let least = 1000
let n = 4
while n < 62
  let point = floor((1e-9*n - 250e-12)/5e-12 + 0.5)
  let least = min(least, margin[point])
  let n = n + 1
end
echo "margin_xor_first = $&least"
let tail_margin_mv = min(tail_margin_mv, least)
let margin = 1000*(@m.xenc.xg0.xt1.msky130_fd_pr__nfet_01v8[vds] - @m.xenc.xg0.xt1.msky130_fd_pr__nfet_01v8[vdsat])
let least = 1000
let n = 4
while n < 62
  let point = floor((1e-9*n - 250e-12)/5e-12 + 0.5)
  let least = min(least, margin[point])
  let n = n + 1
end
echo "margin_xor_last = $&least"
let tail_margin_mv = min(tail_margin_mv, least)
let margin = 1000*(@m.xenc.xb0.xt1.msky130_fd_pr__nfet_01v8[vds] - @m.xenc.xb0.xt1.msky130_fd_pr__nfet_01v8[vdsat])
let least = 1000
let n = 4
while n < 62
  let point = floor((1e-9*n - 250e-12)/5e-12 + 0.5)
  let least = min(least, margin[point])
  let n = n + 1
end
echo "margin_xor_chain = $&least"
let tail_margin_mv = min(tail_margin_mv, least)
let margin = 1000*(@m.xenc.xlg3.xt1.msky130_fd_pr__nfet_01v8[vds] - @m.xenc.xlg3.xt1.msky130_fd_pr__nfet_01v8[vdsat])
let least = 1000
let n = 4
while n < 62
  let point = floor((1e-9*n - 250e-12)/5e-12 + 0.5)
  let least = min(least, margin[point])
  let n = n + 1
end
echo "margin_latch_g = $&least"
let tail_margin_mv = min(tail_margin_mv, least)
let margin = 1000*(@m.xenc.xlb0.xt1.msky130_fd_pr__nfet_01v8[vds] - @m.xenc.xlb0.xt1.msky130_fd_pr__nfet_01v8[vdsat])
let least = 1000
let n = 4
while n < 62
  let point = floor((1e-9*n - 250e-12)/5e-12 + 0.5)
  let least = min(least, margin[point])
  let n = n + 1
end
echo "margin_latch_b = $&least"
let tail_margin_mv = min(tail_margin_mv, least)
let margin = 1000*(@m.xenc.xg0.xshift.xtp.msky130_fd_pr__nfet_01v8[vds] - @m.xenc.xg0.xshift.xtp.msky130_fd_pr__nfet_01v8[vdsat])
let least = 1000
let n = 4
while n < 62
  let point = floor((1e-9*n - 250e-12)/5e-12 + 0.5)
  let least = min(least, margin[point])
  let n = n + 1
end
echo "margin_follower = $&least"
let tail_margin_mv = min(tail_margin_mv, least)
let margin = 1000*(@m.xenc.xb0.xshift.xtp.msky130_fd_pr__nfet_01v8[vds] - @m.xenc.xb0.xshift.xtp.msky130_fd_pr__nfet_01v8[vdsat])
let least = 1000
let n = 4
while n < 62
  let point = floor((1e-9*n - 250e-12)/5e-12 + 0.5)
  let least = min(least, margin[point])
  let n = n + 1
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
