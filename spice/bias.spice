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

* HOLD-DOWN REFERENCE
* A twentieth of the floor reference, mirrored into a weak pull-down on the supply term's
* output, so that output reads as failing while its comparator has no tail current. The
* floor runs from about 0.7 V of supply, long before the loop does.
xhdp hold_ref floor_gate VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as the start-up sensor's pull-up
xhdn hold_ref hold_ref VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ about an eighth of it reaches the output

* REGULATION TERM
* Passes once Y stands within about 40 mV of VSW/2 (the replica at 78 % of its current or
* more). The offset is the Y device's degeneration, two unit loads carrying half the tail,
* and most of the tail is a fortieth of the replica current, so the offset stays a nearly
* fixed share of VSW/2 at every corner and temperature. Under 30 samples, with every random
* offset, the margin averages 41 to 46 mV with a sigma of 9 to 11 mV at each corner.
* A microamp from the floor keeps the pair deciding before the loop starts, so reg_fail is
* high while Y is low, and the second stage, whose pull-up mirrors the replica diode, cannot
* pass before the pair has. A single stage with its output on the VSW/2 side passed for
* 10 ns at the release, even with the offset reversed, while its mirror was still charging.
xrgt reg_tail vbp VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 5 uA, a fortieth of the replica diode
xrgf reg_tail floor_gate VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ about 1 uA from the floor, so the pair decides before the loop starts
xrgv reg_diode vsw reg_tail reg_tail sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 2 um2 of gate on VSW/2, 4.1 mV sigma
xrgy reg_fail y reg_degen reg_degen sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same; own well, so the drop on its source adds no body effect
xrgr1 reg_tail reg_degen1 VSS sky130_fd_pr__res_high_po w=0.35 l=5.06 $ two unit loads: 32 mV at 2.6 uA
xrgr2 reg_degen1 reg_degen VSS sky130_fd_pr__res_high_po w=0.35 l=5.06
xrgd reg_diode reg_diode VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ long, so the mirror adds 1.7 mV sigma
xrgo reg_fail reg_diode VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrgp reg_good vbp VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ about 1.3 uA, and none without the loop's current
xrgn reg_good reg_fail VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum; reg_fail swings about a volt
xrgs reg_good sleep VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ held failing in power-down

* SUPPLY TERM
* Three fifths of VDD against the VREF divider's 0.90 V tap. It passes once VDD rises above
* about 1.56 V, then shorts the unit at the top of its divider and keeps passing down to
* about 1.52 V. The tail hangs on VBN, so the comparator has current only while the loop
* drives the tails. At 1.52 V the replica tails keep about 50 mV over VDSAT at ss_cold, and
* the loop regulates down to 1.40 V there, so this term sets the trip at every corner. It
* replaces the replica-drain comparator, which had no hysteresis and held BIAS_OK to 1.57 V
* at ss_cold.
xssh sup_supply sup_top VSS sky130_fd_pr__res_high_po w=0.35 l=5.06 $ one unit load: about 36 mV of hysteresis with its switch
xst1 sup_top sup_mid VSS sky130_fd_pr__res_high_po w=0.35 l=42 $ five 40 kOhm bars, 8 uA
xst2 sup_mid sup_sense VSS sky130_fd_pr__res_high_po w=0.35 l=42
xsb1 sup_sense sup_low1 VSS sky130_fd_pr__res_high_po w=0.35 l=42
xsb2 sup_low1 sup_low2 VSS sky130_fd_pr__res_high_po w=0.35 l=42
xsb3 sup_low2 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=42
xssw sup_supply sleep VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ at the top, so the divider falls to 0 V in power-down and the pair is off
xshs sup_top supply_fail sup_supply VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ about a tenth of the unit it shorts
xsct sup_tail VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.3 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ a tenth of a unit tail
xsca sup_diode sup_sense sup_tail VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 1.2 mV sigma; 5 mV of trip with the load
xscb supply_good div6 sup_tail VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xscd sup_diode sup_diode VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ wide, so the pair keeps 0.14 V of drain at 1.52 V, ss_cold
xsco supply_good sup_diode VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xscl supply_good hold_ref VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 0.1 to 0.2 uA, a few mV toward failing
xscs supply_good sleep VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ held failing in power-down
xsfn supply_fail supply_good VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum; drives only the hysteresis switch
xsfp supply_fail supply_good VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* BIAS GOOD
* BIAS_OK is the AND of active, the injector off and both terms, a NAND whose pull-up also
* has a resistor. Each input must be driven high by a circuit that works, so a starved
* comparator, a stalled loop or a low supply leaves ok_n at VDD and BIAS_OK low, and below
* the pfets' threshold the resistor still holds ok_n at VDD. The injector's drive is taken
* from inject_n, not from the sensor, because every gate on the sense node delays the release
* (a second gate there moved it from 66.7 to 81 % at ss, -40 C, 1.98 V with high passives).
* The comparator outputs are held low in power-down, so the race between active rising and
* the injector turning on cannot pass a pulse.
xokl VDD ok_n VSS sky130_fd_pr__res_high_po w=0.35 l=214 $ 200 kOhm, 8 to 10 uA while BIAS_OK is high; a lone weak pfet pull-up left ok_n floating below 0.9 V of supply
xokpa ok_n active VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum; the resistor alone took 2 ns to drop BIAS_OK after PD
xokpi ok_n inject_n VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xokps ok_n supply_good VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xokpr ok_n reg_good VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoka ok_n active ok_stack1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ four in series hold ok_n under 0.1 V against the resistor
xoki ok_stack1 inject_n ok_stack2 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoks ok_stack2 supply_good ok_stack3 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xokr ok_stack3 reg_good VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xob1n ok ok_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xob1p ok ok_n VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xob2n ok_b ok VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xob2p ok_b ok VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xob3n BIAS_OK ok_b VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ a 1x cell drives the 200 um route to the sequencer
xob3p BIAS_OK ok_b VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends
