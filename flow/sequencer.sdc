current_design sequencer

set period 20.0
set port_budget [expr {0.2 * $period}]
set asynchronous_inputs [get_ports {PD RST_N BIAS_OK FLAG}]

# CLOCK
create_clock -name CLK -period $period [get_ports CLK]
set_clock_uncertainty -setup 0.2 [get_clocks CLK]
set_clock_uncertainty -hold 0.05 [get_clocks CLK]

# PORTS
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.02 [all_outputs]    ;# pF, the route and gates in the analog macro

set_input_delay -max $port_budget -clock CLK [all_inputs -no_clocks]
set_input_delay -min 0 -clock CLK [all_inputs -no_clocks]
set_output_delay -max $port_budget -clock CLK [all_outputs]
set_output_delay -min 0 -clock CLK [all_outputs]

# ASYNCHRONOUS INPUTS
# PD and RST_N set the reset synchroniser at once and it releases on CLK, while BIAS_OK and FLAG
# enter two-stage synchronisers. The budget above still bounds their wires, but their senders
# have no phase relation to CLK, so hold and removal are not checked on them.
set_false_path -hold -from $asynchronous_inputs
