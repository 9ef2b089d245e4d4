# ageing: every arc of the fresh library again, on netlists with a gate source per PMOS
namespace eval gw::age {}

# fresh timing of one arc
proc gw::age::fresh_timing {result pin related type when} {
    foreach timing [dict get $result timings] {
        if {[dict get $timing pin] eq $pin && [dict get $timing related_pin] eq $related
            && [dict get $timing timing_type] eq $type && [dict get $timing when] eq $when} {
            return $timing
        }
    }
    gw::fail AGE "[dict get $result cell]: the fresh library has no $type arc from $related to $pin[expr {$when ne "" ? " when $when" : ""}]"
}

# fresh case table on the kit grid
proc gw::age::fresh_case {cell cases timing_type when edge test index_1 {index_2 ""}} {
    if {[catch {gw::char::find_case $cases $timing_type $when $edge $test} case]} {
        gw::fail AGE "$cell: $case in the fresh case file"
    }
    set grid [list [dict get $case index_1] [expr {[dict exists $case index_2] ? [dict get $case index_2] : ""}]]
    if {![same_index [lindex $grid 0] $index_1] || ![same_index [lindex $grid 1] $index_2]} {
        set name "$timing_type[expr {$when ne "" ? " when $when" : ""}] $edge $test"
        gw::fail AGE "$cell: the fresh case table of $name lies on another grid than the kit's"
    }
    return [dict get $case values]
}

proc gw::age::same_index {first second} {
    if {[llength $first] != [llength $second]} { return 0 }
    foreach a $first b $second {
        if {abs($a - $b) > 1e-9 * max(abs($a), abs($b), 1.0)} { return 0 }
    }
    return 1
}

# Runs every table on its fresh grid and adds no points, so the aged tables
# keep exactly the fresh indexes.
proc gw::age::delay_arc {context arc fresh_tables} {
    set grid [dict create]
    set tables [dict create]
    foreach quantity [gw::char::arc_quantities $arc] {
        if {![dict exists $fresh_tables $quantity]} {
            gw::fail AGE "[dict get $context cell]: the fresh arc from [dict get $arc related_pin] has no $quantity table"
        }
        set slews [dict get $fresh_tables $quantity index_1]
        set loads [dict get $fresh_tables $quantity index_2]
        gw::char::run_delay_points $context $arc grid $slews $loads
        dict set tables $quantity [gw::char::table_from_grid $grid $quantity $slews $loads]
    }
    return [dict create arc $arc tables $tables added {} points [dict size $grid]]
}

# Guess for an aged point: its fresh value moved by the shift ageing gave the
# points before it. Inside the table the shift comes from the plane through
# the left, upper and upper-left neighbours; on the first row it is the left
# one's, on the first column the one above.
proc gw::age::seeded {fresh aged row column} {
    set start [lindex $fresh $row $column]
    set shift [list apply {{fresh aged row column} {
        expr {[lindex $aged $row $column] - [lindex $fresh $row $column]}
    }} $fresh $aged]
    if {$row > 0 && $column > 0} {
        return [expr {$start + [{*}$shift $row [expr {$column - 1}]] + [{*}$shift [expr {$row - 1}] $column]
            - [{*}$shift [expr {$row - 1}] [expr {$column - 1}]]}]
    }
    if {$column > 0} { return [expr {$start + [{*}$shift $row [expr {$column - 1}]]}] }
    if {$row > 0} { return [expr {$start + [{*}$shift [expr {$row - 1}] 0]}] }
    return $start
}

# Returns {rows counts} as char does, each search seeded from the fresh case.
proc gw::age::constraint_table {context spec edge case data_slews clock_slews fresh} {
    set rows {}
    set counts {}
    foreach data_slew $data_slews row [lsearch -all $data_slews *] {
        set ys {}
        set row_counts {}
        foreach clock_slew $clock_slews column [lsearch -all $clock_slews *] {
            set guess [seeded $fresh [linsert $rows end $ys] $row $column]
            lassign [gw::char::case_search $context $spec $edge $case $data_slew $clock_slew $guess \
                $::gw::char::constraint_step] value count
            lappend ys $value
            lappend row_counts $count
        }
        lappend rows $ys
        lappend counts $row_counts
    }
    return [list $rows $counts]
}

proc gw::age::pulse_table {context spec edge slews fresh} {
    set ys {}
    set counts {}
    foreach slew $slews index [lsearch -all $slews *] {
        set guess [seeded [list $fresh] [list $ys] 0 $index]
        lassign [gw::char::pulse_point $context $spec $edge $slew $guess] value count
        lappend ys $value
        lappend counts $count
    }
    return [list $ys $counts]
}

