current_design rangecount_logic

# the reference at 50 MHz; the divided clock runs near it in lock
create_clock -name ref_clk -period 20.0 [get_ports ref_clk]
create_clock -name div_clk -period 20.0 [get_ports div_clk]
set_clock_uncertainty 0.2 -setup [all_clocks]
set_clock_uncertainty 0.05 -hold [all_clocks]

# the two clocks meet only through Gray counts and synchronisers
set_max_delay 20.0 -from [get_clocks ref_clk] -to [get_clocks div_clk]
set_max_delay 20.0 -from [get_clocks div_clk] -to [get_clocks ref_clk]
set_false_path -hold -from [get_clocks ref_clk] -to [get_clocks div_clk]
set_false_path -hold -from [get_clocks div_clk] -to [get_clocks ref_clk]

# every port passes a kit buffer at the boundary
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_1 -pin X [all_inputs]
set_load 0.005 [all_outputs]

# the TDC hold register settles within 2 ns of the rising reference edge
set data_inputs [get_ports {tdc_lead tdc_cnt[*] tdc_ph[*] div_ratio[*] reg_addr[*] reg_wdata[*] reg_wr rst_n}]
set_input_delay -clock ref_clk -max 2.0 $data_inputs
set_input_delay -clock ref_clk -min 0.0 $data_inputs

# the retime register takes the fine code on the falling edge: buffer and setup
set fine_outputs [get_ports {fine_therm[*] fine_bin[*]}]
set_output_delay -clock ref_clk -clock_fall -max 1.0 $fine_outputs
set_output_delay -clock ref_clk -clock_fall -min -0.3 $fine_outputs

set other_outputs [get_ports {dco_en div_restart tdc_trim div_p[*] div_s tap_therm[*] lock cal_err reg_rdata[*]}]
set_output_delay -clock ref_clk -max 2.0 $other_outputs
set_output_delay -clock ref_clk -min 0.0 $other_outputs

set_timing_derate -early 0.95
set_timing_derate -late 1.05
