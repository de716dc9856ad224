# Time every chain of the paths check from its input port to its output port, rising and falling.
# The caller sets library, netlist, top, chains and the dicts slews (ns), wire_loads and end_loads (pF).

read_liberty $library
read_verilog $netlist
link_design $top

dict for {port slew} $slews {
    set_input_transition $slew [get_ports $port]
}
dict for {net load} $wire_loads {
    set_load $load [get_nets $net]
}
dict for {port load} $end_loads {
    set_load $load [get_ports $port]
}

foreach chain $chains {
    foreach edge {rise fall} {
        puts "path $chain $edge"
        report_checks -${edge}_from [get_ports ${chain}_in] -to [get_ports ${chain}_out] \
            -path_delay max -unconstrained -fields {slew cap input_pins} -digits 5
    }
}
