create_clock -name clk -period 8333 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drive and load
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports {clk rst_n cmp}]
set_load 0.010 [get_ports {run selp seln cfsel trim[*] half cal cal_done decide}]

# port delays
# Delays count from the mean clock arrival at the registers once the tree is built.
# The reset is timed like cmp, so its release gets recovery and removal checks.
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]

set inputs [get_ports {rst_n cmp}]
set_input_delay {*}$outside -max 2.0 $inputs
set_input_delay {*}$outside -min 0.1 $inputs

set outputs [get_ports {run selp seln cfsel trim[*] half cal cal_done decide}]
set_output_delay {*}$outside -max 2.0 $outputs
set_output_delay {*}$outside -min 0.0 $outputs
