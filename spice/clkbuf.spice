.subckt clkbuf CLKP CLKN VBN VCAS CKSP CKSN CKEP CKEN VDD VSS

* INPUT STAGE
* Four units on R_u/4 drive the slice line stage's wide pair.
xin1 pren CLKP intail VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ full steering from 0.2 V single-ended
xin2 prep CLKN intail VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xcin intail VCAS intail_c VSS sky130_fd_pr__nfet_01v8_lvt w=64.02 l=0.15 ad=18.57 as=18.57 pd=129.2 ps=129.2 $ cascode at the replica's density, so the tails see its VDS
xtin1 intail_c VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.3 m=2 mult=2 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ unit tails
xtin2 intail_c VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.3 m=2 mult=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
xtin3 intail_c VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.3 m=2 mult=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
xtin4 intail_c VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.3 m=2 mult=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
xrinp1 VDD prep VSS sky130_fd_pr__res_high_po w=0.35 l=5.06 $ R_u/4 for 300 mV
xrinp2 VDD prep VSS sky130_fd_pr__res_high_po w=0.35 l=5.06
xrinp3 VDD prep VSS sky130_fd_pr__res_high_po w=0.35 l=5.06
xrinp4 VDD prep VSS sky130_fd_pr__res_high_po w=0.35 l=5.06
xrinn1 VDD pren VSS sky130_fd_pr__res_high_po w=0.35 l=5.06
xrinn2 VDD pren VSS sky130_fd_pr__res_high_po w=0.35 l=5.06
xrinn3 VDD pren VSS sky130_fd_pr__res_high_po w=0.35 l=5.06
xrinn4 VDD pren VSS sky130_fd_pr__res_high_po w=0.35 l=5.06
cw_pre1 prep VSS 8f $ 80 um to both line stages
cw_pre2 pren VSS 8f

* SLICE LINE STAGE
* Twelve units on R_u/12 drive the followers' gates fast enough to keep the CKS edges near
* 0.35 ns at ss_hot.
xsa1 sn prep stail VSS sky130_fd_pr__nfet_01v8 w=60 l=0.15 ad=17.4 as=17.4 pd=120.58 ps=120.58 $ steers all twelve units with 300 mV at ff_hot
xsa2 sp pren stail VSS sky130_fd_pr__nfet_01v8 w=60 l=0.15 ad=17.4 as=17.4 pd=120.58 ps=120.58
xcss stail VCAS stail_c VSS sky130_fd_pr__nfet_01v8_lvt w=192.06 l=0.15 ad=55.7 as=55.7 pd=384.7 ps=384.7
xtss1 stail_c VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.3 m=2 mult=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
xtss2 stail_c VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.3 m=2 mult=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
xtss3 stail_c VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.3 m=2 mult=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
xtss4 stail_c VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.3 m=2 mult=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
xtss5 stail_c VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.3 m=2 mult=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
xtss6 stail_c VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.3 m=2 mult=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
xtss7 stail_c VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.3 m=2 mult=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
xtss8 stail_c VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.3 m=2 mult=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
xtss9 stail_c VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.3 m=2 mult=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
xtss10 stail_c VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.3 m=2 mult=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
xtss11 stail_c VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.3 m=2 mult=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
xtss12 stail_c VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.3 m=2 mult=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
xrsp1 VDD sp VSS sky130_fd_pr__res_high_po w=0.35 l=5.06 $ R_u/12 keeps 300 mV
xrsp2 VDD sp VSS sky130_fd_pr__res_high_po w=0.35 l=5.06
xrsp3 VDD sp VSS sky130_fd_pr__res_high_po w=0.35 l=5.06
xrsp4 VDD sp VSS sky130_fd_pr__res_high_po w=0.35 l=5.06
xrsp5 VDD sp VSS sky130_fd_pr__res_high_po w=0.35 l=5.06
xrsp6 VDD sp VSS sky130_fd_pr__res_high_po w=0.35 l=5.06
xrsp7 VDD sp VSS sky130_fd_pr__res_high_po w=0.35 l=5.06
xrsp8 VDD sp VSS sky130_fd_pr__res_high_po w=0.35 l=5.06
xrsp9 VDD sp VSS sky130_fd_pr__res_high_po w=0.35 l=5.06
xrsp10 VDD sp VSS sky130_fd_pr__res_high_po w=0.35 l=5.06
xrsp11 VDD sp VSS sky130_fd_pr__res_high_po w=0.35 l=5.06
xrsp12 VDD sp VSS sky130_fd_pr__res_high_po w=0.35 l=5.06
xrsn1 VDD sn VSS sky130_fd_pr__res_high_po w=0.35 l=5.06
xrsn2 VDD sn VSS sky130_fd_pr__res_high_po w=0.35 l=5.06
xrsn3 VDD sn VSS sky130_fd_pr__res_high_po w=0.35 l=5.06
xrsn4 VDD sn VSS sky130_fd_pr__res_high_po w=0.35 l=5.06
xrsn5 VDD sn VSS sky130_fd_pr__res_high_po w=0.35 l=5.06
xrsn6 VDD sn VSS sky130_fd_pr__res_high_po w=0.35 l=5.06
xrsn7 VDD sn VSS sky130_fd_pr__res_high_po w=0.35 l=5.06
xrsn8 VDD sn VSS sky130_fd_pr__res_high_po w=0.35 l=5.06
xrsn9 VDD sn VSS sky130_fd_pr__res_high_po w=0.35 l=5.06
xrsn10 VDD sn VSS sky130_fd_pr__res_high_po w=0.35 l=5.06
xrsn11 VDD sn VSS sky130_fd_pr__res_high_po w=0.35 l=5.06
xrsn12 VDD sn VSS sky130_fd_pr__res_high_po w=0.35 l=5.06

