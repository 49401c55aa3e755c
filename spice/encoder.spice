.subckt encoder_follower INP INN OUTP OUTN VBN VDD VSS
xmp VDD INP OUTP OUTP sky130_fd_pr__nfet_01v8_lvt w=18 l=0.15 ad=5.22 as=5.22 pd=36.58 ps=36.58 $ isolated well, clock follower density, so the high is the lower-level clock high
xmn VDD INN OUTN OUTN sky130_fd_pr__nfet_01v8_lvt w=18 l=0.15 ad=5.22 as=5.22 pd=36.58 ps=36.58
xtp OUTP VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.3 m=2 mult=2 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ unit tail
xtn OUTN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.3 m=2 mult=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
.ends encoder_follower

.subckt encoder_xor AP AN BP BN YP YN VBN VDD VSS

* LOWER INPUT SHIFT
xshift BP BN BLP BLN VBN VDD VSS encoder_follower

* LOADS
xrp1 VDD YP VSS sky130_fd_pr__res_high_po w=0.35 l=5.06
xrp2 VDD YP VSS sky130_fd_pr__res_high_po w=0.35 l=5.06
xrp3 VDD YP VSS sky130_fd_pr__res_high_po w=0.35 l=5.06
xrn1 VDD YN VSS sky130_fd_pr__res_high_po w=0.35 l=5.06
xrn2 VDD YN VSS sky130_fd_pr__res_high_po w=0.35 l=5.06
xrn3 VDD YN VSS sky130_fd_pr__res_high_po w=0.35 l=5.06

* UPPER QUAD
xma1 YP AP LEFT VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ L 0.2 for less off-state leakage at ff_hot
xma2 YN AN LEFT VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xma3 YN AP RIGHT VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xma4 YP AN RIGHT VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.2 ad=5.8 as=5.8 pd=40.58 ps=40.58

* LOWER PAIR
* The lower pair is longer and wider than a rank's clock pair. At L 0.2 it leaks less at
* ff_hot, where the follower passes only about 275 mV, and its tail keeps over 100 mV above
* VDSAT at ss_cold with low-resistance loads.
xmb1 LEFT BLP TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=48 l=0.2 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ 16 um a unit
xmb2 RIGHT BLN TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=48 l=0.2 ad=13.92 as=13.92 pd=96.58 ps=96.58

* TAIL
xt1 TAIL VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.3 m=2 mult=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
xt2 TAIL VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.3 m=2 mult=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
xt3 TAIL VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.3 m=2 mult=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
.ends encoder_xor

.subckt encoder_latch DP DN CKT CKH QP QN VBN VDD VSS

* LOADS
xrp1 VDD QP VSS sky130_fd_pr__res_high_po w=0.35 l=5.06
xrp2 VDD QP VSS sky130_fd_pr__res_high_po w=0.35 l=5.06
xrp3 VDD QP VSS sky130_fd_pr__res_high_po w=0.35 l=5.06
xrn1 VDD QN VSS sky130_fd_pr__res_high_po w=0.35 l=5.06
xrn2 VDD QN VSS sky130_fd_pr__res_high_po w=0.35 l=5.06
xrn3 VDD QN VSS sky130_fd_pr__res_high_po w=0.35 l=5.06

* DATA PAIR
xmd1 QN DP TRACK VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmd2 QP DN TRACK VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58

* CROSS-COUPLED PAIR
xmx1 QN QP HOLD VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ loop gain near 3 with R_u/3
xmx2 QP QN HOLD VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58

* CLOCK PAIR
* Each micron of width here delays the CKE crossing by about 3 ps at ss_hot, so the pair is
* kept to the width that leaves its tail 100 mV over VDSAT at ss_cold with low-resistance loads.
xmc1 TRACK CKT TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=36 l=0.15 ad=10.44 as=10.44 pd=72.58 ps=72.58 $ 12 um a unit
xmc2 HOLD CKH TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=36 l=0.15 ad=10.44 as=10.44 pd=72.58 ps=72.58

