# Timing constraints of the SAR logic: one clock, CLK at 25 MHz.
# The flow reads this file at synthesis and floorplan, and again after the clock tree is built
# (post_cts.tcl), where the port budgets move to the tree's mean arrival. Sign-off reads it once
# for each corner on the routed block.
source /opt/signoff/sdc.tcl

set period 40.0
create_clock -name CLK -period $period [get_ports CLK]
set_clock_uncertainty -setup 0.2 [get_clocks CLK]
set_clock_uncertainty -hold 0.05 [get_clocks CLK]

# 5 % on cells and nets, early and late, for on-chip variation.
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay

# Every input is driven as by the specification's buffer, the clock too.
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]

# Loads. The VIN gates of the nine bottom-plate cells hang on SAMPLE and SAMPLE_B: 4.03 um2 of
# gate a side (sizing record) at about 15 fF/um2, with the route to the array, taken as 80 fF.
# Every other control drives one or two small gates, below the specification's 10 fF.
set_load 0.010 [all_outputs]
set_load 0.080 [get_ports {SAMPLE SAMPLE_B}]

set outside [at_mean_arrival CLK]

# The comparator's decision is valid 20 ns after its clock rises; its clock leaves a register on
# the same CLK edge and reaches the comparator through the output buffer and the route, taken as
# 4 ns at most (the specification's output budget). The decision is captured at the next edge.
# Its earliest change is the comparator's reset after that edge, later than the clock register's
# clock-to-output; 0.1 ns lies below it and is the specification's bound.
set_input_delay {*}$outside -max 24.0 [get_ports DECISION]
set_input_delay {*}$outside -min 0.1 [get_ports DECISION]

# START is unrelated to CLK and passes a two-register synchroniser. Its path to the first
# register keeps a bound of one period, and has no hold check.
set_max_delay -ignore_clock_latency $period -from [get_ports START]
set_false_path -hold -from [get_ports START]

set_output_delay {*}$outside -max 4.0 [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]
