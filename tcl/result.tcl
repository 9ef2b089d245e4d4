# cell results: assembly, the CELL.result and CELL.cases files

# element-wise max of two tables
proc gw::char::larger {first second} {
    lmap row_a $first row_b $second {
        lmap a $row_a b $row_b { expr {max($a, $b)} }
    }
}

proc gw::char::result {key} {
    variable results
    if {![info exists results($key)]} { gw::fail CHAR "no result for $key" }
    return $results($key)
}

# Unconditional constraint tables for pins whose constraints are taken under
# side states only. Each entry is the largest over the side states, so the
# table holds in every state; an edge is written only where every side state
# has it. Such timings are marked derived.
proc gw::char::unconditional {timings} {
    # timings by pin, related pin and type
    set groups [dict create]
    foreach timing $timings {
        set key [list [dict get $timing pin] [dict get $timing related_pin] [dict get $timing timing_type]]
        dict lappend groups $key $timing
    }

    # largest over the side states
    set derived {}
    dict for {key members} $groups {
        if {"" in [lmap timing $members {dict get $timing when}]} continue
        lassign $key pin related type
        set tables [dict create]
        foreach table {rise_constraint fall_constraint} {
            set found {}
            foreach timing $members {
                if {[dict exists $timing tables $table]} { lappend found [dict get $timing tables $table] }
            }
            if {[llength $found] != [llength $members]} continue
            set values [dict get [lindex $found 0] values]
            foreach other [lrange $found 1 end] {
                foreach axis {index_1 index_2} {
                    if {[dict get $other $axis] ne [dict get [lindex $found 0] $axis]} {
                        gw::fail CHAR "$pin $type $table: the side states lie on different grids"
                    }
                }
                set values [larger $values [dict get $other values]]
            }
            dict set tables $table [dict replace [lindex $found 0] values $values]
        }
        if {[dict size $tables]} {
            lappend derived [dict create pin $pin related_pin $related timing_type $type timing_sense "" \
                when "" tables $tables derived 1]
        }
    }
    return $derived
}

# Returns {points runs} of the first row, then {points runs} of the later rows.
proc gw::char::row_counts {counts} {
    set first [lindex $counts 0]
    set later [concat {*}[lrange $counts 1 end]]
    return [list [llength $first] [tcl::mathop::+ 0 {*}$first] [llength $later] [tcl::mathop::+ 0 {*}$later]]
}

