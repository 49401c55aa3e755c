.subckt bias VREF PD VBN VCAS BIAS_OK VDD VSS

* POWER-DOWN BUFFER
xpdn active PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives about 50 fF of switch gates
xpdp active PD VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsln sleep active VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xslp sleep active VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* SWING DIVIDER
xrd8 VREF div7 VSS sky130_fd_pr__res_high_po w=1.41 l=20.4 $ 16 times a unit bar's area, 0.4 % sigma a bar
xrd7 div7 div6 VSS sky130_fd_pr__res_high_po w=1.41 l=20.4
xrd6 div6 div5 VSS sky130_fd_pr__res_high_po w=1.41 l=20.4
xrd5 div5 div4 VSS sky130_fd_pr__res_high_po w=1.41 l=20.4
xrd4 div4 div3 VSS sky130_fd_pr__res_high_po w=1.41 l=20.4
xrd3 div3 div2 VSS sky130_fd_pr__res_high_po w=1.41 l=20.4
xrd2 div2 vsw VSS sky130_fd_pr__res_high_po w=1.41 l=20.4
xrd1 vsw div_bottom VSS sky130_fd_pr__res_high_po w=1.41 l=21.2 $ 4 % long, so the gates, which lose 3 % to steering and the mirror, swing 300 mV at tt
xdsw div_bottom active VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ about 35 Ohm, raises the tap 0.5 %

* REPLICA
* Four unit tails under an LVT cascode of 16 um a unit, whose gate VCAS is held at the
* lower-level clock high by a follower of clock density. The replica tails' drains then sit
* within 10 mV of the latch tails', and every cascoded tail in the converter takes the same
* gate at the same density, so output conductance does not move the swing with the supply
* or the corner.
xrep1 rep_tail VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.3 m=2 mult=2 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ four units halve the replica's mismatch
xrep2 rep_tail VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.3 m=2 mult=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
xrep3 rep_tail VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.3 m=2 mult=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
xrep4 rep_tail VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.3 m=2 mult=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
xcas vbp VCAS rep_tail VSS sky130_fd_pr__nfet_01v8_lvt w=64.02 l=0.15 ad=18.57 as=18.57 pd=129.2 ps=129.2 $ 16 um a unit
xlvl VDD VDD VCAS VCAS sky130_fd_pr__nfet_01v8_lvt w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ isolated well, a third denser than the clock followers, so the outer preamplifier tails keep 90 mV over VDSAT at the cold crossing
* The follower's load is resistive, not a VBN tail, because a tail on VBN would pull the
* cascode gate down as VBN rises and latch the loop at the rail.
xrl1 VCAS level1 VSS sky130_fd_pr__res_high_po w=0.35 l=5.06 $ three units, about 50 uA
xrl2 level1 level2 VSS sky130_fd_pr__res_high_po w=0.35 l=5.06
xrl3 level2 level_bottom VSS sky130_fd_pr__res_high_po w=0.35 l=5.06
xlsw level_bottom active VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ open in power-down
xcdec VSS VCAS VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ about 0.2 pF holds VCAS against the clock stages' tails
xdio vbp vbp VDD VDD sky130_fd_pr__pfet_01v8 w=160 l=0.5 ad=46.4 as=46.4 pd=320.58 ps=320.58 $ four units; VSG 1.21 V at ss_cold leaves 0.41 V to the cascode and the tails
xmry y vbp VDD VDD sky130_fd_pr__pfet_01v8 w=160 l=0.5 ad=46.4 as=46.4 pd=320.58 ps=320.58 $ same as the diode
* Y is four unit currents into R_u/8, so it sits at VSW/2.
xry1 y VSS VSS sky130_fd_pr__res_high_po w=0.35 l=5.06
xry2 y VSS VSS sky130_fd_pr__res_high_po w=0.35 l=5.06
xry3 y VSS VSS sky130_fd_pr__res_high_po w=0.35 l=5.06
xry4 y VSS VSS sky130_fd_pr__res_high_po w=0.35 l=5.06
xry5 y VSS VSS sky130_fd_pr__res_high_po w=0.35 l=5.06
xry6 y VSS VSS sky130_fd_pr__res_high_po w=0.35 l=5.06
xry7 y VSS VSS sky130_fd_pr__res_high_po w=0.35 l=5.06
xry8 y VSS VSS sky130_fd_pr__res_high_po w=0.35 l=5.06
xvbpu vbp active VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* OTA
* The pair is wide and short because its tail has only 0.28 V at ss_cold. Its bodies
* sit on the common source, in their own n-well, to keep body effect out of that headroom.
xtl1 ota_tail vbp VDD VDD sky130_fd_pr__pfet_01v8 w=80 l=0.5 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ half the diode each, so the sink stays twice the injector
xtl2 ota_tail vbp VDD VDD sky130_fd_pr__pfet_01v8 w=80 l=0.5 ad=23.2 as=23.2 pd=160.58 ps=160.58
xiny VBN y ota_tail ota_tail sky130_fd_pr__pfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ Y on the output side, so the loop is negative
xinr mirror vsw ota_tail ota_tail sky130_fd_pr__pfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
xldm mirror mirror VSS VSS sky130_fd_pr__nfet_01v8 w=24 l=0.6 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ W/L 40 keeps the mirror near VBN
xldo VBN mirror VSS VSS sky130_fd_pr__nfet_01v8 w=24 l=0.6 ad=6.96 as=6.96 pd=48.58 ps=48.58
xvbnd VBN sleep VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ clears 4.3 pF in a few ns

