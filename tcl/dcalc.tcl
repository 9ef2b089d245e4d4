# delay-calculation points of a design, from OpenSTA's report_dcalc
namespace eval gw::dcalc {}

# Reads the report that sta/report_arcs.tcl writes, report_dcalc of every
# arc of every instance, closed by a line with the count of its arcs.
# Returns a dict library -> cell -> list of {from to from_edge to_edge slew
# load}, one entry per delay lookup. Any line of another shape stops the
# read, so that a changed OpenSTA report is never taken for a design with
# fewer arcs, and so does a report without its count or with another count.
proc gw::dcalc::read {path} {
    if {![file exists $path]} { gw::fail FILE "no design report $path" }
    set points [dict create]
    set library ""
    set cell ""
    set arc ""
    set edges {^ rise v fall}
    set count 0
    set arcs 0
    set closed ""
    foreach line [split [gw::read_text $path] \n] {
        incr count
        set where "$path line $count"
        if {$closed ne "" && [string trim $line] ne ""} { gw::fail FORMAT "$where: a line after the arc count" }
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
                incr arcs
            }
            {^-+ input_net_transition = (\S+)$} { set slew [Size $where slew [lindex $match 1]] }
            {^\|\s+total_output_net_capacitance = (\S+)$} { set load [Size $where load [lindex $match 1]] }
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
            {^Arc count: ([0-9]+)$} {
                if {$arc ne ""} { gw::fail FORMAT "$where: the last arc has no delay" }
                set closed [lindex $match 1]
            }
            {^Arc sense: \S+$} - {^Arc type: .+$} - {^P = .+$} - {^\|(\s+-?[0-9.eE+-]+)+$} -
            {^v\s+-+$} - {^\s*-?[0-9.eE+-]+ \|(\s+-?[0-9.eE+-]+)+$} - {^Table value = \S+$} -
            {^PVT scale factor = \S+$} - {^Slew = \S+$} - {^Driver waveform slew = \S+$} - {^\.+$} - {^\s*$} {}
            default { gw::fail FORMAT "$where: not a line of report_dcalc: $line" }
        }
    }
    if {$arc ne ""} { gw::fail FORMAT "$path: the last arc has no delay" }
    if {$closed eq ""} { gw::fail FORMAT "$path ends without its arc count, so it may be cut short" }
    if {$closed != $arcs} { gw::fail FORMAT "$path holds $arcs arcs, its last line counts $closed" }
    if {[dict size $points] == 0} { gw::fail FORMAT "$path holds no delay arc" }
    return $points
}

proc gw::dcalc::Number {where text} {
    if {![gw::is_number $text]} { gw::fail FORMAT "$where: \"$text\" is not a number" }
    return $text
}

# A slew or load of the report: zero is an ordinary lookup (an ideal clock,
# an undriven input or a pin that drives only an output port), a negative
# value stops the read.
proc gw::dcalc::Size {where name text} {
    Number $where $text
    if {$text < 0} { gw::fail FORMAT "$where: a negative $name ($text)" }
    return $text
}

# Arcs of a design's points that the cell lacks, as text, or "".
proc gw::dcalc::unknown_arcs {fresh points} {
    set known {}
    foreach timing [dict get $fresh timings] {
        foreach table {cell_rise cell_fall} {
            if {![dict exists $timing tables $table]} continue
            set output [gw::derate::output_edge $table]
            foreach edge [gw::derate::input_edges $timing $table] {
                lappend known [list [dict get $timing related_pin] [dict get $timing pin] $edge $output]
            }
        }
    }
    set missing {}
    foreach point $points {
        if {[lrange $point 0 3] ni $known} { lappend missing [lrange $point 0 3] }
    }
    join [lmap arc [lsort -unique $missing] {
        lassign $arc from to from_edge to_edge
        string cat "$from $from_edge to $to $to_edge"
    }] {, }
}

# Lookups of our cells in a design report, as a dict cell -> points.
# libraries maps each cell of the fresh folder to its merged library's name,
# results to its result. Lookups of other libraries are counted and left out.
proc gw::dcalc::design_points {report libraries results folder} {
    set points [dict create]
    set others 0
    dict for {library found} [read $report] {
        if {$library ni [dict values $libraries]} {
            incr others [llength [concat {*}[dict values $found]]]
            continue
        }
        dict for {cell list} $found {
            if {![dict exists $libraries $cell] || [dict get $libraries $cell] ne $library} {
                gw::fail DERATE "$report names $library/$cell, which $folder does not hold"
            }
            set missing [unknown_arcs [dict get $results $cell] $list]
            if {$missing ne ""} { gw::fail DERATE "$report has arcs of $cell that its library lacks: $missing" }
            dict lappend points $cell {*}$list
        }
    }
    gw::say "derate: $report holds [llength [concat {*}[dict values $points]]] delay lookups of our cells and $others of other libraries"
    return $points
}
