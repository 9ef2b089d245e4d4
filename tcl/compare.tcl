# two library folders compared table by table
namespace eval gw::compare {
    # limits
    variable constraint_ps 0.25
    variable delay_ps 0.25
    variable delay_percent 0.5
    variable capacitance_percent 0.5

    # failing entries of one table listed one a line before they are summed up
    variable listed 3
}

# Kind of a table: constraint, delay or transition, or empty when we hold no
# limit for it.
proc gw::compare::kind {timing_type table} {
    if {[regexp {^(setup|hold|recovery|removal|non_seq)_} $timing_type] || $timing_type eq "min_pulse_width"
            || [string match *_constraint $table]} {
        return constraint
    }
    switch -- $table {
        cell_rise - cell_fall { return delay }
        rise_transition - fall_transition { return transition }
    }
    return ""
}

# A delay or transition must move past both its limits to fail. The share is
# taken of the before value.
proc gw::compare::beyond {kind before after} {
    variable constraint_ps
    variable delay_ps
    variable delay_percent
    variable capacitance_percent
    set moved [expr {abs($after - $before)}]
    switch -- $kind {
        constraint { return [expr {$moved > $constraint_ps}] }
        capacitance { return [expr {$moved > $capacitance_percent * abs($before) / 100.0}] }
    }
    expr {$moved > $delay_ps && $moved > $delay_percent * abs($before) / 100.0}
}

# index values of one entry (at 40 ps and 5.76 fF)
proc gw::compare::at {kind first second} {
    if {$second eq ""} { return "at $first ps" }
    if {$kind eq "constraint"} { return "at $first ps data and $second ps clock" }
    return "at $first ps and $second fF"
}

proc gw::compare::arc {timing} {
    set when [dict get $timing when]
    return "[dict get $timing related_pin] to [dict get $timing pin] [dict get $timing timing_type][expr {$when ne "" ? " when $when" : ""}]"
}

# before, after and the difference of an entry {size difference where at before after}
proc gw::compare::values {kind entry} {
    lassign $entry size difference where at before after
    lassign [expr {$kind eq "capacitance" ? {fF 5} : {ps 4}}] unit digits
    set text [format "%.*f to %.*f %s (%+.*f %s" $digits $before $digits $after $unit $digits $difference $unit]
    if {$kind ne "constraint" && $before != 0} {
        append text [format ", %+.3f %%" [expr {100.0 * $difference / abs($before)}]]
    }
    return "$text)"
}

# Why a table cannot be compared entry by entry, or empty.
proc gw::compare::shape {grid} {
    if {![dict exists $grid index_1] || ![dict exists $grid values]} { return "no index_1 or no values" }
    foreach axis {index_1 index_2} {
        if {![dict exists $grid $axis]} continue
        foreach value [dict get $grid $axis] {
            if {![gw::is_number $value]} { return "$axis holds \"$value\", not a number" }
        }
    }
    set rows [dict get $grid values]
    if {![dict exists $grid index_2]} {
        if {[llength $rows] != [llength [dict get $grid index_1]]} { return "values do not fit index_1" }
        return ""
    }
    if {[llength $rows] != [llength [dict get $grid index_1]]} { return "values do not fit index_1 and index_2" }
    foreach row $rows {
        if {[llength $row] != [llength [dict get $grid index_2]]} { return "values do not fit index_1 and index_2" }
    }
    return ""
}

# One table entry by entry, as a dict with entries, failing and garbled (lists
# of entries) and largest (the entry of the largest difference), or with
# problem when the table cannot be compared. Ties keep the earlier entry.
proc gw::compare::table {kind where one two} {
    set outcome [dict create entries 0 failing {} garbled {} largest {} problem ""]
    foreach side {before after} grid [list $one $two] {
        if {[catch {shape $grid} problem]} { set problem "not a well-formed table" }
        if {$problem ne ""} { return [dict replace $outcome problem "$problem in the $side library"] }
    }
    foreach axis {index_1 index_2} {
        lassign [lmap grid [list $one $two] { expr {[dict exists $grid $axis] ? [dict get $grid $axis] : ""} }] first second
        if {![gw::age::same_index $first $second]} {
            return [dict replace $outcome problem "$axis {$first} before, {$second} after"]
        }
    }

    # entries on the before grid
    set points {}
    if {[dict exists $one index_2]} {
        foreach first [dict get $one index_1] row_1 [dict get $one values] row_2 [dict get $two values] {
            foreach second [dict get $one index_2] before $row_1 after $row_2 { lappend points $first $second $before $after }
        }
    } else {
        foreach first [dict get $one index_1] before [dict get $one values] after [dict get $two values] {
            lappend points $first "" $before $after
        }
    }
    foreach {first second before after} $points {
        dict incr outcome entries
        set entry [list 0 0 $where [at $kind $first $second] $before $after]
        if {![gw::is_number $before] || ![gw::is_number $after]} {
            dict lappend outcome garbled $entry
            continue
        }
        lset entry 0 [expr {abs($after - $before)}]
        lset entry 1 [expr {$after - $before}]
        if {[dict get $outcome largest] eq "" || [lindex $entry 0] > [lindex [dict get $outcome largest] 0]} {
            dict set outcome largest $entry
        }
        if {[beyond $kind $before $after]} { dict lappend outcome failing $entry }
    }
    return $outcome
}

