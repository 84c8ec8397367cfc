###############################################################################
# Created by write_sdc
###############################################################################
current_design bank_search
create_clock -name ref_clk -period 15.1500 [get_ports {ref_clk}]
set_propagated_clock [get_clocks {ref_clk}]
set_driving_cell -lib_cell sg13g2_buf_4 -pin {X} -input_transition_rise 0.0000 -input_transition_fall 0.0000 [get_ports {en}]
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
