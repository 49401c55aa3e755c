.subckt ladder VREFT VREFB T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 VSS

* SEGMENTS
* Each 60 Ohm segment is two wide res_high_po bars in parallel, so a tap sees at most
* 240 Ohm and the contact heads stay a small share of the segment.
xr1a T1 VREFB VSS sky130_fd_pr__res_high_po w=5.73 l=0.8 $ 118 Ohm, widest bar for matching
xr1b T1 VREFB VSS sky130_fd_pr__res_high_po w=5.73 l=0.8
xr2a T2 T1 VSS sky130_fd_pr__res_high_po w=5.73 l=0.8
xr2b T2 T1 VSS sky130_fd_pr__res_high_po w=5.73 l=0.8
xr3a T3 T2 VSS sky130_fd_pr__res_high_po w=5.73 l=0.8
xr3b T3 T2 VSS sky130_fd_pr__res_high_po w=5.73 l=0.8
xr4a T4 T3 VSS sky130_fd_pr__res_high_po w=5.73 l=0.8
xr4b T4 T3 VSS sky130_fd_pr__res_high_po w=5.73 l=0.8
xr5a T5 T4 VSS sky130_fd_pr__res_high_po w=5.73 l=0.8
xr5b T5 T4 VSS sky130_fd_pr__res_high_po w=5.73 l=0.8
xr6a T6 T5 VSS sky130_fd_pr__res_high_po w=5.73 l=0.8
xr6b T6 T5 VSS sky130_fd_pr__res_high_po w=5.73 l=0.8
xr7a T7 T6 VSS sky130_fd_pr__res_high_po w=5.73 l=0.8
xr7b T7 T6 VSS sky130_fd_pr__res_high_po w=5.73 l=0.8
xr8a T8 T7 VSS sky130_fd_pr__res_high_po w=5.73 l=0.8
xr8b T8 T7 VSS sky130_fd_pr__res_high_po w=5.73 l=0.8
xr9a T9 T8 VSS sky130_fd_pr__res_high_po w=5.73 l=0.8
xr9b T9 T8 VSS sky130_fd_pr__res_high_po w=5.73 l=0.8
xr10a T10 T9 VSS sky130_fd_pr__res_high_po w=5.73 l=0.8
xr10b T10 T9 VSS sky130_fd_pr__res_high_po w=5.73 l=0.8
xr11a T11 T10 VSS sky130_fd_pr__res_high_po w=5.73 l=0.8
xr11b T11 T10 VSS sky130_fd_pr__res_high_po w=5.73 l=0.8
xr12a T12 T11 VSS sky130_fd_pr__res_high_po w=5.73 l=0.8
xr12b T12 T11 VSS sky130_fd_pr__res_high_po w=5.73 l=0.8
xr13a T13 T12 VSS sky130_fd_pr__res_high_po w=5.73 l=0.8
xr13b T13 T12 VSS sky130_fd_pr__res_high_po w=5.73 l=0.8
xr14a T14 T13 VSS sky130_fd_pr__res_high_po w=5.73 l=0.8
xr14b T14 T13 VSS sky130_fd_pr__res_high_po w=5.73 l=0.8
xr15a T15 T14 VSS sky130_fd_pr__res_high_po w=5.73 l=0.8
xr15b T15 T14 VSS sky130_fd_pr__res_high_po w=5.73 l=0.8
xr16a VREFT T15 VSS sky130_fd_pr__res_high_po w=5.73 l=0.8
xr16b VREFT T15 VSS sky130_fd_pr__res_high_po w=5.73 l=0.8

* TAP WIRING
* Each tap runs about 150 um to its slice's two preamp gates.
cw_t1 T1 VSS 15f
cw_t2 T2 VSS 15f
cw_t3 T3 VSS 15f
cw_t4 T4 VSS 15f
cw_t5 T5 VSS 15f
cw_t6 T6 VSS 15f
cw_t7 T7 VSS 15f
cw_t8 T8 VSS 15f
cw_t9 T9 VSS 15f
cw_t10 T10 VSS 15f
cw_t11 T11 VSS 15f
cw_t12 T12 VSS 15f
cw_t13 T13 VSS 15f
cw_t14 T14 VSS 15f
cw_t15 T15 VSS 15f
.ends ladder