# Returns {label key script} per chain of runs. Look up every fresh table
# here, so that a missing one stops the command before any run. Results land
# where char keeps its own, for gw::char::assemble to collect.
proc gw::age::jobs {context fresh cases} {
    set cell [dict get $context cell]
    set jobs {}
    foreach part [gw::char::parts $context] {
        # run script per part kind
        dict with part {
            switch -- $kind {
                delay {
                    set when [gw::char::when_of $arc]
                    set timing [fresh_timing $fresh [dict get $arc pin] [dict get $arc related_pin] \
                        [dict get $arc type] $when]
                    set script [list gw::age::delay_arc $context $arc [dict get $timing tables]]
                }
                constraint {
                    set values [fresh_case $cell $cases [dict get $spec type] [gw::char::when_of $spec] $edge [dict get $case test] \
                        $data_slews $clock_slews]
                    set script [list gw::age::constraint_table $context $spec $edge $case \
                        $data_slews $clock_slews $values]
                }
                pulse {
                    set values [fresh_case $cell $cases min_pulse_width [dict get $spec when] $edge pulse $slews]
                    set script [list gw::age::pulse_table $context $spec $edge $slews $values]
                }
                capacitance { set script [list gw::char::capacitance $context $pin] }
            }
        }
        lappend jobs [list "$cell aged [dict get $part label]" [dict get $part key] $script]
    }
    return $jobs
}

proc gw::age::spawn {jobs} {
    foreach job $jobs {
        lassign $job label key script
        gw::pool::spawn $label [list gw::char::store results $key $script]
    }
}

# aged Liberty header comment
proc gw::age::origin {shift_file} {
    return "gatewear age from ngspice runs of the kit netlist with an NBTI gate source on every PMOS ([file tail $shift_file])"
}

# Only presence is checked here: the netlist writer checks that the shifts
# name every PMOS and nothing else.
proc gw::age::cell_shifts {shifts cell path} {
    if {![dict exists $shifts $cell]} {
        gw::fail AGE "$cell: the shift file $path holds no shift for any of its PMOS"
    }
    return [dict get $shifts $cell]
}

