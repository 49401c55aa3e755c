.subckt vbn_load VBN VSS
* Every unit tail gate that VBN drives in the converter, for the short loop benches. The wake
* bench settles the same loop on the converter's own VBN net.

* TAIL DRAINS
* Held at 0.45 V, the level of a latch tail drain, by a bench source that sinks their 14.5 mA.
vdrain drain VSS 0.45

* UNIT TAILS
xt1 drain VBN VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.3 ad=3.48 as=3.48 pd=24.58 ps=24.58
xt2 drain VBN VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.3 ad=3.48 as=3.48 pd=24.58 ps=24.58
xt3 drain VBN VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.3 ad=3.48 as=3.48 pd=24.58 ps=24.58
xt4 drain VBN VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.3 ad=3.48 as=3.48 pd=24.58 ps=24.58
xt5 drain VBN VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.3 ad=3.48 as=3.48 pd=24.58 ps=24.58
xt6 drain VBN VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.3 ad=3.48 as=3.48 pd=24.58 ps=24.58
xt7 drain VBN VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.3 ad=3.48 as=3.48 pd=24.58 ps=24.58
xt8 drain VBN VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.3 ad=3.48 as=3.48 pd=24.58 ps=24.58
xt9 drain VBN VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.3 ad=3.48 as=3.48 pd=24.58 ps=24.58
xt10 drain VBN VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.3 ad=3.48 as=3.48 pd=24.58 ps=24.58
xt11 drain VBN VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.3 ad=3.48 as=3.48 pd=24.58 ps=24.58
xt12 drain VBN VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.3 ad=3.48 as=3.48 pd=24.58 ps=24.58
xt13 drain VBN VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.3 ad=3.48 as=3.48 pd=24.58 ps=24.58
xt14 drain VBN VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.3 ad=3.48 as=3.48 pd=24.58 ps=24.58
xt15 drain VBN VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.3 ad=3.48 as=3.48 pd=24.58 ps=24.58
xt16 drain VBN VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.3 ad=3.48 as=3.48 pd=24.58 ps=24.58
xt17 drain VBN VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.3 ad=3.48 as=3.48 pd=24.58 ps=24.58
xt18 drain VBN VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.3 ad=3.48 as=3.48 pd=24.58 ps=24.58
xt19 drain VBN VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.3 ad=3.48 as=3.48 pd=24.58 ps=24.58
xt20 drain VBN VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.3 ad=3.48 as=3.48 pd=24.58 ps=24.58
xt21 drain VBN VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.3 ad=3.48 as=3.48 pd=24.58 ps=24.58
xt22 drain VBN VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.3 ad=3.48 as=3.48 pd=24.58 ps=24.58
xt23 drain VBN VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.3 ad=3.48 as=3.48 pd=24.58 ps=24.58
xt24 drain VBN VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.3 ad=3.48 as=3.48 pd=24.58 ps=24.58
xt25 drain VBN VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.3 ad=3.48 as=3.48 pd=24.58 ps=24.58
xt26 drain VBN VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.3 ad=3.48 as=3.48 pd=24.58 ps=24.58
xt27 drain VBN VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.3 ad=3.48 as=3.48 pd=24.58 ps=24.58
xt28 drain VBN VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.3 ad=3.48 as=3.48 pd=24.58 ps=24.58
xt29 drain VBN VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.3 ad=3.48 as=3.48 pd=24.58 ps=24.58
xt30 drain VBN VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.3 ad=3.48 as=3.48 pd=24.58 ps=24.58
xt31 drain VBN VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.3 ad=3.48 as=3.48 pd=24.58 ps=24.58
xt32 drain VBN VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.3 ad=3.48 as=3.48 pd=24.58 ps=24.58
xt33 drain VBN VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.3 ad=3.48 as=3.48 pd=24.58 ps=24.58
xt34 drain VBN VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.3 ad=3.48 as=3.48 pd=24.58 ps=24.58
xt35 drain VBN VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.3 ad=3.48 as=3.48 pd=24.58 ps=24.58
xt36 drain VBN VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.3 ad=3.48 as=3.48 pd=24.58 ps=24.58
xt37 drain VBN VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.3 ad=3.48 as=3.48 pd=24.58 ps=24.58
xt38 drain VBN VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.3 ad=3.48 as=3.48 pd=24.58 ps=24.58
xt39 drain VBN VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.3 ad=3.48 as=3.48 pd=24.58 ps=24.58
xt40 drain VBN VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.3 ad=3.48 as=3.48 pd=24.58 ps=24.58
xt41 drain VBN VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.3 ad=3.48 as=3.48 pd=24.58 ps=24.58
xt42 drain VBN VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.3 ad=3.48 as=3.48 pd=24.58 ps=24.58
xt43 drain VBN VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.3 ad=3.48 as=3.48 pd=24.58 ps=24.58
xt44 drain VBN VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.3 ad=3.48 as=3.48 pd=24.58 ps=24.58
xt45 drain VBN VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.3 ad=3.48 as=3.48 pd=24.58 ps=24.58
xt46 drain VBN VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.3 ad=3.48 as=3.48 pd=24.58 ps=24.58
xt47 drain VBN VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.3 ad=3.48 as=3.48 pd=24.58 ps=24.58
xt48 drain VBN VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.3 ad=3.48 as=3.48 pd=24.58 ps=24.58
xt49 drain VBN VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.3 ad=3.48 as=3.48 pd=24.58 ps=24.58
xt50 drain VBN VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.3 ad=3.48 as=3.48 pd=24.58 ps=24.58
xt51 drain VBN VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.3 ad=3.48 as=3.48 pd=24.58 ps=24.58
xt52 drain VBN VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.3 ad=3.48 as=3.48 pd=24.58 ps=24.58
xt53 drain VBN VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.3 ad=3.48 as=3.48 pd=24.58 ps=24.58
xt54 drain VBN VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.3 ad=3.48 as=3.48 pd=24.58 ps=24.58
xt55 drain VBN VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.3 ad=3.48 as=3.48 pd=24.58 ps=24.58
xt56 drain VBN VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.3 ad=3.48 as=3.48 pd=24.58 ps=24.58
xt57 drain VBN VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.3 ad=3.48 as=3.48 pd=24.58 ps=24.58
xt58 drain VBN VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.3 ad=3.48 as=3.48 pd=24.58 ps=24.58
xt59 drain VBN VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.3 ad=3.48 as=3.48 pd=24.58 ps=24.58
xt60 drain VBN VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.3 ad=3.48 as=3.48 pd=24.58 ps=24.58
xt61 drain VBN VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.3 ad=3.48 as=3.48 pd=24.58 ps=24.58
xt62 drain VBN VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.3 ad=3.48 as=3.48 pd=24.58 ps=24.58
xt63 drain VBN VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.3 ad=3.48 as=3.48 pd=24.58 ps=24.58
xt64 drain VBN VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.3 ad=3.48 as=3.48 pd=24.58 ps=24.58
xt65 drain VBN VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.3 ad=3.48 as=3.48 pd=24.58 ps=24.58
xt66 drain VBN VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.3 ad=3.48 as=3.48 pd=24.58 ps=24.58
xt67 drain VBN VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.3 ad=3.48 as=3.48 pd=24.58 ps=24.58
xt68 drain VBN VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.3 ad=3.48 as=3.48 pd=24.58 ps=24.58
xt69 drain VBN VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.3 ad=3.48 as=3.48 pd=24.58 ps=24.58
xt70 drain VBN VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.3 ad=3.48 as=3.48 pd=24.58 ps=24.58
xt71 drain VBN VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.3 ad=3.48 as=3.48 pd=24.58 ps=24.58
xt72 drain VBN VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.3 ad=3.48 as=3.48 pd=24.58 ps=24.58
xt73 drain VBN VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.3 ad=3.48 as=3.48 pd=24.58 ps=24.58
xt74 drain VBN VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.3 ad=3.48 as=3.48 pd=24.58 ps=24.58
xt75 drain VBN VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.3 ad=3.48 as=3.48 pd=24.58 ps=24.58
xt76 drain VBN VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.3 ad=3.48 as=3.48 pd=24.58 ps=24.58
xt77 drain VBN VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.3 ad=3.48 as=3.48 pd=24.58 ps=24.58
xt78 drain VBN VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.3 ad=3.48 as=3.48 pd=24.58 ps=24.58
xt79 drain VBN VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.3 ad=3.48 as=3.48 pd=24.58 ps=24.58
xt80 drain VBN VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.3 ad=3.48 as=3.48 pd=24.58 ps=24.58
xt81 drain VBN VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.3 ad=3.48 as=3.48 pd=24.58 ps=24.58
xt82 drain VBN VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.3 ad=3.48 as=3.48 pd=24.58 ps=24.58
xt83 drain VBN VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.3 ad=3.48 as=3.48 pd=24.58 ps=24.58
xt84 drain VBN VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.3 ad=3.48 as=3.48 pd=24.58 ps=24.58
xt85 drain VBN VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.3 ad=3.48 as=3.48 pd=24.58 ps=24.58
xt86 drain VBN VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.3 ad=3.48 as=3.48 pd=24.58 ps=24.58
xt87 drain VBN VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.3 ad=3.48 as=3.48 pd=24.58 ps=24.58
xt88 drain VBN VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.3 ad=3.48 as=3.48 pd=24.58 ps=24.58
xt89 drain VBN VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.3 ad=3.48 as=3.48 pd=24.58 ps=24.58
xt90 drain VBN VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.3 ad=3.48 as=3.48 pd=24.58 ps=24.58
xt91 drain VBN VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.3 ad=3.48 as=3.48 pd=24.58 ps=24.58
xt92 drain VBN VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.3 ad=3.48 as=3.48 pd=24.58 ps=24.58
xt93 drain VBN VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.3 ad=3.48 as=3.48 pd=24.58 ps=24.58
xt94 drain VBN VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.3 ad=3.48 as=3.48 pd=24.58 ps=24.58
xt95 drain VBN VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.3 ad=3.48 as=3.48 pd=24.58 ps=24.58
xt96 drain VBN VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.3 ad=3.48 as=3.48 pd=24.58 ps=24.58
xt97 drain VBN VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.3 ad=3.48 as=3.48 pd=24.58 ps=24.58
xt98 drain VBN VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.3 ad=3.48 as=3.48 pd=24.58 ps=24.58
xt99 drain VBN VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.3 ad=3.48 as=3.48 pd=24.58 ps=24.58
xt100 drain VBN VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.3 ad=3.48 as=3.48 pd=24.58 ps=24.58
xt101 drain VBN VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.3 ad=3.48 as=3.48 pd=24.58 ps=24.58
xt102 drain VBN VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.3 ad=3.48 as=3.48 pd=24.58 ps=24.58
xt103 drain VBN VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.3 ad=3.48 as=3.48 pd=24.58 ps=24.58
xt104 drain VBN VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.3 ad=3.48 as=3.48 pd=24.58 ps=24.58
xt105 drain VBN VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.3 ad=3.48 as=3.48 pd=24.58 ps=24.58
xt106 drain VBN VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.3 ad=3.48 as=3.48 pd=24.58 ps=24.58
xt107 drain VBN VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.3 ad=3.48 as=3.48 pd=24.58 ps=24.58
xt108 drain VBN VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.3 ad=3.48 as=3.48 pd=24.58 ps=24.58
xt109 drain VBN VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.3 ad=3.48 as=3.48 pd=24.58 ps=24.58
xt110 drain VBN VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.3 ad=3.48 as=3.48 pd=24.58 ps=24.58
xt111 drain VBN VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.3 ad=3.48 as=3.48 pd=24.58 ps=24.58
xt112 drain VBN VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.3 ad=3.48 as=3.48 pd=24.58 ps=24.58
xt113 drain VBN VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.3 ad=3.48 as=3.48 pd=24.58 ps=24.58
xt114 drain VBN VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.3 ad=3.48 as=3.48 pd=24.58 ps=24.58
xt115 drain VBN VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.3 ad=3.48 as=3.48 pd=24.58 ps=24.58
xt116 drain VBN VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.3 ad=3.48 as=3.48 pd=24.58 ps=24.58
xt117 drain VBN VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.3 ad=3.48 as=3.48 pd=24.58 ps=24.58
xt118 drain VBN VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.3 ad=3.48 as=3.48 pd=24.58 ps=24.58
xt119 drain VBN VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.3 ad=3.48 as=3.48 pd=24.58 ps=24.58
xt120 drain VBN VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.3 ad=3.48 as=3.48 pd=24.58 ps=24.58
xt121 drain VBN VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.3 ad=3.48 as=3.48 pd=24.58 ps=24.58
xt122 drain VBN VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.3 ad=3.48 as=3.48 pd=24.58 ps=24.58
xt123 drain VBN VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.3 ad=3.48 as=3.48 pd=24.58 ps=24.58
xt124 drain VBN VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.3 ad=3.48 as=3.48 pd=24.58 ps=24.58
xt125 drain VBN VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.3 ad=3.48 as=3.48 pd=24.58 ps=24.58
xt126 drain VBN VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.3 ad=3.48 as=3.48 pd=24.58 ps=24.58
xt127 drain VBN VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.3 ad=3.48 as=3.48 pd=24.58 ps=24.58
xt128 drain VBN VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.3 ad=3.48 as=3.48 pd=24.58 ps=24.58
xt129 drain VBN VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.3 ad=3.48 as=3.48 pd=24.58 ps=24.58
xt130 drain VBN VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.3 ad=3.48 as=3.48 pd=24.58 ps=24.58
xt131 drain VBN VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.3 ad=3.48 as=3.48 pd=24.58 ps=24.58
xt132 drain VBN VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.3 ad=3.48 as=3.48 pd=24.58 ps=24.58
xt133 drain VBN VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.3 ad=3.48 as=3.48 pd=24.58 ps=24.58
xt134 drain VBN VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.3 ad=3.48 as=3.48 pd=24.58 ps=24.58
xt135 drain VBN VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.3 ad=3.48 as=3.48 pd=24.58 ps=24.58
xt136 drain VBN VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.3 ad=3.48 as=3.48 pd=24.58 ps=24.58
xt137 drain VBN VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.3 ad=3.48 as=3.48 pd=24.58 ps=24.58
xt138 drain VBN VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.3 ad=3.48 as=3.48 pd=24.58 ps=24.58
xt139 drain VBN VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.3 ad=3.48 as=3.48 pd=24.58 ps=24.58
xt140 drain VBN VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.3 ad=3.48 as=3.48 pd=24.58 ps=24.58
xt141 drain VBN VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.3 ad=3.48 as=3.48 pd=24.58 ps=24.58
xt142 drain VBN VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.3 ad=3.48 as=3.48 pd=24.58 ps=24.58
xt143 drain VBN VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.3 ad=3.48 as=3.48 pd=24.58 ps=24.58
xt144 drain VBN VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.3 ad=3.48 as=3.48 pd=24.58 ps=24.58
xt145 drain VBN VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.3 ad=3.48 as=3.48 pd=24.58 ps=24.58
xt146 drain VBN VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.3 ad=3.48 as=3.48 pd=24.58 ps=24.58
xt147 drain VBN VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.3 ad=3.48 as=3.48 pd=24.58 ps=24.58
xt148 drain VBN VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.3 ad=3.48 as=3.48 pd=24.58 ps=24.58
xt149 drain VBN VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.3 ad=3.48 as=3.48 pd=24.58 ps=24.58
xt150 drain VBN VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.3 ad=3.48 as=3.48 pd=24.58 ps=24.58
xt151 drain VBN VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.3 ad=3.48 as=3.48 pd=24.58 ps=24.58
xt152 drain VBN VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.3 ad=3.48 as=3.48 pd=24.58 ps=24.58
xt153 drain VBN VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.3 ad=3.48 as=3.48 pd=24.58 ps=24.58
xt154 drain VBN VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.3 ad=3.48 as=3.48 pd=24.58 ps=24.58
xt155 drain VBN VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.3 ad=3.48 as=3.48 pd=24.58 ps=24.58
xt156 drain VBN VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.3 ad=3.48 as=3.48 pd=24.58 ps=24.58
xt157 drain VBN VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.3 ad=3.48 as=3.48 pd=24.58 ps=24.58
xt158 drain VBN VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.3 ad=3.48 as=3.48 pd=24.58 ps=24.58
xt159 drain VBN VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.3 ad=3.48 as=3.48 pd=24.58 ps=24.58
xt160 drain VBN VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.3 ad=3.48 as=3.48 pd=24.58 ps=24.58
xt161 drain VBN VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.3 ad=3.48 as=3.48 pd=24.58 ps=24.58
xt162 drain VBN VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.3 ad=3.48 as=3.48 pd=24.58 ps=24.58
xt163 drain VBN VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.3 ad=3.48 as=3.48 pd=24.58 ps=24.58
xt164 drain VBN VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.3 ad=3.48 as=3.48 pd=24.58 ps=24.58
xt165 drain VBN VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.3 ad=3.48 as=3.48 pd=24.58 ps=24.58
xt166 drain VBN VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.3 ad=3.48 as=3.48 pd=24.58 ps=24.58
xt167 drain VBN VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.3 ad=3.48 as=3.48 pd=24.58 ps=24.58
xt168 drain VBN VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.3 ad=3.48 as=3.48 pd=24.58 ps=24.58
xt169 drain VBN VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.3 ad=3.48 as=3.48 pd=24.58 ps=24.58
xt170 drain VBN VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.3 ad=3.48 as=3.48 pd=24.58 ps=24.58
xt171 drain VBN VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.3 ad=3.48 as=3.48 pd=24.58 ps=24.58
xt172 drain VBN VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.3 ad=3.48 as=3.48 pd=24.58 ps=24.58
xt173 drain VBN VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.3 ad=3.48 as=3.48 pd=24.58 ps=24.58
xt174 drain VBN VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.3 ad=3.48 as=3.48 pd=24.58 ps=24.58
xt175 drain VBN VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.3 ad=3.48 as=3.48 pd=24.58 ps=24.58
xt176 drain VBN VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.3 ad=3.48 as=3.48 pd=24.58 ps=24.58
xt177 drain VBN VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.3 ad=3.48 as=3.48 pd=24.58 ps=24.58
xt178 drain VBN VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.3 ad=3.48 as=3.48 pd=24.58 ps=24.58
xt179 drain VBN VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.3 ad=3.48 as=3.48 pd=24.58 ps=24.58
xt180 drain VBN VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.3 ad=3.48 as=3.48 pd=24.58 ps=24.58
xt181 drain VBN VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.3 ad=3.48 as=3.48 pd=24.58 ps=24.58
xt182 drain VBN VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.3 ad=3.48 as=3.48 pd=24.58 ps=24.58
xt183 drain VBN VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.3 ad=3.48 as=3.48 pd=24.58 ps=24.58
xt184 drain VBN VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.3 ad=3.48 as=3.48 pd=24.58 ps=24.58
xt185 drain VBN VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.3 ad=3.48 as=3.48 pd=24.58 ps=24.58
xt186 drain VBN VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.3 ad=3.48 as=3.48 pd=24.58 ps=24.58
xt187 drain VBN VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.3 ad=3.48 as=3.48 pd=24.58 ps=24.58
xt188 drain VBN VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.3 ad=3.48 as=3.48 pd=24.58 ps=24.58
xt189 drain VBN VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.3 ad=3.48 as=3.48 pd=24.58 ps=24.58
xt190 drain VBN VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.3 ad=3.48 as=3.48 pd=24.58 ps=24.58
xt191 drain VBN VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.3 ad=3.48 as=3.48 pd=24.58 ps=24.58
xt192 drain VBN VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.3 ad=3.48 as=3.48 pd=24.58 ps=24.58
xt193 drain VBN VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.3 ad=3.48 as=3.48 pd=24.58 ps=24.58
xt194 drain VBN VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.3 ad=3.48 as=3.48 pd=24.58 ps=24.58
xt195 drain VBN VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.3 ad=3.48 as=3.48 pd=24.58 ps=24.58
xt196 drain VBN VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.3 ad=3.48 as=3.48 pd=24.58 ps=24.58
xt197 drain VBN VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.3 ad=3.48 as=3.48 pd=24.58 ps=24.58
xt198 drain VBN VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.3 ad=3.48 as=3.48 pd=24.58 ps=24.58
xt199 drain VBN VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.3 ad=3.48 as=3.48 pd=24.58 ps=24.58
xt200 drain VBN VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.3 ad=3.48 as=3.48 pd=24.58 ps=24.58
xt201 drain VBN VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.3 ad=3.48 as=3.48 pd=24.58 ps=24.58
xt202 drain VBN VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.3 ad=3.48 as=3.48 pd=24.58 ps=24.58
xt203 drain VBN VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.3 ad=3.48 as=3.48 pd=24.58 ps=24.58
xt204 drain VBN VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.3 ad=3.48 as=3.48 pd=24.58 ps=24.58
xt205 drain VBN VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.3 ad=3.48 as=3.48 pd=24.58 ps=24.58
xt206 drain VBN VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.3 ad=3.48 as=3.48 pd=24.58 ps=24.58
xt207 drain VBN VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.3 ad=3.48 as=3.48 pd=24.58 ps=24.58
xt208 drain VBN VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.3 ad=3.48 as=3.48 pd=24.58 ps=24.58
xt209 drain VBN VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.3 ad=3.48 as=3.48 pd=24.58 ps=24.58
xt210 drain VBN VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.3 ad=3.48 as=3.48 pd=24.58 ps=24.58
xt211 drain VBN VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.3 ad=3.48 as=3.48 pd=24.58 ps=24.58
xt212 drain VBN VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.3 ad=3.48 as=3.48 pd=24.58 ps=24.58
xt213 drain VBN VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.3 ad=3.48 as=3.48 pd=24.58 ps=24.58
xt214 drain VBN VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.3 ad=3.48 as=3.48 pd=24.58 ps=24.58
xt215 drain VBN VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.3 ad=3.48 as=3.48 pd=24.58 ps=24.58
xt216 drain VBN VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.3 ad=3.48 as=3.48 pd=24.58 ps=24.58
xt217 drain VBN VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.3 ad=3.48 as=3.48 pd=24.58 ps=24.58
xt218 drain VBN VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.3 ad=3.48 as=3.48 pd=24.58 ps=24.58
xt219 drain VBN VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.3 ad=3.48 as=3.48 pd=24.58 ps=24.58
xt220 drain VBN VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.3 ad=3.48 as=3.48 pd=24.58 ps=24.58
xt221 drain VBN VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.3 ad=3.48 as=3.48 pd=24.58 ps=24.58
xt222 drain VBN VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.3 ad=3.48 as=3.48 pd=24.58 ps=24.58
xt223 drain VBN VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.3 ad=3.48 as=3.48 pd=24.58 ps=24.58
xt224 drain VBN VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.3 ad=3.48 as=3.48 pd=24.58 ps=24.58
xt225 drain VBN VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.3 ad=3.48 as=3.48 pd=24.58 ps=24.58
xt226 drain VBN VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.3 ad=3.48 as=3.48 pd=24.58 ps=24.58
xt227 drain VBN VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.3 ad=3.48 as=3.48 pd=24.58 ps=24.58
xt228 drain VBN VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.3 ad=3.48 as=3.48 pd=24.58 ps=24.58
xt229 drain VBN VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.3 ad=3.48 as=3.48 pd=24.58 ps=24.58
xt230 drain VBN VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.3 ad=3.48 as=3.48 pd=24.58 ps=24.58
xt231 drain VBN VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.3 ad=3.48 as=3.48 pd=24.58 ps=24.58
xt232 drain VBN VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.3 ad=3.48 as=3.48 pd=24.58 ps=24.58
xt233 drain VBN VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.3 ad=3.48 as=3.48 pd=24.58 ps=24.58
xt234 drain VBN VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.3 ad=3.48 as=3.48 pd=24.58 ps=24.58
xt235 drain VBN VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.3 ad=3.48 as=3.48 pd=24.58 ps=24.58
xt236 drain VBN VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.3 ad=3.48 as=3.48 pd=24.58 ps=24.58
xt237 drain VBN VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.3 ad=3.48 as=3.48 pd=24.58 ps=24.58
xt238 drain VBN VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.3 ad=3.48 as=3.48 pd=24.58 ps=24.58
xt239 drain VBN VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.3 ad=3.48 as=3.48 pd=24.58 ps=24.58
xt240 drain VBN VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.3 ad=3.48 as=3.48 pd=24.58 ps=24.58
xt241 drain VBN VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.3 ad=3.48 as=3.48 pd=24.58 ps=24.58
xt242 drain VBN VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.3 ad=3.48 as=3.48 pd=24.58 ps=24.58
xt243 drain VBN VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.3 ad=3.48 as=3.48 pd=24.58 ps=24.58
xt244 drain VBN VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.3 ad=3.48 as=3.48 pd=24.58 ps=24.58
xt245 drain VBN VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.3 ad=3.48 as=3.48 pd=24.58 ps=24.58
xt246 drain VBN VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.3 ad=3.48 as=3.48 pd=24.58 ps=24.58
xt247 drain VBN VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.3 ad=3.48 as=3.48 pd=24.58 ps=24.58
xt248 drain VBN VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.3 ad=3.48 as=3.48 pd=24.58 ps=24.58
xt249 drain VBN VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.3 ad=3.48 as=3.48 pd=24.58 ps=24.58
xt250 drain VBN VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.3 ad=3.48 as=3.48 pd=24.58 ps=24.58
xt251 drain VBN VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.3 ad=3.48 as=3.48 pd=24.58 ps=24.58
xt252 drain VBN VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.3 ad=3.48 as=3.48 pd=24.58 ps=24.58
xt253 drain VBN VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.3 ad=3.48 as=3.48 pd=24.58 ps=24.58
xt254 drain VBN VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.3 ad=3.48 as=3.48 pd=24.58 ps=24.58
xt255 drain VBN VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.3 ad=3.48 as=3.48 pd=24.58 ps=24.58
xt256 drain VBN VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.3 ad=3.48 as=3.48 pd=24.58 ps=24.58
xt257 drain VBN VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.3 ad=3.48 as=3.48 pd=24.58 ps=24.58
xt258 drain VBN VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.3 ad=3.48 as=3.48 pd=24.58 ps=24.58
xt259 drain VBN VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.3 ad=3.48 as=3.48 pd=24.58 ps=24.58
xt260 drain VBN VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.3 ad=3.48 as=3.48 pd=24.58 ps=24.58
xt261 drain VBN VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.3 ad=3.48 as=3.48 pd=24.58 ps=24.58
xt262 drain VBN VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.3 ad=3.48 as=3.48 pd=24.58 ps=24.58
xt263 drain VBN VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.3 ad=3.48 as=3.48 pd=24.58 ps=24.58
xt264 drain VBN VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.3 ad=3.48 as=3.48 pd=24.58 ps=24.58
xt265 drain VBN VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.3 ad=3.48 as=3.48 pd=24.58 ps=24.58
xt266 drain VBN VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.3 ad=3.48 as=3.48 pd=24.58 ps=24.58
xt267 drain VBN VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.3 ad=3.48 as=3.48 pd=24.58 ps=24.58
xt268 drain VBN VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.3 ad=3.48 as=3.48 pd=24.58 ps=24.58
xt269 drain VBN VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.3 ad=3.48 as=3.48 pd=24.58 ps=24.58
xt270 drain VBN VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.3 ad=3.48 as=3.48 pd=24.58 ps=24.58
xt271 drain VBN VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.3 ad=3.48 as=3.48 pd=24.58 ps=24.58
xt272 drain VBN VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.3 ad=3.48 as=3.48 pd=24.58 ps=24.58
xt273 drain VBN VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.3 ad=3.48 as=3.48 pd=24.58 ps=24.58
xt274 drain VBN VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.3 ad=3.48 as=3.48 pd=24.58 ps=24.58
xt275 drain VBN VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.3 ad=3.48 as=3.48 pd=24.58 ps=24.58
xt276 drain VBN VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.3 ad=3.48 as=3.48 pd=24.58 ps=24.58
xt277 drain VBN VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.3 ad=3.48 as=3.48 pd=24.58 ps=24.58
xt278 drain VBN VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.3 ad=3.48 as=3.48 pd=24.58 ps=24.58
xt279 drain VBN VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.3 ad=3.48 as=3.48 pd=24.58 ps=24.58
xt280 drain VBN VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.3 ad=3.48 as=3.48 pd=24.58 ps=24.58
xt281 drain VBN VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.3 ad=3.48 as=3.48 pd=24.58 ps=24.58
xt282 drain VBN VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.3 ad=3.48 as=3.48 pd=24.58 ps=24.58
xt283 drain VBN VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.3 ad=3.48 as=3.48 pd=24.58 ps=24.58
xt284 drain VBN VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.3 ad=3.48 as=3.48 pd=24.58 ps=24.58
xt285 drain VBN VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.3 ad=3.48 as=3.48 pd=24.58 ps=24.58
xt286 drain VBN VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.3 ad=3.48 as=3.48 pd=24.58 ps=24.58
xt287 drain VBN VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.3 ad=3.48 as=3.48 pd=24.58 ps=24.58
xt288 drain VBN VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.3 ad=3.48 as=3.48 pd=24.58 ps=24.58
xt289 drain VBN VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.3 ad=3.48 as=3.48 pd=24.58 ps=24.58
xt290 drain VBN VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.3 ad=3.48 as=3.48 pd=24.58 ps=24.58

* VBN ROUTE
cw_vbn VBN VSS 0.5p $ about 5 mm along fifteen slices, the encoder and clkbuf

.ends