* TAIL
xt1 TAIL VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.3 m=2 mult=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
xt2 TAIL VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.3 m=2 mult=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
xt3 TAIL VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.3 m=2 mult=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
.ends encoder_latch

.subckt encoder TP1 TN1 TP2 TN2 TP3 TN3 TP4 TN4 TP5 TN5 TP6 TN6 TP7 TN7 TP8 TN8 TP9 TN9 TP10 TN10 TP11 TN11 TP12 TN12 TP13 TN13 TP14 TN14 TP15 TN15 CKP CKN VBN DP3 DN3 DP2 DN2 DP1 DN1 DP0 DN0 VDD VSS

* GRAY BIT 0
xg0a TP1 TN1 TP3 TN3 ODDAP ODDAN VBN VDD VSS encoder_xor
xg0b TP5 TN5 TP7 TN7 ODDBP ODDBN VBN VDD VSS encoder_xor
xg0c TP9 TN9 TP11 TN11 ODDCP ODDCN VBN VDD VSS encoder_xor
xg0d TP13 TN13 TP15 TN15 ODDDP ODDDN VBN VDD VSS encoder_xor
xg0e ODDAP ODDAN ODDBP ODDBN ODDLOP ODDLON VBN VDD VSS encoder_xor
xg0f ODDCP ODDCN ODDDP ODDDN ODDHIP ODDHIN VBN VDD VSS encoder_xor
xg0 ODDLOP ODDLON ODDHIP ODDHIN GRAY0P GRAY0N VBN VDD VSS encoder_xor

* GRAY BIT 1
xg1a TP2 TN2 TP6 TN6 EVENLOP EVENLON VBN VDD VSS encoder_xor
xg1b TP10 TN10 TP14 TN14 EVENHIP EVENHIN VBN VDD VSS encoder_xor
xg1 EVENLOP EVENLON EVENHIP EVENHIN GRAY1P GRAY1N VBN VDD VSS encoder_xor

* GRAY BIT 2
xg2 TP4 TN4 TP12 TN12 GRAY2P GRAY2N VBN VDD VSS encoder_xor

* RANK G
* T8 is Gray bit 3 and reaches its latch with no gate in between, so it has the least hold
* margin when the slices' L2 opens up to 30 ps before this rank closes.
xlg3 TP8 TN8 CKP CKN G3P G3N VBN VDD VSS encoder_latch
xlg2 GRAY2P GRAY2N CKP CKN G2P G2N VBN VDD VSS encoder_latch
xlg1 GRAY1P GRAY1N CKP CKN G1P G1N VBN VDD VSS encoder_latch
xlg0 GRAY0P GRAY0N CKP CKN G0P G0N VBN VDD VSS encoder_latch

* BINARY CHAIN
* The chain bit takes the direct upper input and the Gray bit the shifted one, so each
* step adds no follower delay on the chain.
xb2 G3P G3N G2P G2N BIN2P BIN2N VBN VDD VSS encoder_xor
xb1 BIN2P BIN2N G1P G1N BIN1P BIN1N VBN VDD VSS encoder_xor
xb0 BIN1P BIN1N G0P G0N BIN0P BIN0N VBN VDD VSS encoder_xor

* RANK B
xlb3 G3P G3N CKN CKP DP3 DN3 VBN VDD VSS encoder_latch
xlb2 BIN2P BIN2N CKN CKP DP2 DN2 VBN VDD VSS encoder_latch
xlb1 BIN1P BIN1N CKN CKP DP1 DN1 VBN VDD VSS encoder_latch
xlb0 BIN0P BIN0N CKN CKP DP0 DN0 VBN VDD VSS encoder_latch

