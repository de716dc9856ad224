# Read a mapped netlist with its library and report its longest and shortest paths.
# The caller sets library, netlist, top, input_slew (ns), output_load (pF) and paths.

read_liberty $library
read_verilog $netlist
link_design $top

create_clock -name vclk -period 100
set_input_delay 0 -clock vclk [all_inputs]
set_output_delay 0 -clock vclk [all_outputs]
set_input_transition $input_slew [all_inputs]
set_load $output_load [all_outputs]

check_setup -verbose
report_checks -path_delay max -group_path_count $paths -fields {slew cap input_pins}
report_checks -path_delay min -group_path_count $paths -fields {slew cap input_pins}
