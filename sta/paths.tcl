# design and boundary
read_liberty $::env(LIBERTY)
read_verilog $::env(NETLIST)
link_design $::env(TOP)
set_input_transition $::env(SLEW) [all_inputs]
set_load $::env(LOAD) [all_outputs]

# lvf: in normal mode each arrival is the mean plus one late sigma, or less one early sigma on a min path
if {$::env(MODE) == "lvf"} {
    sta::set_pocv_mode normal
    sta::set_pocv_quantile 1.0
}

# the worst path to each output
proc report_worst {} {
    foreach port [all_outputs] {
        report_checks -unconstrained -path_delay max -to $port -digits 6
    }
}

# the worst paths through one timing group of an instance: an input edge at the pin, an output edge at the output
proc report_group_paths {pin edge out out_edge count} {
    report_checks -unconstrained -path_delay max -${edge}_through [get_pins $pin] -${out_edge}_through [get_pins $out] \
        -group_path_count $count -endpoint_path_count $count -digits 6
}

# one path, pin by pin, with its edges
proc report_path_through {delay start start_edge pins edges end end_edge} {
    set through {}
    foreach pin $pins edge $edges {
        lappend through -${edge}_through [get_pins $pin]
    }
    report_checks -unconstrained -path_delay $delay -${start_edge}_from [get_ports $start] {*}$through -${end_edge}_to [get_ports $end] -digits 6
}