* WIRE LOADS
cw_tp1 TP1 VSS 5f $ 50 um
cw_tn1 TN1 VSS 5f $ 50 um
cw_tp3 TP3 VSS 5f $ 50 um
cw_tn3 TN3 VSS 5f $ 50 um
cw_tp5 TP5 VSS 5f $ 50 um
cw_tn5 TN5 VSS 5f $ 50 um
cw_tp7 TP7 VSS 5f $ 50 um
cw_tn7 TN7 VSS 5f $ 50 um
cw_tp9 TP9 VSS 5f $ 50 um
cw_tn9 TN9 VSS 5f $ 50 um
cw_tp11 TP11 VSS 5f $ 50 um
cw_tn11 TN11 VSS 5f $ 50 um
cw_tp13 TP13 VSS 5f $ 50 um
cw_tn13 TN13 VSS 5f $ 50 um
cw_tp15 TP15 VSS 5f $ 50 um
cw_tn15 TN15 VSS 5f $ 50 um
cw_tp2 TP2 VSS 7f $ 70 um
cw_tn2 TN2 VSS 7f $ 70 um
cw_tp6 TP6 VSS 7f $ 70 um
cw_tn6 TN6 VSS 7f $ 70 um
cw_tp10 TP10 VSS 7f $ 70 um
cw_tn10 TN10 VSS 7f $ 70 um
cw_tp14 TP14 VSS 7f $ 70 um
cw_tn14 TN14 VSS 7f $ 70 um
cw_tp4 TP4 VSS 11f $ 110 um
cw_tn4 TN4 VSS 11f $ 110 um
cw_tp12 TP12 VSS 11f $ 110 um
cw_tn12 TN12 VSS 11f $ 110 um
cw_tp8 TP8 VSS 3f $ 30 um
cw_tn8 TN8 VSS 3f $ 30 um
cw_oddap ODDAP VSS 4f $ 40 um
cw_oddan ODDAN VSS 4f $ 40 um
cw_oddbp ODDBP VSS 4f $ 40 um
cw_oddbn ODDBN VSS 4f $ 40 um
cw_oddcp ODDCP VSS 4f $ 40 um
cw_oddcn ODDCN VSS 4f $ 40 um
cw_odddp ODDDP VSS 4f $ 40 um
cw_odddn ODDDN VSS 4f $ 40 um
cw_oddlop ODDLOP VSS 8f $ 80 um
cw_oddlon ODDLON VSS 8f $ 80 um
cw_oddhip ODDHIP VSS 8f $ 80 um
cw_oddhin ODDHIN VSS 8f $ 80 um
cw_evenlop EVENLOP VSS 8f $ 80 um
cw_evenlon EVENLON VSS 8f $ 80 um
cw_evenhip EVENHIP VSS 8f $ 80 um
cw_evenhin EVENHIN VSS 8f $ 80 um
cw_gray0p GRAY0P VSS 2f $ 20 um
cw_gray0n GRAY0N VSS 2f $ 20 um
cw_gray1p GRAY1P VSS 2f $ 20 um
cw_gray1n GRAY1N VSS 2f $ 20 um
cw_gray2p GRAY2P VSS 2f $ 20 um
cw_gray2n GRAY2N VSS 2f $ 20 um
cw_g3p G3P VSS 3f $ 30 um
cw_g3n G3N VSS 3f $ 30 um
cw_g2p G2P VSS 2f $ 20 um
cw_g2n G2N VSS 2f $ 20 um
cw_g1p G1P VSS 2f $ 20 um
cw_g1n G1N VSS 2f $ 20 um
cw_g0p G0P VSS 2f $ 20 um
cw_g0n G0N VSS 2f $ 20 um
cw_bin2p BIN2P VSS 2f $ 20 um
cw_bin2n BIN2N VSS 2f $ 20 um
cw_bin1p BIN1P VSS 2f $ 20 um
cw_bin1n BIN1N VSS 2f $ 20 um
cw_bin0p BIN0P VSS 2f $ 20 um
cw_bin0n BIN0N VSS 2f $ 20 um
cw_ckp CKP VSS 10f $ 100 um
cw_ckn CKN VSS 10f $ 100 um
.ends encoder
