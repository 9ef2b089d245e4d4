# delay-calculation points of a design, from OpenSTA's report_dcalc
namespace eval gw::dcalc {}

# Reads the report that sta/report_arcs.tcl writes, report_dcalc of every
# arc of every instance. Returns a dict library -> cell -> list of
# {from to from_edge to_edge slew load}, one entry per delay lookup. Any line
# of another shape stops the read, so that a changed OpenSTA report is never
# taken for a design with fewer arcs.
proc gw::dcalc::read {path} {
    if {![file exists $path]} { gw::fail FILE "no design report $path" }
    set points [dict create]
    set library ""
    set cell ""
    set arc ""
    set edges {^ rise v fall}
    set count 0
    foreach line [split [gw::read_text $path] \n] {
        incr count
        set where "$path line $count"
        switch -regexp -matchvar match -- $line {
            {^Library: (\S+)$} { set library [lindex $match 1]; set cell "" }
            {^Cell: (\S+)$} {
                if {$library eq ""} { gw::fail FORMAT "$where: a cell before its library" }
                set cell [lindex $match 1]
            }
            {^(\S+) ([\^v]) -> (\S+) ([\^v])$} {
                if {$cell eq ""} { gw::fail FORMAT "$where: an arc before its cell" }
                if {$arc ne ""} { gw::fail FORMAT "$where: the arc before it has no delay" }
                lassign $match - from from_edge to to_edge
                set arc [list $from $to [string map $edges $from_edge] [string map $edges $to_edge]]
                set slew ""
                set load ""
            }
            {^-+ input_net_transition = (\S+)$} { set slew [Number $where [lindex $match 1]] }
            {^\|\s+total_output_net_capacitance = (\S+)$} { set load [Number $where [lindex $match 1]] }
            {^Delay = (\S+)$} {
                if {$arc eq "" || $slew eq "" || $load eq ""} {
                    gw::fail FORMAT "$where: a delay without its arc, input slew and load"
                }
                Number $where [lindex $match 1]
                set list {}
                if {[dict exists $points $library $cell]} { set list [dict get $points $library $cell] }
                dict set points $library $cell [linsert $list end [concat $arc [list $slew $load]]]
                set arc ""
            }
            {^Arc sense: \S+$} - {^Arc type: .+$} - {^P = .+$} - {^\|(\s+-?[0-9.eE+-]+)+$} -
            {^v\s+-+$} - {^\s*-?[0-9.eE+-]+ \|(\s+-?[0-9.eE+-]+)+$} - {^Table value = \S+$} -
            {^PVT scale factor = \S+$} - {^Slew = \S+$} - {^Driver waveform slew = \S+$} - {^\.+$} - {^\s*$} {}
            default { gw::fail FORMAT "$where: not a line of report_dcalc: $line" }
        }
    }
    if {$arc ne ""} { gw::fail FORMAT "$path: the last arc has no delay" }
    if {[dict size $points] == 0} { gw::fail FORMAT "$path holds no delay arc" }
    return $points
}

proc gw::dcalc::Number {where text} {
    if {![gw::is_number $text]} { gw::fail FORMAT "$where: \"$text\" is not a number" }
    return $text
}
