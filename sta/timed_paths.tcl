foreach liberty [split $::env(TIMED_PATHS_LIBERTIES) "\n"] {
  read_liberty $liberty
}
read_verilog $::env(TIMED_PATHS_NETLIST)
link_design timed_paths

set_cmd_units -time ps -capacitance fF

# clock
create_clock -name clk -period 10000 [get_ports clk]

# propagate the clock so that ff1/CLK gets the port's input transition, not an ideal zero slew, and ff3/CLK
# gets the ICGx2 delay
set_propagated_clock [get_clocks clk]

# ports
set_input_transition $::env(TIMED_PATHS_SLEW_PS) [all_inputs]
set_input_delay 500 -clock clk [get_ports rstn]
set_case_analysis 1 [get_ports {setn rstn2}]
set_load $::env(TIMED_PATHS_LOAD_FF) [get_ports {q gq lq}]

# the clock gate is held enabled. OpenSTA then drops the unconditional CLK to GCLK arc, because a
# conditional one holds, so a library whose only rising arc is unconditional (the kit's) gives ff3 no clock.
set_case_analysis 1 [get_ports en]
set_case_analysis 0 [get_ports se]

# ld moves 125 ps after a CLK rise, as in the ngspice run. Only a clocked arrival at an open latch is
# carried on from D to Q.
set_input_delay 125 -clock clk [get_ports ld]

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

# clock through ICGx2 to ff3, then CLK to QN
report_checks -path_delay max -from [get_pins ff3/CLK] -rise_to [get_ports gq] \
  -unconstrained -format full_clock -fields {slew cap} -digits 3
report_checks -path_delay max -from [get_pins ff3/CLK] -fall_to [get_ports gq] \
  -unconstrained -format full_clock -fields {slew cap} -digits 3

# DHLx1 opening edge
report_checks -path_delay max -from [get_pins latch/CLK] -rise_to [get_ports lq] \
  -unconstrained -format full_clock -fields {slew cap} -digits 3
report_checks -path_delay max -from [get_pins latch/CLK] -fall_to [get_ports lq] \
  -unconstrained -format full_clock -fields {slew cap} -digits 3

# DHLx1 D to Q while open. OpenSTA starts this path at the latch and prints the D arrival as time given to
# the startpoint, so the delay is read from the latch/D point onwards.
report_checks -path_delay max -from [get_pins latch/D] -rise_to [get_ports lq] \
  -unconstrained -format full_clock -fields {slew cap} -digits 3
report_checks -path_delay max -from [get_pins latch/D] -fall_to [get_ports lq] \
  -unconstrained -format full_clock -fields {slew cap} -digits 3
