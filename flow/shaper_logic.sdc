# shaper_logic at 500 MHz

create_clock -name clk -period 2.0 [get_ports clk]

set bench_inputs [get_ports {rst_n data}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.025 [all_outputs]

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# bench data
# The bench launches data and rst_n from its own time base halfway between
# clk edges at the pin. We allow 0.2 ns of offset either way.
set_input_delay -clock clk -max 1.2 $bench_inputs
set_input_delay -clock clk -min 0.8 $bench_inputs

# reset release
# The reset synchroniser takes the release of rst_n at any phase, so its
# first stage has no removal check.
set_false_path -hold -from [get_ports rst_n]

# pre-driver inputs
# Nothing samples the codes after the retiming flops, but each code must
# settle before the flops launch the next one. The budget therefore counts
# from the flops' mean clock arrival, and the flow sources this file again
# once the tree is built.
source /opt/signoff/sdc.tcl
set at_flops [at_mean_arrival clk]
set_output_delay {*}$at_flops -max 0.0 [all_outputs]
set_output_delay {*}$at_flops -min 0.0 [all_outputs]
