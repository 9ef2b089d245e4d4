# Writes report_dcalc of every delay arc of every instance to the file named
# by report_arcs_file, for `gatewear derate -design`. Source it in OpenSTA
# after link_design and the design's SDC, with the fresh libraries read.
if {![info exists report_arcs_file]} {
    error "set report_arcs_file to the report's path before sourcing report_arcs.tcl"
}
set report_arcs_channel [open $report_arcs_file w]
set report_arcs_count 0
foreach instance [get_cells -hierarchical *] {
    set inputs [get_pins -of_objects $instance -filter "direction == input"]
    set outputs [get_pins -of_objects $instance -filter "direction == output"]
    foreach from $inputs {
        foreach to $outputs {
            # with_output_to_variable runs its body in a scope of its own
            # and swallows errors, so the redirect is made here
            sta::redirect_string_begin
            set report_arcs_failed [catch { report_dcalc -from $from -to $to -digits 4 } report_arcs_error]
            set report_arcs_text [sta::redirect_string_end]
            if {$report_arcs_failed} { error $report_arcs_error }
            incr report_arcs_count [regexp -all -line {^\S+ [\^v] -> \S+ [\^v]$} $report_arcs_text]
            puts -nonewline $report_arcs_channel $report_arcs_text
        }
    }
}

# The count closes the report, so a report cut short is never read as whole.
puts $report_arcs_channel "Arc count: $report_arcs_count"
close $report_arcs_channel
