current_design pa_ctrl

set period 50.0
create_clock -name CLK -period $period [get_ports CLK]

# Outside logic is given 20 % of the period on each side
set budget [expr {0.2 * $period}]
set_input_delay $budget -clock CLK [all_inputs -no_clocks]
set_output_delay $budget -clock CLK [all_outputs]

# Each output drives a sky130_fd_sc_hd__buf_2 beside the analog cells (1.7 fF), and we allow
# 20 fF more for the wire to it.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs -no_clocks]
set_load 0.022 [all_outputs]

# 5 % derate on cells and nets
set_timing_derate -early 0.95
set_timing_derate -late 1.05