# Collects the finished parts of one cell for the Liberty writer. The result
# also keeps every case table on its own (cases), because the aged search and
# the check start each case from its own value, and the run counts of each
# table (stats).
proc gw::char::assemble {context} {
    set cell [dict get $context cell]
    set timings {}
    set cases {}
    set stats [dict create delay {} constraint {} pulse {}]

    # delay arcs
    set number -1
    foreach arc [dict get $context spec delays] {
        incr number
        set done [result $cell,delay,$number]
        lappend timings [dict create pin [dict get $arc pin] related_pin [dict get $arc related_pin] \
            timing_type [dict get $arc type] timing_sense [dict get $arc sense] \
            when [when_of $arc] \
            tables [dict get $done tables]]
        dict lappend stats delay [list "[dict get $arc related_pin] to [dict get $arc pin]" \
            [dict get $done points] [dict get $done added]]
    }

    # constraints, largest over their cases
    set number -1
    set constraints {}
    foreach spec [dict get $context spec constraints] {
        incr number
        set tables [dict create]
        foreach edge {rise fall} {
            if {![dict exists $spec $edge]} continue
            lassign [kit_index $context [dict get $spec pin] [dict get $spec related_pin] \
                [dict get $spec type] ${edge}_constraint [when_of $spec]] data_slews clock_slews
            set rows {}
            set sums {0 0 0 0}
            set references 0
            foreach case [dict get $spec $edge] index [lsearch -all [dict get $spec $edge] *] {
                lassign [result $cell,constraint,$number,$edge,$index] case_rows case_counts
                set rows [expr {$index == 0 ? $case_rows : [larger $rows $case_rows]}]
                set sums [lmap total $sums count [row_counts $case_counts] { expr {$total + $count} }]
                set kind [test_kind [dict get $case test] [dict get $spec type]]
                if {[dict get $kind judge] eq "gate_pass" || ([is_gate $kind] && [dict get $kind hold])} {
                    incr references [expr {[llength $clock_slews] * [llength $data_slews]}]
                } elseif {[dict get $kind judge] eq "delay"} {
                    incr references [llength [expr {[dict get $kind from] eq "clock" ? $clock_slews : $data_slews}]]
                }
                lappend cases [dict create timing_type [dict get $spec type] when [when_of $spec] edge $edge \
                    test [dict get $case test] index_1 $data_slews index_2 $clock_slews values $case_rows]
            }
            dict set tables ${edge}_constraint [dict create index_1 $data_slews index_2 $clock_slews values $rows]
            dict lappend stats constraint [list [table_name constraint $spec $edge] {*}$sums $references]
        }
        lappend constraints [dict create pin [dict get $spec pin] related_pin [dict get $spec related_pin] \
            timing_type [dict get $spec type] timing_sense "" when [when_of $spec] tables $tables]
    }
    lappend timings {*}$constraints {*}[unconditional $constraints]

    # pulse widths
    set number -1
    foreach spec [dict get $context spec pulses] {
        incr number
        set tables [dict create]
        set pin [dict get $spec pin]
        foreach edge {rise fall} {
            if {![dict exists $spec $edge]} continue
            lassign [kit_index $context $pin $pin min_pulse_width ${edge}_constraint [dict get $spec when]] slews
            lassign [result $cell,pulse,$number,$edge] values counts
            dict set tables ${edge}_constraint [dict create index_1 $slews values $values]
            lappend cases [dict create timing_type min_pulse_width when [dict get $spec when] edge $edge \
                test pulse index_1 $slews values $values]
            dict lappend stats pulse [list "min_pulse_width when [dict get $spec when] $edge" [llength $counts] \
                [tcl::mathop::+ 0 {*}$counts] [llength $counts]]
        }
        lappend timings [dict create pin $pin related_pin $pin timing_type min_pulse_width \
            timing_sense "" when [dict get $spec when] tables $tables]
    }

    # input capacitances
    set pins [dict create]
    dict for {pin spec} [dict get $context spec pins] {
        if {[dict get $spec direction] eq "input"} {
            lassign [result $cell,capacitance,$pin] rise fall
            dict set spec rise_capacitance $rise
            dict set spec fall_capacitance $fall
            dict set spec capacitance [expr {max($rise, $fall)}]
        }
        dict set pins $pin $spec
    }
    return [dict create cell $cell corner [dict get $context corner] area [dict get $context area] \
        pins $pins group [dict get $context spec group] attributes [dict get $context spec attributes] \
        timings $timings cases $cases stats $stats \
        part [dict get $context part]]
}

# one case dict a line, beside the library
proc gw::char::write_cases {path result command} {
    set lines [list "# Constraint and pulse results of every case of [dict get $result cell] at [dict get $result corner]" \
        "# Generated by $command"]
    foreach case [dict get $result cases] { lappend lines [list {*}$case] }
    gw::write_text $path "[join $lines \n]\n"
}

# A cell with no constraint or pulse table has an empty case file, which is
# accepted only when required is 0.
proc gw::char::read_cases {path {required 1}} {
    if {![file exists $path]} {
        gw::fail FILE "no case file $path (char writes it beside the library)"
    }
    set cases {}
    set number 0
    foreach line [split [gw::read_text $path] \n] {
        incr number
        if {[string trim $line] eq "" || [string index [string trim $line] 0] eq "#"} continue
        if {[catch {dict size $line}]} { gw::fail FORMAT "$path line $number: not a case entry" }
        foreach key {timing_type when edge test index_1 values} {
            if {![dict exists $line $key]} { gw::fail FORMAT "$path line $number: no $key" }
        }
        set values [concat {*}[dict get $line values]]
        set indexes [dict get $line index_1]
        if {[dict exists $line index_2]} { lappend indexes {*}[dict get $line index_2] }
        foreach value [concat $values $indexes] {
            if {![gw::is_number $value]} { gw::fail FORMAT "$path line $number: \"$value\" is not a number" }
        }
        lappend cases $line
    }
    if {[llength $cases] == 0 && $required} { gw::fail FORMAT "$path holds no case" }
    return $cases
}

