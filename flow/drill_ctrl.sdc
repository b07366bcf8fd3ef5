# drill_ctrl's timing for the stock OpenROAD flow (flow/config.mk) and bench flow (benches/flow.py).
current_design drill_ctrl

# ref_clk, the logic's clock: the buffered 40 MHz reference (port clk)
create_clock -name ref_clk -period 25.0 [get_ports clk]
# div_out, the divided ring (40 MHz at lock), clocks drill_div_count's Gray counter, which is read in the ref_clk
# domain through two-flop synchronisers only: the two are asynchronous
create_clock -name div_clk -period 25.0 [get_ports div_out]
set_clock_groups -asynchronous -group [get_clocks ref_clk] -group [get_clocks div_clk]
# up and dn (the PFD's pulses, from 0.1 ns wide) clock drill_pulse_catch's toggle flip-flops, which are read
# through two-flop synchronisers; they are no periodic clock, so no clock is made of them and their flip-flops'
# pulse width is not checked here (the narrowest pulse is below dfrtp_1's minimum: the datasheet's known risks)

# the register port and the reset come from the tile's logic on ref_clk: a fifth of the period each way
set_input_delay 5.0 -clock ref_clk [get_ports {reg_addr* reg_wdata* reg_we}]
set_output_delay 5.0 -clock ref_clk [all_outputs]
# rst_n is asserted asynchronously and released through drill_rst_sync
set_false_path -from [get_ports rst_n]

# on-chip variation: every delay 5 % slower on late paths and 5 % faster on early ones
set_timing_derate -early 0.95
set_timing_derate -late 1.05
