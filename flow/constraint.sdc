# tick_counter: clk_ref at 1 MHz, fptat as its own clock up to the VCO ceiling of 3 MHz.
current_design tick_counter

create_clock -name clk_ref -period 1000.0 [get_ports clk_ref]
create_clock -name fptat -period 333.3 [get_ports fptat]

# 5 % derate on every cell and net delay, early and late
set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -late -net_delay 1.05

# The two domains meet only at the Gray sample: the first stage of each two-flop synchroniser
# in clk_ref (gray_meta, and ptat_ready_sync[0] for the fptat domain's running flag) takes its
# data asynchronously from fptat. Any other path between the domains stays timed.
set_false_path -from [get_clocks fptat] -to [get_cells {gray_meta* ptat_ready_sync[0]*}]

# rst_n asserts asynchronously and is released through a two-flop synchroniser in each domain;
# tm is synchronised by two flops in clk_ref
set_false_path -from [get_ports {rst_n tm}]

# outputs to the node's logic, registered in clk_ref
set_output_delay 200.0 -clock clk_ref [all_outputs]
set_load 0.02 [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [get_ports {rst_n tm}]