* SLICE LINE FOLLOWERS
* The followers sit in an isolated p-well with the body on the source, so the shift is VT0
* plus overdrive only. LVT devices at 18 um a unit keep the lower-level high near 0.94 V at ss_cold.
xfsp VDD sp CKSP CKSP sky130_fd_pr__nfet_01v8_lvt w=540 l=0.15 ad=156.6 as=156.6 pd=1080.58 ps=1080.58 $ 30 units at 18 um each
xfsn VDD sn CKSN CKSN sky130_fd_pr__nfet_01v8_lvt w=540 l=0.15 ad=156.6 as=156.6 pd=1080.58 ps=1080.58
xtfsp1 CKSP VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.3 m=2 mult=2 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 1.5 mA slews the 1.9 pF of thirty 40 um clock pairs and their wiring
xtfsp2 CKSP VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.3 m=2 mult=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
xtfsp3 CKSP VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.3 m=2 mult=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
xtfsp4 CKSP VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.3 m=2 mult=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
xtfsp5 CKSP VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.3 m=2 mult=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
xtfsp6 CKSP VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.3 m=2 mult=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
xtfsp7 CKSP VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.3 m=2 mult=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
xtfsp8 CKSP VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.3 m=2 mult=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
xtfsp9 CKSP VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.3 m=2 mult=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
xtfsp10 CKSP VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.3 m=2 mult=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
xtfsp11 CKSP VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.3 m=2 mult=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
xtfsp12 CKSP VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.3 m=2 mult=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
xtfsp13 CKSP VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.3 m=2 mult=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
xtfsp14 CKSP VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.3 m=2 mult=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
xtfsp15 CKSP VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.3 m=2 mult=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
xtfsp16 CKSP VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.3 m=2 mult=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
xtfsp17 CKSP VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.3 m=2 mult=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
xtfsp18 CKSP VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.3 m=2 mult=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
xtfsp19 CKSP VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.3 m=2 mult=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
xtfsp20 CKSP VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.3 m=2 mult=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
xtfsp21 CKSP VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.3 m=2 mult=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
xtfsp22 CKSP VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.3 m=2 mult=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
xtfsp23 CKSP VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.3 m=2 mult=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
xtfsp24 CKSP VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.3 m=2 mult=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
xtfsp25 CKSP VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.3 m=2 mult=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
xtfsp26 CKSP VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.3 m=2 mult=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
xtfsp27 CKSP VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.3 m=2 mult=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
xtfsp28 CKSP VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.3 m=2 mult=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
xtfsp29 CKSP VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.3 m=2 mult=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
xtfsp30 CKSP VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.3 m=2 mult=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
xtfsn1 CKSN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.3 m=2 mult=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
xtfsn2 CKSN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.3 m=2 mult=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
xtfsn3 CKSN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.3 m=2 mult=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
xtfsn4 CKSN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.3 m=2 mult=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
xtfsn5 CKSN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.3 m=2 mult=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
xtfsn6 CKSN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.3 m=2 mult=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
xtfsn7 CKSN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.3 m=2 mult=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
xtfsn8 CKSN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.3 m=2 mult=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
xtfsn9 CKSN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.3 m=2 mult=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
xtfsn10 CKSN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.3 m=2 mult=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
xtfsn11 CKSN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.3 m=2 mult=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
xtfsn12 CKSN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.3 m=2 mult=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
xtfsn13 CKSN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.3 m=2 mult=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
xtfsn14 CKSN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.3 m=2 mult=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
xtfsn15 CKSN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.3 m=2 mult=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
xtfsn16 CKSN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.3 m=2 mult=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
xtfsn17 CKSN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.3 m=2 mult=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
xtfsn18 CKSN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.3 m=2 mult=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
xtfsn19 CKSN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.3 m=2 mult=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
xtfsn20 CKSN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.3 m=2 mult=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
xtfsn21 CKSN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.3 m=2 mult=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
xtfsn22 CKSN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.3 m=2 mult=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
xtfsn23 CKSN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.3 m=2 mult=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
xtfsn24 CKSN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.3 m=2 mult=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
xtfsn25 CKSN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.3 m=2 mult=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
xtfsn26 CKSN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.3 m=2 mult=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
xtfsn27 CKSN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.3 m=2 mult=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
xtfsn28 CKSN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.3 m=2 mult=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
xtfsn29 CKSN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.3 m=2 mult=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
xtfsn30 CKSN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.3 m=2 mult=2 ad=1.74 as=1.74 pd=12.58 ps=12.58

