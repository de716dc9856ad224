# One cell from its input port to its output port, both input edges, with POCV on or off. OpenSTA 3.1
# takes the mode only before the first timing update, so the caller runs the script once each way.
# The caller sets library, netlist, top, slew (ns), load (pF), pocv (0 or 1) and quantile.

read_liberty $library
read_verilog $netlist
link_design $top
if {$pocv} {
    sta::set_pocv_mode normal
    sta::set_pocv_quantile $quantile
}
set_input_transition $slew [get_ports in]
set_load $load [get_ports out]

foreach edge {rise fall} {
    puts "path $edge"
    report_checks -${edge}_from [get_ports in] -to [get_ports out] -path_delay max -unconstrained \
        -format end -digits 6
}
