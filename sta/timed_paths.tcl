read_liberty $::env(TIMED_PATHS_LIBERTY)
read_verilog $::env(TIMED_PATHS_NETLIST)
link_design timed_paths

set_cmd_units -time ps -capacitance fF

# clock
create_clock -name clk -period 10000 [get_ports clk]

# propagate the clock so that ff1/CLK gets the port's input transition, not an ideal zero slew
set_propagated_clock [get_clocks clk]

# ports
set_input_transition $::env(TIMED_PATHS_SLEW_PS) [all_inputs]
set_input_delay 500 -clock clk [get_ports rstn]
set_case_analysis 1 [get_ports {setn rstn2}]
set_load $::env(TIMED_PATHS_LOAD_FF) [get_ports q]

# OpenSTA leaves preset and clear arcs out of timing unless told otherwise
sta::set_preset_clr_arcs_enabled 1

# clock to QN into ff2/D; -unconstrained, since a library without setup of D gives ff2/D no check
report_checks -path_delay max -from [get_pins ff1/CLK] -rise_to [get_pins ff2/D] \
  -unconstrained -format full_clock -fields {slew cap} -digits 3
report_checks -path_delay max -from [get_pins ff1/CLK] -fall_to [get_pins ff2/D] \
  -unconstrained -format full_clock -fields {slew cap} -digits 3

# RESETN to QN into ff2/D, slowest preset arc (CLK high)
report_checks -path_delay max -from [get_ports rstn] -rise_to [get_pins ff2/D] \
  -unconstrained -format full_clock -fields {slew cap} -digits 3

# RESETN to QN into ff2/D, fastest preset arc (CLK low)
report_checks -path_delay min -from [get_ports rstn] -rise_to [get_pins ff2/D] \
  -unconstrained -format full_clock -fields {slew cap} -digits 3
