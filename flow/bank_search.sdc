# Port budgets count from the registers' mean clock arrival, which sdc.tcl measures once the tree
# is built.
source /opt/signoff/sdc.tcl

# CLOCKS
# The two clocks are asynchronous, and the counter samples below are the only path between them.
# No clock group is declared, so any other crossing is timed as synchronous and shows as a failure.
set ref_period 15.15
set div_period 0.833
create_clock -name ref_clk -period $ref_period [get_ports ref_clk]
create_clock -name div_clk -period $div_period [get_ports div_clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# DERATES
set_timing_derate -late 1.05
set_timing_derate -early 0.95

# PORT ELECTRICALS
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# OUTPUTS
set outside [at_mean_arrival ref_clk]
set_output_delay {*}$outside -max 5.0 [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]

# ASYNCHRONOUS INPUTS
# en and rst_n change at any time. en clears the first flop of its own synchroniser, and every
# other register sees its reset value at D around a release of rst_n, so neither needs a setup or
# hold relation to a clock. A bound of one reference period keeps both nets buffered and the
# release within one reference cycle of every register.
set async_inputs [get_ports {en rst_n}]
set_input_delay {*}$outside 0.0 $async_inputs
set_max_delay -ignore_clock_latency $ref_period -from $async_inputs
set_false_path -hold -from $async_inputs

# COUNTER SAMPLES, DIV_CLK TO REF_CLK
# The reference domain samples the running counter at every edge. A sample is coherent only while
# its bits arrive within one divider edge of each other, so each path from the counter is held to
# one div_clk period, with the clock latency left out on both sides. Hold is not checked, because a
# sample is read one reference cycle later, after any metastable bit has settled.
set samples [get_pins {phase_sample[*/D high_sample[*/D high_late_sample[*/D}]
set_max_delay -ignore_clock_latency $div_period -from [get_clocks div_clk] -to $samples
set_false_path -hold -from [get_clocks div_clk] -to $samples