# the one matching case table
proc gw::char::find_case {cases timing_type when edge test} {
    set found {}
    foreach case $cases {
        if {[dict get $case timing_type] eq $timing_type && [dict get $case when] eq $when
            && [dict get $case edge] eq $edge && [dict get $case test] eq $test} {
            lappend found $case
        }
    }
    if {[llength $found] != 1} {
        set name "$timing_type[expr {$when ne "" ? " when $when" : ""}] $edge $test"
        gw::fail CHECK "[llength $found] case tables for $name, expected one"
    }
    return [lindex $found 0]
}

# interpolated as the Liberty table is
proc gw::char::case_value {cases timing_type when edge test x {y ""}} {
    set table [dict filter [find_case $cases $timing_type $when $edge $test] key index_1 index_2 values]
    if {$y eq ""} { return [gw::table::lookup $table $x] }
    return [gw::table::lookup $table $x $y]
}

# part of the cell a result holds, empty for the whole cell
proc gw::char::result_part {result} {
    expr {[dict exists $result part] ? [dict get $result part] : {}}
}

# characterisation result of one cell
proc gw::char::read_result {path cell} {
    if {![file exists $path]} { gw::fail FILE "no characterisation result $path" }
    set result [gw::read_text $path]
    if {[catch {dict get $result timings}] || [catch {dict get $result cell} name] || $name ne $cell} {
        gw::fail FORMAT "$path is not the characterisation result of $cell"
    }
    return $result
}

# case, result and library files
proc gw::char::write_cell {folder context result library command {origin ""}} {
    set cell [dict get $result cell]
    write_cases [file join $folder $cell.cases] $result $command
    gw::write_text [file join $folder $cell.result] "[dict remove $result cases]\n"
    set arguments [list $context $result $library]
    if {$origin ne ""} { lappend arguments $origin }
    gw::write_text [file join $folder $cell.lib] [gw::liberty::cell_library {*}$arguments]
}

# cells with a result in the folder
proc gw::char::library_cells {folder} {
    lsort [lmap path [glob -nocomplain -directory $folder *.result] {file rootname [file tail $path]}]
}

# Clock gates go into a merged library of their own, because signoff judges
# their holds in a configuration of its own. The gates keep the kit's cell
# names and go into one of their own too, so that our flops can be read beside
# another library's gates. Every merged file is remade, so one whose cells
# are all left out of this call is removed rather than left from an earlier run.
proc gw::char::merge {folder corner name cells} {
    foreach file {gatewear gatewear_path gatewear_icg} { file delete [file join $folder ${file}_$corner.lib] }
    set files [dict create]
    foreach cell $cells {
        set result [read_result [file join $folder $cell.result] $cell]
        dict lappend files [merged_file $result $corner] [file join $folder $cell.lib]
    }
    set names [dict create gatewear_$corner.lib $name gatewear_path_$corner.lib [path_library $name] \
        gatewear_icg_$corner.lib [icg_library $name]]
    dict for {file paths} $files {
        gw::write_text [file join $folder $file] [gw::liberty::merge [dict get $names $file] $paths]
    }
}

# gatewear merge: with a folder, the cells named go into its merged files as
# char writes them; with -out, the Liberty files named go into one file.
proc gw::char::merge_command {options words} {
    if {[dict get $options folder] ne ""} {
        set corner [gw::corner_name [dict get $options corner]]
        merge [dict get $options folder] $corner [dict get $options name] $words
        return 0
    }
    if {[dict get $options out] eq ""} { gw::fail USAGE "option -out or -folder is required" }
    gw::write_text [dict get $options out] [gw::liberty::merge [dict get $options name] $words]
    return 0
}

# merged file that holds a cell
proc gw::char::merged_file {result corner} {
    if {[is_clock_gate $result]} { return gatewear_icg_$corner.lib }
    if {[dict size [dict get $result group]] == 0} { return gatewear_path_$corner.lib }
    return gatewear_$corner.lib
}

# Name of the clock-gate library beside a merged one (gatewear_tt: gatewear_icg_tt).
proc gw::char::icg_library {name} {
    if {![regsub {_([a-z]+)$} $name {_icg_\1} result]} { set result ${name}_icg }
    return $result
}

# Name of the gate library beside a merged one (gatewear_tt: gatewear_path_tt).
proc gw::char::path_library {name} {
    if {![regsub {_([a-z]+)$} $name {_path_\1} result]} { set result ${name}_path }
    return $result
}

# template or result of a clock gate
proc gw::char::is_clock_gate {spec} {
    dict exists $spec attributes clock_gating_integrated_cell
}
