current_design cal_engine

create_clock -name clk -period 31.25 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# inputs
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {rst_n cmp}]

# rst_n is released by the chip at any phase of clk, so it has no input delay
# and its recovery and removal checks are cut.
set_false_path -from [get_ports rst_n]

# The comparator latches cmp on clk, but its delay after the edge grows without
# bound as the overdrive shrinks and no Liberty view describes it. cmp is
# therefore treated as asynchronous and sampled only by cmp_sync, with a bound
# that keeps its wire short and no hold check.
set_max_delay 5.0 -ignore_clock_latency -from [get_ports cmp]
set_false_path -hold -from [get_ports cmp]

# outputs
set outputs [get_ports {code[*] done err cal_en int_rst}]
set_output_delay -max 6.25 -clock clk $outputs
set_output_delay -min 0.0 -clock clk $outputs
set_load 0.02 $outputs
