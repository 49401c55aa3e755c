.subckt clkbuf CLKP CLKN VBN CKSP CKSN CKEP CKEN VDD VSS

* INPUT STAGE
xin1 pren CLKP intail VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ full steering from 0.2 V single-ended
xin2 prep CLKN intail VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xtin1 intail VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ unit tails
xtin2 intail VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58
xrinp1 VDD prep VSS sky130_fd_pr__res_high_po w=0.35 l=5.06 $ R_u/2 for 300 mV
xrinp2 VDD prep VSS sky130_fd_pr__res_high_po w=0.35 l=5.06
xrinn1 VDD pren VSS sky130_fd_pr__res_high_po w=0.35 l=5.06
xrinn2 VDD pren VSS sky130_fd_pr__res_high_po w=0.35 l=5.06
cw_pre1 prep VSS 8f $ 80 um to both line stages
cw_pre2 pren VSS 8f

* SLICE LINE STAGE
xsa1 sn prep stail VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ overdrive under 0.15 V at 150 uA
xsa2 sp pren stail VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xtss1 stail VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ six units drive the wide followers
xtss2 stail VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58
xtss3 stail VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58
xtss4 stail VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58
xtss5 stail VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58
xtss6 stail VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58
xrsp1 VDD sp VSS sky130_fd_pr__res_high_po w=0.35 l=5.06 $ R_u/6 keeps 300 mV
xrsp2 VDD sp VSS sky130_fd_pr__res_high_po w=0.35 l=5.06
xrsp3 VDD sp VSS sky130_fd_pr__res_high_po w=0.35 l=5.06
xrsp4 VDD sp VSS sky130_fd_pr__res_high_po w=0.35 l=5.06
xrsp5 VDD sp VSS sky130_fd_pr__res_high_po w=0.35 l=5.06
xrsp6 VDD sp VSS sky130_fd_pr__res_high_po w=0.35 l=5.06
xrsn1 VDD sn VSS sky130_fd_pr__res_high_po w=0.35 l=5.06
xrsn2 VDD sn VSS sky130_fd_pr__res_high_po w=0.35 l=5.06
xrsn3 VDD sn VSS sky130_fd_pr__res_high_po w=0.35 l=5.06
xrsn4 VDD sn VSS sky130_fd_pr__res_high_po w=0.35 l=5.06
xrsn5 VDD sn VSS sky130_fd_pr__res_high_po w=0.35 l=5.06
xrsn6 VDD sn VSS sky130_fd_pr__res_high_po w=0.35 l=5.06

* SLICE LINE FOLLOWERS
* The followers sit in an isolated p-well with the body on the source, so the shift is VT0
* plus overdrive only. LVT devices at 6 um a unit keep the lower-level high near 0.9 V at ss_cold.
xfsp VDD sp CKSP CKSP sky130_fd_pr__nfet_01v8_lvt w=144 l=0.15 ad=41.76 as=41.76 pd=288.58 ps=288.58 $ 24 units at 6 um each
xfsn VDD sn CKSN CKSN sky130_fd_pr__nfet_01v8_lvt w=144 l=0.15 ad=41.76 as=41.76 pd=288.58 ps=288.58
xtfsp1 CKSP VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 1.2 mA slews the 1.5 pF of thirty clock pairs
xtfsp2 CKSP VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58
xtfsp3 CKSP VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58
xtfsp4 CKSP VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58
xtfsp5 CKSP VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58
xtfsp6 CKSP VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58
xtfsp7 CKSP VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58
xtfsp8 CKSP VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58
xtfsp9 CKSP VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58
xtfsp10 CKSP VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58
xtfsp11 CKSP VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58
xtfsp12 CKSP VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58
xtfsp13 CKSP VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58
xtfsp14 CKSP VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58
xtfsp15 CKSP VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58
xtfsp16 CKSP VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58
xtfsp17 CKSP VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58
xtfsp18 CKSP VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58
xtfsp19 CKSP VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58
xtfsp20 CKSP VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58
xtfsp21 CKSP VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58
xtfsp22 CKSP VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58
xtfsp23 CKSP VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58
xtfsp24 CKSP VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58
xtfsn1 CKSN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58
xtfsn2 CKSN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58
xtfsn3 CKSN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58
xtfsn4 CKSN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58
xtfsn5 CKSN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58
xtfsn6 CKSN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58
xtfsn7 CKSN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58
xtfsn8 CKSN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58
xtfsn9 CKSN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58
xtfsn10 CKSN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58
xtfsn11 CKSN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58
xtfsn12 CKSN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58
xtfsn13 CKSN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58
xtfsn14 CKSN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58
xtfsn15 CKSN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58
xtfsn16 CKSN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58
xtfsn17 CKSN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58
xtfsn18 CKSN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58
xtfsn19 CKSN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58
xtfsn20 CKSN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58
xtfsn21 CKSN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58
xtfsn22 CKSN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58
xtfsn23 CKSN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58
xtfsn24 CKSN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58

* ENCODER LINE STAGE
xea1 en prep etail VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ overdrive under 0.15 V at 50 uA
xea2 ep pren etail VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtes1 etail VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58
xtes2 etail VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58
xrep1 VDD ep VSS sky130_fd_pr__res_high_po w=0.35 l=5.06 $ R_u/2 keeps 300 mV
xrep2 VDD ep VSS sky130_fd_pr__res_high_po w=0.35 l=5.06
xren1 VDD en VSS sky130_fd_pr__res_high_po w=0.35 l=5.06
xren2 VDD en VSS sky130_fd_pr__res_high_po w=0.35 l=5.06

* ENCODER LINE FOLLOWERS
xfep VDD ep CKEP CKEP sky130_fd_pr__nfet_01v8_lvt w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ 4 units at 6 um each
xfen VDD en CKEN CKEN sky130_fd_pr__nfet_01v8_lvt w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58
xtfep1 CKEP VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ eight latches of load
xtfep2 CKEP VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58
xtfep3 CKEP VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58
xtfep4 CKEP VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58
xtfen1 CKEN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58
xtfen2 CKEN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58
xtfen3 CKEN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58
xtfen4 CKEN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58
.ends clkbuf
