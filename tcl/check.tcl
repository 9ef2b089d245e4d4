# our own constraint check: direct bisections against the written tables
namespace eval gw::check {
    variable limit_ps 2.0
    variable settle_ps 0.25
    variable steps {1.0 0.5 0.25 0.125}
}

# Shrinks the time step until two results in a row agree within settle_ps.
# Returns {value step}.
proc gw::check::converge {search} {
    variable steps
    variable settle_ps
    set previous ""
    set moved ""
    foreach step $steps {
        set value [{*}$search $step]
        if {$previous ne ""} {
            set moved [expr {abs($value - $previous)}]
            if {$moved < $settle_ps} { return [list $value $step] }
        }
        set previous $value
    }
    gw::fail CHECK "result still moves by [format %.3f $moved] ps at a [lindex $steps end] ps time step"
}

proc gw::check::verdict {table_value direct} {
    variable limit_ps
    return [expr {abs($table_value - $direct) <= $limit_ps ? "ok" : "miss"}]
}

# one point on the grid, one between
proc gw::check::points {table} {
    set first [dict get $table index_1]
    set grid_1 [lindex $first 1]
    set between_1 [expr {([lindex $first 3] + [lindex $first 4]) / 2.0}]
    if {![dict exists $table index_2]} {
        return [list [list grid $grid_1 ""] [list between $between_1 ""]]
    }
    set second [dict get $table index_2]
    set grid_2 [lindex $second 4]
    set between_2 [expr {([lindex $second 1] + [lindex $second 2]) / 2.0}]
    return [list [list grid $grid_1 $grid_2] [list between $between_1 $between_2]]
}

proc gw::check::find_spec {context timing} {
    set key [expr {[dict get $timing timing_type] eq "min_pulse_width" ? "pulses" : "constraints"}]
    foreach spec [dict get $context spec $key] {
        if {$key eq "pulses"} {
            if {[dict get $spec when] eq [dict get $timing when]} { return $spec }
        } elseif {[dict get $spec type] eq [dict get $timing timing_type]
                && [dict get $spec pin] eq [dict get $timing pin]
                && [dict get $spec related_pin] eq [dict get $timing related_pin]
                && [gw::char::when_of $spec] eq [dict get $timing when]} {
            return $spec
        }
    }
    gw::fail CHECK "[dict get $context cell]: no template entry for [dict get $timing timing_type]"
}

# one guess per case, from char's case tables
proc gw::check::guesses {cases spec timing edge x y} {
    if {$y eq ""} {
        return [list [gw::char::case_value $cases min_pulse_width [dict get $timing when] $edge pulse $x]]
    }
    lmap case [dict get $spec $edge] {
        gw::char::case_value $cases [dict get $timing timing_type] [dict get $timing when] $edge [dict get $case test] $x $y
    }
}

proc gw::check::search_point {context spec edge first second guesses step} {
    if {$second eq ""} {
        return [lindex [gw::char::pulse_point $context $spec $edge $first [lindex $guesses 0] $step] 0]
    }
    return [lindex [gw::char::constraint_point $context $spec $edge $first $second $guesses $step] 0]
}

# Each row is {status cell table where x y table direct step}. work holds
# {context result cases} per cell.
proc gw::check::constraints {work} {
    variable rows
    set rows {}

    # one coroutine per point
    foreach {context result cases} $work {
        foreach timing [dict get $result timings] {
            foreach edge {rise fall} {
                if {![dict exists $timing tables ${edge}_constraint]} continue
                set table [dict get $timing tables ${edge}_constraint]
                set name "[dict get $timing pin] [dict get $timing timing_type][expr {[dict get $timing when] ne "" ? " when [dict get $timing when]" : ""}] $edge"
                if {[dict exists $timing derived]} {
                    lappend rows [derived_row $result $timing $edge $name]
                    continue
                }
                set spec [find_spec $context $timing]
                foreach point [points $table] {
                    lassign $point where x y
                    set expected [expr {$y eq "" ? [gw::table::lookup $table $x] : [gw::table::lookup $table $x $y]}]
                    set start [guesses $cases $spec $timing $edge $x $y]
                    gw::pool::spawn "[dict get $context cell] $name $where" [list gw::check::one \
                        $context $spec $edge $name $where $x $y $expected $start]
                }
            }
        }
    }

    # failed chains as misses
    set errors [gw::pool::drain]
    foreach error $errors {
        lappend rows [list miss [lindex $error 0] "" error "" "" "" "" [lindex $error 1]]
    }
    return [lsort -index 1 $rows]
}

