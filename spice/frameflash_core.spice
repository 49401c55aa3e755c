.subckt frameflash_core VINP VINN VREFT VREFB VREF CLKP CLKN PD BIAS_OK DP3 DN3 DP2 DN2 DP1 DN1 DP0 DN0 VDD VSS

* REFERENCE LADDER
xladder VREFT VREFB T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 VSS ladder

* BIAS AND CLOCK
xbias VREF PD VBN VCAS BIAS_OK VDD VSS bias
xclkbuf CLKP CLKN VBN VCAS CKSP CKSN CKEP CKEN VDD VSS clkbuf

* SLICES
* Slice k compares the input with taps k and 16-k, so its threshold is (k-8) LSB.
xslice1 VINP VINN T1 T15 CKSP CKSN VBN VCAS TP1 TN1 VDD VSS slice
xslice2 VINP VINN T2 T14 CKSP CKSN VBN VCAS TP2 TN2 VDD VSS slice
xslice3 VINP VINN T3 T13 CKSP CKSN VBN VCAS TP3 TN3 VDD VSS slice
xslice4 VINP VINN T4 T12 CKSP CKSN VBN VCAS TP4 TN4 VDD VSS slice
xslice5 VINP VINN T5 T11 CKSP CKSN VBN VCAS TP5 TN5 VDD VSS slice
xslice6 VINP VINN T6 T10 CKSP CKSN VBN VCAS TP6 TN6 VDD VSS slice
xslice7 VINP VINN T7 T9 CKSP CKSN VBN VCAS TP7 TN7 VDD VSS slice
xslice8 VINP VINN T8 T8 CKSP CKSN VBN VCAS TP8 TN8 VDD VSS slice
xslice9 VINP VINN T9 T7 CKSP CKSN VBN VCAS TP9 TN9 VDD VSS slice
xslice10 VINP VINN T10 T6 CKSP CKSN VBN VCAS TP10 TN10 VDD VSS slice
xslice11 VINP VINN T11 T5 CKSP CKSN VBN VCAS TP11 TN11 VDD VSS slice
xslice12 VINP VINN T12 T4 CKSP CKSN VBN VCAS TP12 TN12 VDD VSS slice
xslice13 VINP VINN T13 T3 CKSP CKSN VBN VCAS TP13 TN13 VDD VSS slice
xslice14 VINP VINN T14 T2 CKSP CKSN VBN VCAS TP14 TN14 VDD VSS slice
xslice15 VINP VINN T15 T1 CKSP CKSN VBN VCAS TP15 TN15 VDD VSS slice

* ENCODER
xencoder TP1 TN1 TP2 TN2 TP3 TN3 TP4 TN4 TP5 TN5 TP6 TN6 TP7 TN7 TP8 TN8 TP9 TN9 TP10 TN10 TP11 TN11 TP12 TN12 TP13 TN13 TP14 TN14 TP15 TN15 CKEP CKEN VBN DP3 DN3 DP2 DN2 DP1 DN1 DP0 DN0 VDD VSS encoder

* WIRE LOADS
* Slices sit on the drawn slice's 20.2 um pitch, so the input and clock lines run about 303 um
* along the column, and each slice takes a 20 um spur. About 0.1 fF/um throughout.
cw_vinp VINP VSS 61f $ 303 um line, 15 spurs, pad route
cw_vinn VINN VSS 61f $ 303 um line, 15 spurs, pad route
cw_cksp CKSP VSS 61f $ 303 um line, 15 spurs, 200 um from the buffer
cw_cksn CKSN VSS 61f $ 303 um line, 15 spurs, 200 um from the buffer
cw_ckep CKEP VSS 25f $ 250 um to the encoder ranks
cw_cken CKEN VSS 25f $ 250 um to the encoder ranks
cw_vbn VBN VSS 150f $ 1.5 mm of bias distribution over every block
cw_vcas VCAS VSS 100f $ 1 mm beside VBN to the slices and the clock buffer
cw_tp1 TP1 VSS 8f $ 80 um slice to encoder
cw_tn1 TN1 VSS 8f
cw_tp2 TP2 VSS 8f $ 80 um slice to encoder
cw_tn2 TN2 VSS 8f
cw_tp3 TP3 VSS 8f $ 80 um slice to encoder
cw_tn3 TN3 VSS 8f
cw_tp4 TP4 VSS 8f $ 80 um slice to encoder
cw_tn4 TN4 VSS 8f
cw_tp5 TP5 VSS 8f $ 80 um slice to encoder
cw_tn5 TN5 VSS 8f
cw_tp6 TP6 VSS 8f $ 80 um slice to encoder
cw_tn6 TN6 VSS 8f
cw_tp7 TP7 VSS 8f $ 80 um slice to encoder
cw_tn7 TN7 VSS 8f
cw_tp8 TP8 VSS 8f $ 80 um slice to encoder
cw_tn8 TN8 VSS 8f
cw_tp9 TP9 VSS 8f $ 80 um slice to encoder
cw_tn9 TN9 VSS 8f
cw_tp10 TP10 VSS 8f $ 80 um slice to encoder
cw_tn10 TN10 VSS 8f
cw_tp11 TP11 VSS 8f $ 80 um slice to encoder
cw_tn11 TN11 VSS 8f
cw_tp12 TP12 VSS 8f $ 80 um slice to encoder
cw_tn12 TN12 VSS 8f
cw_tp13 TP13 VSS 8f $ 80 um slice to encoder
cw_tn13 TN13 VSS 8f
cw_tp14 TP14 VSS 8f $ 80 um slice to encoder
cw_tn14 TN14 VSS 8f
cw_tp15 TP15 VSS 8f $ 80 um slice to encoder
cw_tn15 TN15 VSS 8f
.ends frameflash_core
