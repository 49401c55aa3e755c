.subckt slice VINP VINN VRP VRN CKP CKN VBN VCAS TP TN VDD VSS

* PREAMPLIFIER
* Pair A sets VINP against VRP and pair B sets VINN against VRN. Their drains cross, so
* amp_p - amp_n follows (VINP - VINN) - (VRP - VRN) and the input common mode cancels.
xa1 amp_n VINP tail_a VSS sky130_fd_pr__nfet_01v8_lvt w=3.33 l=0.25 m=12 mult=12 ad=0.9657 as=0.9657 pd=7.24 ps=7.24 $ LVT leaves the cascode room under the lowest tap at ss_cold
xa2 amp_p VRP tail_a VSS sky130_fd_pr__nfet_01v8_lvt w=3.33 l=0.25 m=12 mult=12 ad=0.9657 as=0.9657 pd=7.24 ps=7.24 $ W*L 10 um2 for matching
xb1 amp_p VINN tail_b VSS sky130_fd_pr__nfet_01v8_lvt w=3.33 l=0.25 m=12 mult=12 ad=0.9657 as=0.9657 pd=7.24 ps=7.24
xb2 amp_n VRN tail_b VSS sky130_fd_pr__nfet_01v8_lvt w=3.33 l=0.25 m=12 mult=12 ad=0.9657 as=0.9657 pd=7.24 ps=7.24

* PREAMP TAILS
* Each pair's two unit tails sit under a cascode at the replica cascode's density, whose gate
* is the replica's cascode bias. The tails then see the replica tail's VDS at every input common
* mode, so the pair currents and the swing follow the replica.
xca tail_a VCAS cas_a VSS sky130_fd_pr__nfet_01v8_lvt w=5.33 l=0.15 m=6 mult=6 ad=1.5457 as=1.5457 pd=11.24 ps=11.24 $ 16 um a unit, as the replica's cascode
xcb tail_b VCAS cas_b VSS sky130_fd_pr__nfet_01v8_lvt w=5.33 l=0.15 m=6 mult=6 ad=1.5457 as=1.5457 pd=11.24 ps=11.24
xta1 cas_a VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.3 m=2 mult=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
xta2 cas_a VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.3 m=2 mult=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
xtb1 cas_b VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.3 m=2 mult=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
xtb2 cas_b VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.3 m=2 mult=2 ad=1.74 as=1.74 pd=12.58 ps=12.58

* preamp loads, R_u/2 a side
xra1 VDD amp_p VSS sky130_fd_pr__res_high_po w=0.35 l=5.06
xra2 VDD amp_p VSS sky130_fd_pr__res_high_po w=0.35 l=5.06
xrb1 VDD amp_n VSS sky130_fd_pr__res_high_po w=0.35 l=5.06
xrb2 VDD amp_n VSS sky130_fd_pr__res_high_po w=0.35 l=5.06

* LATCH L1
* Tracks while CK is high and regenerates from the falling edge.
xd1p l1_n amp_p l1_track VSS sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.2 m=6 mult=6 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ W*L 3 um2 for matching
xd1n l1_p amp_n l1_track VSS sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.2 m=6 mult=6 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ W*L 3 um2 for matching
xx1p l1_p l1_n l1_hold VSS sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.2 m=6 mult=6 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ W*L 3 um2, short L for regeneration
xx1n l1_n l1_p l1_hold VSS sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.2 m=6 mult=6 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ W*L 3 um2, short L for regeneration
xc1t l1_track CKP l1_tail VSS sky130_fd_pr__nfet_01v8_lvt w=6.67 l=0.15 m=6 mult=6 ad=1.9343 as=1.9343 pd=13.92 ps=13.92 $ 40 um leaves the latch tail 100 mV over VDSAT at the cold crossing
xc1h l1_hold CKN l1_tail VSS sky130_fd_pr__nfet_01v8_lvt w=6.67 l=0.15 m=6 mult=6 ad=1.9343 as=1.9343 pd=13.92 ps=13.92 $ 40 um leaves the latch tail 100 mV over VDSAT at the cold crossing

* L1 tail, 3 units
xt11 l1_tail VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.3 m=2 mult=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
xt12 l1_tail VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.3 m=2 mult=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
xt13 l1_tail VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.3 m=2 mult=2 ad=1.74 as=1.74 pd=12.58 ps=12.58

* L1 loads, R_u/3 a side
xr1p1 VDD l1_p VSS sky130_fd_pr__res_high_po w=0.35 l=5.06
xr1p2 VDD l1_p VSS sky130_fd_pr__res_high_po w=0.35 l=5.06
xr1p3 VDD l1_p VSS sky130_fd_pr__res_high_po w=0.35 l=5.06
xr1n1 VDD l1_n VSS sky130_fd_pr__res_high_po w=0.35 l=5.06
xr1n2 VDD l1_n VSS sky130_fd_pr__res_high_po w=0.35 l=5.06
xr1n3 VDD l1_n VSS sky130_fd_pr__res_high_po w=0.35 l=5.06

* LATCH L2
* Transparent while CK is low, holds while CK is high.
xd2p TN l1_p l2_track VSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 m=4 mult=4 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ small to load L1 lightly
xd2n TP l1_n l2_track VSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 m=4 mult=4 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ small to load L1 lightly
xx2p TP TN l2_hold VSS sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.15 m=4 mult=4 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ holds only, no matching need
xx2n TN TP l2_hold VSS sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.15 m=4 mult=4 ad=0.725 as=0.725 pd=5.58 ps=5.58
* Off nfet_01v8 gates across to the opposite output cancel the Cgd of the data pair. Without
* them L2's outputs kick L1 toward the last decision as it starts to regenerate (1.6 mV of
* hysteresis at the input).
xn2p TP l1_p TP VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 m=2 mult=2 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ W/2 gives the Cgd of xd2p
xn2n TN l1_n TN VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 m=2 mult=2 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ W/2 gives the Cgd of xd2n
xc2t l2_track CKN l2_tail VSS sky130_fd_pr__nfet_01v8_lvt w=6.67 l=0.15 m=6 mult=6 ad=1.9343 as=1.9343 pd=13.92 ps=13.92 $ 40 um leaves the latch tail 100 mV over VDSAT at the cold crossing
xc2h l2_hold CKP l2_tail VSS sky130_fd_pr__nfet_01v8_lvt w=6.67 l=0.15 m=6 mult=6 ad=1.9343 as=1.9343 pd=13.92 ps=13.92 $ 40 um leaves the latch tail 100 mV over VDSAT at the cold crossing

* L2 tail, 3 units
xt21 l2_tail VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.3 m=2 mult=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
xt22 l2_tail VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.3 m=2 mult=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
xt23 l2_tail VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.3 m=2 mult=2 ad=1.74 as=1.74 pd=12.58 ps=12.58

* L2 loads, R_u/3 a side
xr2p1 VDD TP VSS sky130_fd_pr__res_high_po w=0.35 l=5.06
xr2p2 VDD TP VSS sky130_fd_pr__res_high_po w=0.35 l=5.06
xr2p3 VDD TP VSS sky130_fd_pr__res_high_po w=0.35 l=5.06
xr2n1 VDD TN VSS sky130_fd_pr__res_high_po w=0.35 l=5.06
xr2n2 VDD TN VSS sky130_fd_pr__res_high_po w=0.35 l=5.06
xr2n3 VDD TN VSS sky130_fd_pr__res_high_po w=0.35 l=5.06
.ends slice