* OTA FLOOR
xfld floor_gate floor_gate VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrf1 floor_gate floor1 VSS sky130_fd_pr__res_high_po w=0.35 l=5.06
xrf2 floor1 floor2 VSS sky130_fd_pr__res_high_po w=0.35 l=5.06
xrf3 floor2 floor3 VSS sky130_fd_pr__res_high_po w=0.35 l=5.06
xrf4 floor3 floor4 VSS sky130_fd_pr__res_high_po w=0.35 l=5.06
xrf5 floor4 floor5 VSS sky130_fd_pr__res_high_po w=0.35 l=5.06
xrf6 floor5 floor6 VSS sky130_fd_pr__res_high_po w=0.35 l=5.06
xrf7 floor6 floor7 VSS sky130_fd_pr__res_high_po w=0.35 l=5.06
xrf8 floor7 floor_bottom VSS sky130_fd_pr__res_high_po w=0.35 l=5.06
xfsw floor_bottom active VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xflm ota_tail floor_gate VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 16 to 54 uA
xflu floor_gate active VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* START-UP SENSOR
* The weak pfet mirrors the floor reference instead of having its gate on VSS. A gate on
* VSS needs l=20 for 0.5 uA, and that channel on the sense node delays release past 60 % of I_u.
xweak sense floor_gate VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 1/20 of the floor reference
xsns sense VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.3 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ a tenth of a unit tail; releases below 75 % of I_u at 1.98 V
xspu sense active VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* START-UP INJECTOR
xnap inject_n sense VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnbp inject_n active VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnan inject_n sense nand_mid VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnbn nand_mid active VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xisw inject inject_n VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* Three units set the injected current, so it stays under half the OTA sink at ff_hot
* and tracks the supply far less than a pfet source would.
xri1 inject inject1 VSS sky130_fd_pr__res_high_po w=0.35 l=5.06
xri2 inject1 inject2 VSS sky130_fd_pr__res_high_po w=0.35 l=5.06
xri3 inject2 VBN VSS sky130_fd_pr__res_high_po w=0.35 l=5.06

* REGULATION AND HEADROOM
* On a slow supply ramp the sensor releases with VDD at 0.9 to 1.3 V, before the gates have
* the headroom to decide. Two comparators hold BIAS_OK low until then. The first passes once
* Y is within about 25 mV of VSW/2 (the replica at 85 % of its current or more); its VSW/2
* device is twice as wide, which sets that offset in weak inversion. The second passes once
* the replica tails' drain, which every cascoded and latch tail follows, stands above VSW/2
* (about 70 mV over VDSAT). The second alone passes at release, while the current is still
* low, and fails again as the current comes up on a supply that cannot carry it. The pairs
* are small because their gate charge kicks VSW/2, which the OTA takes as its reference.
xrgt loose_tail vbp VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 5 uA, a fortieth of the replica diode
xrgr loose_ref vsw loose_tail loose_tail sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ twice the Y device: about 25 mV of offset
xrgy loose y loose_tail loose_tail sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrgd loose_ref loose_ref loose_source VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrgo loose loose_ref loose_source VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xhct head_tail vbp VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xhcr head_ref vsw head_tail head_tail sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xhcs head_low rep_tail head_tail head_tail sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xhcd head_ref head_ref head_source VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xhco head_low head_ref head_source VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Weak pull-ups, as the sensor's, so that a comparator still without current reads as failing,
* and switches that hold both failing in power-down. Without them BIAS_OK pulsed high for
* 30 ns at the release on a supply ramp.
xrgu loose floor_gate VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhcu head_low floor_gate VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrgh loose active VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhch head_low active VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* The mirrors' sources open in power-down, or the holds would drain through the pairs.
xrgw loose_source active VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhcw head_source active VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* BIAS GOOD
* BIAS_OK is the NOR of sleep, the injector's drive and the two comparators, so it is low in
* power-down and rises once, when the loop regulates with the replica in saturation. The
* injector's drive is taken from inject_n, not from the sensor, because every gate on the
* sense node delays the release (a second gate there moved it from 66.7 to 81 % at ss, -40 C,
* 1.98 V with high passives). The comparators are held failing in power-down, so the race
* between sleep falling and the injector turning on cannot pass a pulse.
xinjp injecting inject_n VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xinjn injecting inject_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xokp1 ok_mid1 sleep VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xokp2 ok_mid2 loose ok_mid1 VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xokp3 ok_mid3 head_low ok_mid2 VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xokp4 ok injecting ok_mid3 VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xokn1 ok injecting VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xokn2 ok head_low VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xokn3 ok loose VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xokn4 ok sleep VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xobn1 ok_n ok VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xobp1 ok_n ok VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xobn2 BIAS_OK ok_n VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ a 1x cell drives the 200 um route to the sequencer
xobp2 BIAS_OK ok_n VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends
