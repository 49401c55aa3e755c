.subckt clkbuf CLKP CLKN VBN VCAS CKSP CKSN CKEP CKEN VDD VSS

* INPUT STAGE
* Four units on R_u/4 drive the slice line stage's wide pair.
xin1 pren CLKP intail VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ full steering from 0.2 V single-ended
xin2 prep CLKN intail VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xcin intail VCAS intail_c VSS sky130_fd_pr__nfet_01v8_lvt w=64.02 l=0.15 ad=18.57 as=18.57 pd=129.2 ps=129.2 $ cascode at the replica's density, so the tails see its VDS
xtin1a intail_c VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ unit tails
xtin1b intail_c VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58
xtin2a intail_c VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58
xtin2b intail_c VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58
xtin3a intail_c VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58
xtin3b intail_c VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58
xtin4a intail_c VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58
xtin4b intail_c VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58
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
xtss1a stail_c VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58
xtss1b stail_c VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58
xtss2a stail_c VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58
xtss2b stail_c VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58
xtss3a stail_c VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58
xtss3b stail_c VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58
xtss4a stail_c VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58
xtss4b stail_c VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58
xtss5a stail_c VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58
xtss5b stail_c VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58
xtss6a stail_c VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58
xtss6b stail_c VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58
xtss7a stail_c VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58
xtss7b stail_c VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58
xtss8a stail_c VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58
xtss8b stail_c VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58
xtss9a stail_c VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58
xtss9b stail_c VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58
xtss10a stail_c VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58
xtss10b stail_c VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58
xtss11a stail_c VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58
xtss11b stail_c VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58
xtss12a stail_c VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58
xtss12b stail_c VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58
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
xfsp VDD sp CKSP CKSP sky130_fd_pr__nfet_01v8_lvt w=432 l=0.15 ad=125.28 as=125.28 pd=864.58 ps=864.58 $ 24 units at 18 um each
xfsn VDD sn CKSN CKSN sky130_fd_pr__nfet_01v8_lvt w=432 l=0.15 ad=125.28 as=125.28 pd=864.58 ps=864.58
xtfsp1a CKSP VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 1.2 mA slews the 1.5 pF of thirty clock pairs
xtfsp1b CKSP VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58
xtfsp2a CKSP VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58
xtfsp2b CKSP VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58
xtfsp3a CKSP VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58
xtfsp3b CKSP VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58
xtfsp4a CKSP VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58
xtfsp4b CKSP VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58
xtfsp5a CKSP VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58
xtfsp5b CKSP VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58
xtfsp6a CKSP VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58
xtfsp6b CKSP VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58
xtfsp7a CKSP VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58
xtfsp7b CKSP VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58
xtfsp8a CKSP VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58
xtfsp8b CKSP VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58
xtfsp9a CKSP VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58
xtfsp9b CKSP VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58
xtfsp10a CKSP VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58
xtfsp10b CKSP VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58
xtfsp11a CKSP VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58
xtfsp11b CKSP VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58
xtfsp12a CKSP VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58
xtfsp12b CKSP VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58
xtfsp13a CKSP VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58
xtfsp13b CKSP VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58
xtfsp14a CKSP VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58
xtfsp14b CKSP VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58
xtfsp15a CKSP VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58
xtfsp15b CKSP VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58
xtfsp16a CKSP VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58
xtfsp16b CKSP VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58
xtfsp17a CKSP VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58
xtfsp17b CKSP VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58
xtfsp18a CKSP VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58
xtfsp18b CKSP VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58
xtfsp19a CKSP VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58
xtfsp19b CKSP VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58
xtfsp20a CKSP VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58
xtfsp20b CKSP VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58
xtfsp21a CKSP VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58
xtfsp21b CKSP VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58
xtfsp22a CKSP VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58
xtfsp22b CKSP VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58
xtfsp23a CKSP VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58
xtfsp23b CKSP VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58
xtfsp24a CKSP VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58
xtfsp24b CKSP VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58
xtfsn1a CKSN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58
xtfsn1b CKSN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58
xtfsn2a CKSN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58
xtfsn2b CKSN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58
xtfsn3a CKSN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58
xtfsn3b CKSN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58
xtfsn4a CKSN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58
xtfsn4b CKSN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58
xtfsn5a CKSN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58
xtfsn5b CKSN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58
xtfsn6a CKSN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58
xtfsn6b CKSN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58
xtfsn7a CKSN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58
xtfsn7b CKSN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58
xtfsn8a CKSN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58
xtfsn8b CKSN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58
xtfsn9a CKSN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58
xtfsn9b CKSN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58
xtfsn10a CKSN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58
xtfsn10b CKSN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58
xtfsn11a CKSN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58
xtfsn11b CKSN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58
xtfsn12a CKSN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58
xtfsn12b CKSN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58
xtfsn13a CKSN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58
xtfsn13b CKSN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58
xtfsn14a CKSN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58
xtfsn14b CKSN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58
xtfsn15a CKSN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58
xtfsn15b CKSN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58
xtfsn16a CKSN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58
xtfsn16b CKSN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58
xtfsn17a CKSN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58
xtfsn17b CKSN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58
xtfsn18a CKSN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58
xtfsn18b CKSN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58
xtfsn19a CKSN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58
xtfsn19b CKSN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58
xtfsn20a CKSN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58
xtfsn20b CKSN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58
xtfsn21a CKSN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58
xtfsn21b CKSN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58
xtfsn22a CKSN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58
xtfsn22b CKSN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58
xtfsn23a CKSN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58
xtfsn23b CKSN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58
xtfsn24a CKSN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58
xtfsn24b CKSN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58

* ENCODER LINE STAGE
* Four units on R_u/4 keep CKE from lagging CKS behind the wider followers.
xea1 en prep etail VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ the slice line stage's density
xea2 ep pren etail VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xces etail VCAS etail_c VSS sky130_fd_pr__nfet_01v8_lvt w=64.02 l=0.15 ad=18.57 as=18.57 pd=129.2 ps=129.2
xtes1a etail_c VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58
xtes1b etail_c VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58
xtes2a etail_c VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58
xtes2b etail_c VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58
xtes3a etail_c VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58
xtes3b etail_c VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58
xtes4a etail_c VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58
xtes4b etail_c VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58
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
xtfep1a CKEP VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ eight latches of load
xtfep1b CKEP VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58
xtfep2a CKEP VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58
xtfep2b CKEP VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58
xtfep3a CKEP VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58
xtfep3b CKEP VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58
xtfep4a CKEP VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58
xtfep4b CKEP VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58
xtfen1a CKEN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58
xtfen1b CKEN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58
xtfen2a CKEN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58
xtfen2b CKEN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58
xtfen3a CKEN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58
xtfen3b CKEN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58
xtfen4a CKEN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58
xtfen4b CKEN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58
.ends clkbuf