# Appends a difference beyond the limits to the report of a cell.
proc gw::compare::Differ {reportVar line {count 1}} {
    upvar 1 $reportVar report
    dict lappend report lines $line
    dict incr report beyond $count
}

# Keeps the entry of the larger difference of its kind.
proc gw::compare::Largest {reportVar kind entry} {
    upvar 1 $reportVar report
    if {$entry eq ""} return
    if {![dict exists $report largest $kind] || [lindex $entry 0] > [lindex [dict get $report largest $kind] 0]} {
        dict set report largest $kind $entry
    }
}

# The failing and garbled entries of one table, one a line up to listed, else
# one line that names the largest failing entry or the first garbled one.
proc gw::compare::Judge {reportVar cell kind outcome} {
    variable listed
    upvar 1 $reportVar report
    set failing [dict get $outcome failing]
    set largest [lindex $failing 0]
    foreach entry $failing {
        if {[lindex $entry 0] > [lindex $largest 0]} { set largest $entry }
    }
    if {[llength $failing] > $listed} {
        lassign $largest size difference where at
        Differ report "$cell $where: [llength $failing] entries beyond the limits, the largest $at: [values $kind $largest]" \
            [llength $failing]
    } else {
        foreach entry $failing {
            Differ report "$cell [lindex $entry 2] [lindex $entry 3]: [values $kind $entry]"
        }
    }
    set garbled [dict get $outcome garbled]
    foreach entry [expr {[llength $garbled] > $listed ? [lrange $garbled 0 0] : $garbled}] {
        lassign $entry size difference where at before after
        set line "$cell $where $at: \"$before\" before and \"$after\" after, not both numbers"
        if {[llength $garbled] > $listed} { append line ", and [expr {[llength $garbled] - 1}] more such entries" }
        Differ report $line [expr {[llength $garbled] > $listed ? [llength $garbled] : 1}]
    }
}

# Timings of a result by pin, related pin, timing type and when, as a dict of
# key -> timing, and the keys held more than once (twiceVar).
proc gw::compare::keyed {result twiceVar} {
    upvar 1 $twiceVar twice
    set timings [dict create]
    set twice {}
    foreach timing [dict get $result timings] {
        set key [lmap name {pin related_pin timing_type when} { dict get $timing $name }]
        if {[dict exists $timings $key] && $key ni $twice} { lappend twice $key }
        dict set timings $key $timing
    }
    return $timings
}

proc gw::compare::union {first second} {
    concat $first [lmap item $second { expr {$item in $first ? [continue] : $item} }]
}

# Compares the results of one cell. Returns a dict with tables, entries,
# capacitances, beyond, lines (differences beyond the limits) and largest
# (kind -> entry).
proc gw::compare::cell {cell before after} {
    set report [dict create tables 0 entries 0 capacitances 0 beyond 0 lines {} largest {}]

    # timings
    set timings [dict create]
    set twice [dict create]
    foreach side {before after} result [list $before $after] {
        dict set timings $side [keyed $result keys]
        foreach key $keys { dict lappend twice $key $side }
    }
    foreach key [union [dict keys [dict get $timings before]] [dict keys [dict get $timings after]]] {
        set found [lmap side {before after} {
            expr {[dict exists $timings $side $key] ? [dict get $timings $side $key] : ""}
        }]
        lassign $found one two
        set arc [arc [expr {$one ne "" ? $one : $two}]]
        if {[dict exists $twice $key]} {
            Differ report "$cell $arc: two timings in the [join [dict get $twice $key] { and }] library, so neither is compared"
            continue
        }
        if {$one eq "" || $two eq ""} {
            Differ report "$cell $arc: in the [expr {$one eq "" ? "after" : "before"}] library only"
            continue
        }
        lassign [lmap timing $found { expr {[dict exists $timing timing_sense] ? [dict get $timing timing_sense] : ""} }] sense_1 sense_2
        if {$sense_1 ne $sense_2} { Differ report "$cell $arc: timing_sense \"$sense_1\" before, \"$sense_2\" after" }

        # tables
        set type [dict get $one timing_type]
        foreach name [union [dict keys [dict get $one tables]] [dict keys [dict get $two tables]]] {
            dict incr report tables
            set where "$arc $name"
            if {![dict exists $one tables $name] || ![dict exists $two tables $name]} {
                Differ report "$cell $where: in the [expr {[dict exists $one tables $name] ? "before" : "after"}] library only"
                continue
            }
            set kind [kind $type $name]
            if {$kind eq ""} {
                Differ report "$cell $where: no limit is set for a table of this name"
                continue
            }
            set outcome [table $kind $where [dict get $one tables $name] [dict get $two tables $name]]
            if {[dict get $outcome problem] ne ""} {
                Differ report "$cell $where: [dict get $outcome problem]"
                continue
            }
            dict incr report entries [dict get $outcome entries]
            Judge report $cell $kind $outcome
            Largest report $kind [dict get $outcome largest]
        }
    }

    # pin capacitances
    foreach pin [union [dict keys [dict get $before pins]] [dict keys [dict get $after pins]]] {
        foreach name {rise_capacitance fall_capacitance capacitance} {
            set where "pin $pin $name"
            set held [lmap result [list $before $after] { dict exists $result pins $pin $name }]
            if {$held eq "0 0"} continue
            if {$held ne "1 1"} {
                Differ report "$cell $where: in the [expr {[lindex $held 0] ? "before" : "after"}] library only"
                continue
            }
            dict incr report capacitances
            lassign [lmap result [list $before $after] { dict get $result pins $pin $name }] one two
            if {![gw::is_number $one] || ![gw::is_number $two]} {
                Differ report "$cell $where: \"$one\" before and \"$two\" after, not both numbers"
                continue
            }
            set entry [list [expr {abs($two - $one)}] [expr {$two - $one}] $where "" $one $two]
            Largest report capacitance $entry
            if {[beyond capacitance $one $two]} { Differ report "$cell $where: [values capacitance $entry]" }
        }
    }
    return $report
}

