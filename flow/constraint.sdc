# Calibration logic timing constraints

current_design iroboost_cal

# Carrier clock
create_clock -name clk -period 73.7 [get_ports clk]
set_clock_uncertainty 0.2 [get_clocks clk]

# On-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Every data input is asynchronous and enters a two-flop synchroniser, and
# rstn reaches only the reset synchroniser.
set_false_path -from [get_ports {rstn late1 toggle1 late2 toggle2}]

# Ports
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.02 [all_outputs]