# gatewear age: every cell of a fresh library again on its aged netlist, and the fit's check
proc gw::age::command {options command} {
    set corner [gw::library_corner [dict get $options lib] [dict get $options corner]]
    set fresh_folder [file join [dict get $options lib] $corner]
    set shift_file [dict get $options shifts]
    set shifts [gw::corner_shifts $shift_file $corner]

    # shift sets of the fit's check: the library's own, the extra files, and two drawn with fixed seeds
    set sets [list [file rootname [file tail $shift_file]] $shifts]
    set sources [list [file rootname [file tail $shift_file]] "`$shift_file`, the shifts of this library"]
    set set_points [dict create]
    foreach path [dict get $options unseen] {
        set name [file rootname [file tail $path]]
        if {[dict exists $sets $name]} { gw::fail USAGE "two shift sets are named $name" }
        lappend sets $name [gw::corner_shifts $path $corner points]
        if {[dict size $points]} {
            dict set set_points $name $points
            set listed {}
            dict for {cell cell_points} $points {
                foreach point $cell_points {
                    lassign $point related pin slew load
                    lappend listed "[string map {_ASAP7_75t_R ""} $cell] $related to $pin at $slew ps and $load fF"
                }
            }
            lappend sources $name "`$path`, at its own points only: [join $listed {, }]"
        } else {
            lappend sources $name "`$path`"
        }
    }
    foreach seed $::gw::fit::seeds {
        lappend sets random$seed [gw::fit::random_set $shifts $seed]
        lappend sources random$seed "each PMOS uniform from 0 to twice its shift in `$shift_file`, seed $seed"
    }
    set out [dict get $options out]
    if {[file normalize $out] eq [file normalize [dict get $options lib]]} {
        gw::fail USAGE "-out must not be the fresh library folder"
    }
    set build [dict get $options build]
    gw::deck::init $build $corner

    # every input is read and every cell checked against the shifts before the first run
    set cells [gw::char::library_cells $fresh_folder]
    if {[llength $cells] == 0} { gw::fail FILE "$fresh_folder holds no characterisation result" }
    foreach path [glob -nocomplain -directory $fresh_folder *_ASAP7_75t_R.lib] {
        set cell [file rootname [file tail $path]]
        if {$cell ni $cells} { gw::fail FILE "$path has no characterisation result beside it" }
    }
    set cells [gw::listed_cells [dict get $options cells] $cells $fresh_folder]
    dict for {name points} $set_points {
        foreach cell [dict keys $points] {
            if {$cell ni $cells} { gw::fail USAGE "the shift set $name names points of $cell, which this run does not age" }
        }
    }
    set work {}
    set jobs {}
    set fit_work {}
    foreach cell $cells {
        set fresh [gw::char::read_result [file join $fresh_folder $cell.result] $cell]
        set cases [gw::char::read_cases [file join $fresh_folder $cell.cases] \
            [gw::char::has_cases [gw::cell::load $cell]]]
        set fresh_context [gw::char::context $cell $corner {} [gw::char::result_part $fresh]]
        set context [gw::char::aged_context $fresh_context [cell_shifts $shifts $cell $shift_file]]
        lappend work $context $fresh $cases
        lappend jobs {*}[jobs $context $fresh $cases]
        # a set with points of its own is run on the cells it names, at those points only
        set cell_sets {}
        foreach {name set} $sets {
            if {[dict exists $set_points $name]} {
                if {![dict exists $set_points $name $cell]} continue
                dict set fresh_context set_points $name [dict get $set_points $name $cell]
            }
            lappend cell_sets $name [cell_shifts $set $cell $name]
        }
        lappend fit_work $fresh_context $fresh $cell_sets
        lappend jobs {*}[gw::fit::jobs $fresh_context $cell_sets]
    }

    # aged netlists
    foreach {context fresh cases} $work {
        set cell [dict get $context cell]
        gw::write_text [file join $build aged $corner $cell.sp] \
            "* Generated by `$command`\n[gw::read_text [dict get $context netlist_file]]"
    }

    # runs
    gw::pool::start $build [gw::jobs_option [dict get $options jobs]]
    set started [clock seconds]
    spawn $jobs
    set errors [gw::pool::drain]
    gw::pool::progress 1
    set counts [gw::pool::counts]
    gw::pool::stop
    if {[llength $errors]} {
        foreach error $errors { gw::say "failed: [lindex $error 0]: [lindex $error 1]" }
        gw::say "age $corner: nothing written to $out, because [llength $errors] chains of runs failed"
        return 1
    }

    # Everything is written to a staging folder first and moved into place
    # only when every cell is done, so a failed run leaves the old library.
    set library gatewear_[regsub -all {[^A-Za-z0-9_]} [file tail [file normalize $out]] _]_$corner
    set staging [file join $out .staging[pid] $corner]
    file delete -force [file dirname $staging]
    set staged 0
    try {
        set origin [origin $shift_file]
        set rows {}
        foreach {context fresh cases} $work {
            set cell [dict get $context cell]
            set result [gw::char::assemble $context]
            dict set result shifts [dict get $context shifts]
            gw::char::write_cell $staging $context $result ${library}_$cell $command $origin
            lappend rows {*}[summary $fresh $result]
        }
        set written [lmap {context fresh cases} $work {dict get $context cell}]
        gw::char::merge $staging $corner $library $written
        if {[catch {exec git -C $::gw::root rev-parse --short HEAD} commit]} { set commit "(not a git checkout)" }
        gw::write_text [file join $staging age_report.md] [report $rows $command $commit]

        # the fit table holds the arcs that pass; what was written is checked once more
        lassign [gw::fit::analyse $fit_work] fits points summaries misses
        gw::fit::write_table [file join $staging fit_table.txt] $fits $command
        set beyond [gw::fit::recheck [gw::fit::read_table [file join $staging fit_table.txt]] $fit_work]
        if {[llength $beyond]} {
            gw::fail FIT "the written fit table misses the bound at [llength $beyond] points, first [lindex $beyond 0]"
        }
        set uneven [dict create]
        foreach {context fresh cell_sets} $fit_work {
            foreach {name set} $cell_sets {
                if {[gw::fit::uneven $set]} { dict set uneven [dict get $context cell] $name 1 }
            }
        }
        lassign [gw::fit::report $summaries $points $sources $uneven [dict keys $set_points] $command $commit] \
            text errors overestimates
        gw::write_text [file join $staging fit_report.md] $text
        gw::write_text [file join $staging fit_errors.dat] $errors
        gw::write_text [file join $staging fit_overestimates.dat] $overestimates
        foreach miss $misses { gw::say "fit left out: $miss" }
        gw::say [format "fit: worst error on unseen points %+.2f %% (paper's form), %+.2f %% (slew term), %d arcs and edges left out" \
            [gw::fit::largest [lmap summary $summaries {lindex $summary 5}]] \
            [gw::fit::largest [lmap summary $summaries {lindex $summary 6}]] [llength $misses]]
        set staged 1
    } finally {
        if {!$staged} { file delete -force [file dirname $staging] }
    }

    # staged files into place
    set folder [file join $out $corner]
    file mkdir $folder
    foreach path [glob -directory $staging *] {
        file rename -force $path [file join $folder [file tail $path]]
    }
    file delete -force [file dirname $staging]
    gw::say [format "age %s: %d cells written to %s, %d runs done, %d cached, %d failed, %d s" \
        $corner [llength $written] $folder [dict get $counts done] [dict get $counts cached] \
        [dict get $counts failed] [expr {[clock seconds] - $started}]]
    return 0
}