# The result of a cell, with every timing and pin readable as a dict.
proc gw::compare::read_cell {folder cell} {
    set path [file join $folder $cell.result]
    set result [gw::char::read_result $path $cell]
    if {[catch {
        foreach timing [dict get $result timings] {
            foreach key {pin related_pin timing_type when} { dict get $timing $key }
            dict size [dict get $timing tables]
        }
        dict for {pin spec} [dict get $result pins] { dict size $spec }
    }]} {
        gw::fail FORMAT "$path holds a timing or pin that cannot be read"
    }
    return $result
}

# Per-cell summary lines, the largest difference of each kind.
proc gw::compare::summary {cell report} {
    set lines [list [format "%s: %d tables, %d entries and %d capacitances, %d beyond the limits" $cell \
        [dict get $report tables] [dict get $report entries] [dict get $report capacitances] [dict get $report beyond]]]
    set same {}
    foreach kind {constraint delay transition capacitance} {
        if {![dict exists $report largest $kind]} continue
        set entry [dict get $report largest $kind]
        if {[lindex $entry 0] == 0} {
            lappend same $kind
        } else {
            lappend lines "  largest $kind difference in [string trim [join [lrange $entry 2 3]]]: [values $kind $entry]"
        }
    }
    if {[llength $same] > 1} {
        lappend lines "  no [join [lrange $same 0 end-1] {, }] or [lindex $same end] difference"
    } elseif {[llength $same]} {
        lappend lines "  no $same difference"
    }
    return $lines
}

# Compares every cell of either folder at one corner, or the cells of a
# list. Returns {status lines}, status 1 when anything lies beyond the limits.
proc gw::compare::run {before_folder after_folder corner cells_file} {
    # cells of either folder
    set corner [gw::library_corner $before_folder $corner]
    gw::library_corner $after_folder $corner
    set folders [dict create before [file join $before_folder $corner] after [file join $after_folder $corner]]
    set present [dict map {side folder} $folders { gw::char::library_cells $folder }]
    set every [lsort -unique [concat {*}[dict values $present]]]
    if {[llength $every] == 0} {
        gw::fail FILE "neither [dict get $folders before] nor [dict get $folders after] holds a characterisation result"
    }
    set cells [gw::listed_cells $cells_file $every "[dict get $folders before] or [dict get $folders after]"]

    set lines {}
    set summaries {}
    set totals [dict create tables 0 entries 0 capacitances 0 beyond 0]
    foreach cell $cells {
        # one side only, or unreadable
        set missing [lmap side {before after} { expr {$cell in [dict get $present $side] ? [continue] : $side} }]
        if {[llength $missing]} {
            set side [expr {$missing eq "before" ? "after" : "before"}]
            lappend lines "$cell: in the $side library only ([dict get $folders $side])"
            dict incr totals beyond
            continue
        }
        set results {}
        foreach side {before after} {
            if {[catch {read_cell [dict get $folders $side] $cell} result]} {
                lappend lines "$cell: $result"
                dict incr totals beyond
                break
            }
            lappend results $result
        }
        if {[llength $results] < 2} continue

        set report [cell $cell {*}$results]
        lappend lines {*}[dict get $report lines]
        lappend summaries {*}[summary $cell $report]
        foreach name [dict keys $totals] { dict incr totals $name [dict get $report $name] }
    }

    lappend lines {*}$summaries [format "compare %s: %d tables, %d entries and %d capacitances, %d beyond the limits" \
        $corner {*}[dict values $totals]]
    list [expr {[dict get $totals beyond] > 0}] $lines
}

# gatewear compare
proc gw::compare::command {options} {
    lassign [run [dict get $options before] [dict get $options after] [dict get $options corner] \
        [dict get $options cells]] status lines
    foreach line $lines { puts $line }
    return $status
}
