.subckt frameflash VINP VINN VREFT VREFB VREF CLKP CLKN SEQCLK RST_N EN WAKE_COUNT3 WAKE_COUNT2
+ WAKE_COUNT1 WAKE_COUNT0 READY DP3 DN3 DP2 DN2 DP1 DN1 DP0 DN0 VDD VSS

* CONVERTER
xcore VINP VINN VREFT VREFB VREF CLKP CLKN PD BIAS_OK DP3 DN3 DP2 DN2 DP1 DN1 DP0 DN0 VDD VSS
+ frameflash_core

* SEQUENCER
* The sequencer is synthesised logic, simulated by Verilator inside d_cosim. The bridges stand
* for its input and output cells, and a pair of kit inverters drives each output pin so that
* PD and READY leave with real CMOS edges and drive strength.
ain [BIAS_OK WAKE_COUNT3 WAKE_COUNT2 WAKE_COUNT1 WAKE_COUNT0 EN RST_N SEQCLK]
+ [bias_ok_d wake_count3_d wake_count2_d wake_count1_d wake_count0_d en_d rst_n_d seqclk_d] sequencer_input
aseq [bias_ok_d wake_count3_d wake_count2_d wake_count1_d wake_count0_d en_d rst_n_d seqclk_d]
+ [ready_d pd_d] sequencer
aout [ready_d pd_d] [ready_cell pd_cell] sequencer_output

.model sequencer d_cosim simulation="$ROOT/build/cosim/wake_seq_cosim.so"
.model sequencer_input adc_bridge in_low=0.6 in_high=1.0 rise_delay=50p fall_delay=50p
.model sequencer_output dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p

* OUTPUT DRIVERS
xpd1 pd_bar pd_cell VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as a 1x logic cell
xpd2 pd_bar pd_cell VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
xpd3 PD pd_bar VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the bias block's PD buffer
xpd4 PD pd_bar VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrd1 ready_bar ready_cell VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrd2 ready_bar ready_cell VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
xrd3 READY ready_bar VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrd4 READY ready_bar VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
cw_pd PD VSS 20f $ 200 um from the logic to the bias block
cw_bias_ok BIAS_OK VSS 20f $ the same route back
.ends frameflash