# A derived unconditional table is not searched again. It must equal the
# largest over its side states, entry for entry.
proc gw::check::derived_row {result timing edge name} {
    set searched {}
    foreach item [dict get $result timings] {
        if {[dict get $item timing_type] eq [dict get $timing timing_type] && ![dict exists $item derived]} {
            lappend searched $item
        }
    }
    set expected ""
    foreach item [gw::char::unconditional $searched] {
        if {[dict get $item pin] eq [dict get $timing pin] && [dict get $item related_pin] eq [dict get $timing related_pin]
                && [dict get $item timing_type] eq [dict get $timing timing_type]} {
            set expected [dict get $item tables ${edge}_constraint values]
        }
    }
    set status [expr {$expected ne "" && $expected eq [dict get $timing tables ${edge}_constraint values] ? "ok" : "miss"}]
    return [list $status [dict get $result cell] $name derived "" "" largest "" ""]
}

proc gw::check::one {context spec edge name where x y expected start} {
    variable rows
    set search [list gw::check::search_point $context $spec $edge $x $y $start]
    lassign [converge $search] direct step
    lappend rows [list [verdict $expected $direct] [dict get $context cell] $name $where $x $y \
        [format %.3f $expected] [format %.3f $direct] $step]
}

proc gw::check::report {rows} {
    set text "# Constraint check: table against a direct bisection, limit 2 ps\n\n"
    append text [format "%-6s %-22s %-32s %-8s %-8s %-8s %-9s %-9s %s\n" \
        status cell table point x_ps y_ps table_ps direct_ps step_ps]
    foreach row $rows {
        lassign $row status cell name where x y expected direct step
        append text [format "%-6s %-22s %-32s %-8s %-8s %-8s %-9s %-9s %s\n" \
            $status [string map {_ASAP7_75t_R ""} $cell] $name $where $x $y $expected $direct $step]
    }
    return $text
}

# gatewear check: every constraint table of a written library against direct bisections
proc gw::check::command {options} {
    set corner [gw::corner_name [dict get $options corner]]
    set cells [gw::cell::read_parts [dict get $options cells]]
    set folder [file join [dict get $options lib] $corner]
    gw::deck::init [dict get $options build] $corner

    # results, cases and contexts
    set work {}
    dict for {cell part} $cells {
        set result [gw::char::read_result [file join $folder $cell.result] $cell]
        if {[gw::char::result_part $result] ne $part} {
            gw::fail FILE "$folder/$cell.result holds the part {[gw::char::result_part $result]}, the cell list names {$part}"
        }
        set cases [gw::char::read_cases [file join $folder $cell.cases] [gw::char::has_cases [gw::cell::load $cell]]]
        # An aged result carries its shifts, so the check runs on the aged
        # netlist. Every probe keeps its full prefix, so the tables of probes
        # that start from a saved state are checked against runs that do not.
        set shifts [expr {[dict exists $result shifts] ? [dict get $result shifts] : {}}]
        set context [gw::char::context $cell $corner $shifts $part]
        dict set context restart 0
        lappend work $context $result $cases
    }

    # bisections and report
    gw::pool::start [dict get $options build] [gw::jobs_option [dict get $options jobs]]
    set rows [constraints $work]
    gw::pool::stop
    set report [report $rows]
    gw::write_text [file join $folder constraint_check.txt] $report
    puts -nonewline $report
    set misses [llength [lsearch -all -index 0 $rows miss]]
    gw::say "check $corner: [llength $rows] points, $misses beyond 2 ps"
    return [expr {$misses > 0}]
}