* ENCODER LINE STAGE
* Four units on R_u/4 keep CKE from lagging CKS behind the wider followers.
xea1 en prep etail VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ the slice line stage's density
xea2 ep pren etail VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xces etail VCAS etail_c VSS sky130_fd_pr__nfet_01v8_lvt w=64.02 l=0.15 ad=18.57 as=18.57 pd=129.2 ps=129.2
xtes1 etail_c VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.3 m=2 mult=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
xtes2 etail_c VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.3 m=2 mult=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
xtes3 etail_c VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.3 m=2 mult=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
xtes4 etail_c VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.3 m=2 mult=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
xrep1 VDD ep VSS sky130_fd_pr__res_high_po w=0.35 l=5.06 $ R_u/4 keeps 300 mV
xrep2 VDD ep VSS sky130_fd_pr__res_high_po w=0.35 l=5.06
xrep3 VDD ep VSS sky130_fd_pr__res_high_po w=0.35 l=5.06
xrep4 VDD ep VSS sky130_fd_pr__res_high_po w=0.35 l=5.06
xren1 VDD en VSS sky130_fd_pr__res_high_po w=0.35 l=5.06
xren2 VDD en VSS sky130_fd_pr__res_high_po w=0.35 l=5.06
xren3 VDD en VSS sky130_fd_pr__res_high_po w=0.35 l=5.06
xren4 VDD en VSS sky130_fd_pr__res_high_po w=0.35 l=5.06

* ENCODER LINE FOLLOWERS
xfep VDD ep CKEP CKEP sky130_fd_pr__nfet_01v8_lvt w=72 l=0.15 ad=20.88 as=20.88 pd=144.58 ps=144.58 $ 4 units at 18 um each
xfen VDD en CKEN CKEN sky130_fd_pr__nfet_01v8_lvt w=72 l=0.15 ad=20.88 as=20.88 pd=144.58 ps=144.58
xtfep1 CKEP VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.3 m=2 mult=2 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ eight latches of load
xtfep2 CKEP VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.3 m=2 mult=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
xtfep3 CKEP VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.3 m=2 mult=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
xtfep4 CKEP VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.3 m=2 mult=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
xtfen1 CKEN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.3 m=2 mult=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
xtfen2 CKEN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.3 m=2 mult=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
xtfen3 CKEN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.3 m=2 mult=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
xtfen4 CKEN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.3 m=2 mult=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
.ends clkbuf
