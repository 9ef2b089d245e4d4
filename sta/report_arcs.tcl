# Writes report_dcalc of every delay arc of every instance to the file named
# by report_arcs_file, for `gatewear derate -design`. Source it in OpenSTA
# after link_design and the design's SDC, with the fresh libraries read.
if {![info exists report_arcs_file]} {
    error "set report_arcs_file to the report's path before sourcing report_arcs.tcl"
}
set report_arcs_channel [open $report_arcs_file w]
close $report_arcs_channel
foreach instance [get_cells -hierarchical *] {
    set inputs [get_pins -of_objects $instance -filter "direction == input"]
    set outputs [get_pins -of_objects $instance -filter "direction == output"]
    foreach from $inputs {
        foreach to $outputs {
            report_dcalc -from $from -to $to -digits 4 >> $report_arcs_file
        }
    }
}
