# wake_seq: timing constraints for the stock OpenROAD flow.
# Units are those of the sky130_fd_sc_hd Liberty: ns and pF. Ports only, no module pins.

current_design wake_seq

# SEQCLK: the 100 MHz sequencer clock.
set clk_period 10.0
create_clock -name seqclk -period $clk_period [get_ports seqclk]
set_clock_uncertainty 0.1 [get_clocks seqclk]

# 5 % on every delay: early paths 0.95 times, late paths 1.05 times the Liberty figure.
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# The chip's logic around the macro runs on SEQCLK and keeps 70 % of the cycle for itself,
# so the sequencer's ports get the other 30 %. The same figure serves as the least input
# delay, so that hold is checked against a launch at the clock edge plus that delay.
set io_delay [expr {0.3 * $clk_period}]

# Driven by an ordinary chip flop's output stage; each output drives one gate and its wire.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X \
    [get_ports {rst_n en wake_count[*]}]
set_load 0.02 [all_outputs]

# BIAS_OK comes from the bias block's 1x inverter over a 200 um route (20 fF).
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_1 -pin Y [get_ports bias_ok]
set_load 0.02 [get_ports bias_ok]

# WAKE_COUNT is static while EN is high. It is timed as a synchronous input all the same, so
# that no path from it is left out if it changes while the synchroniser still holds a 1.
set_input_delay $io_delay -clock seqclk [get_ports {wake_count[*]}]

# RST_N asserts asynchronously; its release comes from the chip's reset synchroniser on
# SEQCLK, so recovery and removal at every flop are timed against this delay.
set_input_delay $io_delay -clock seqclk [get_ports rst_n]

# EN and BIAS_OK are asynchronous to SEQCLK. Each reaches only the first flop of its
# synchroniser inside wake_seq, so their paths are not timed.
set_input_delay 0 -clock seqclk [get_ports {en bias_ok}]
set_false_path -from [get_ports {en bias_ok}]

# READY goes to the chip's logic on SEQCLK. PD goes to the converter's bias, which samples it
# on no clock; it is held to the same budget so that its delay stays within a cycle.
set_output_delay $io_delay -clock seqclk [get_ports {ready pd}]
