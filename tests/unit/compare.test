package require tcltest 2
namespace import tcltest::*
set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path [file join $root tcl]
package require gatewear

set gatewear [file join $root bin gatewear]
set scratch [file join /tmp gwtest-[pid] compare]
file delete -force $scratch
file mkdir $scratch

# A result with a delay arc A to Y (timing 0), a setup from CLK to A (timing 1)
# and a pulse width of CLK when A (timing 2, one-dimensional).
proc stub {cell} {
    set delay [dict create index_1 {5 10} index_2 {1 2} values {{40 50} {100 110}}]
    set constraint [dict create index_1 {5 10} index_2 {5 10} values {{10 20} {30 40}}]
    set pulse [dict create index_1 {5 10} values {30 35}]
    dict create cell $cell corner tt pins {A {direction input rise_capacitance 0.5 fall_capacitance 0.5 capacitance 0.5}
        Y {direction output}} timings [list \
        [dict create pin Y related_pin A timing_type combinational timing_sense negative_unate when "" \
            tables [dict create cell_rise $delay cell_fall $delay rise_transition $delay fall_transition $delay]] \
        [dict create pin A related_pin CLK timing_type setup_rising timing_sense "" when "" \
            tables [dict create rise_constraint $constraint fall_constraint $constraint]] \
        [dict create pin CLK related_pin CLK timing_type min_pulse_width timing_sense "" when A \
            tables [dict create rise_constraint $pulse]]]
}

# The result with one entry set: timing number, table, row and column (empty
# for a one-dimensional table).
proc entry {result number table row column value} {
    set timings [dict get $result timings]
    set timing [lindex $timings $number]
    set values [dict get $timing tables $table values]
    lset values {*}[expr {$column eq "" ? $row : [list $row $column]}] $value
    dict set timing tables $table values $values
    lset timings $number $timing
    dict replace $result timings $timings
}

# The result with one key of a timing set, or removed when no value is given.
proc timing {result number key args} {
    set timings [dict get $result timings]
    set timing [lindex $timings $number]
    if {[llength $args]} {
        dict set timing {*}$key [lindex $args 0]
    } else {
        dict unset timing {*}$key
    }
    lset timings $number $timing
    dict replace $result timings $timings
}

# Writes the results into NAME/before/tt and NAME/after/tt and compares the
# two folders, as {status lines}.
proc compare {name before after {cells ""}} {
    foreach side {before after} results [list $before $after] {
        file mkdir [file join $::scratch $name $side tt]
        foreach result $results {
            gw::write_text [file join $::scratch $name $side tt [dict get $result cell].result] "$result\n"
        }
    }
    gw::compare::run [file join $::scratch $name before] [file join $::scratch $name after] "" $cells
}

# status and the lines that match a pattern
proc found {outcome pattern} {
    lassign $outcome status lines
    list $status {*}[lsearch -all -inline $lines $pattern]
}

set cell [stub nokit_cell]

test compare-identical {identical folders pass with nothing beyond the limits} -body {
    found [compare identical [list $cell [stub nokit_other]] [list $cell [stub nokit_other]]] {compare *}
} -result {0 {compare tt: 14 tables, 52 entries and 6 capacitances, 0 beyond the limits}}

test compare-constraint-limit {a constraint 0.2501 ps off fails, one 0.2499 ps off passes} -body {
    list [found [compare constraint_out [list $cell] [list [entry $cell 1 rise_constraint 1 0 30.2501]]] {nokit_cell CLK*}] \
        [lindex [compare constraint_in [list $cell] [list [entry $cell 1 rise_constraint 1 0 29.7501]]] 0]
} -result {{1 {nokit_cell CLK to A setup_rising rise_constraint at 10 ps data and 5 ps clock: 30.0000 to 30.2501 ps (+0.2501 ps)}} 0}

test compare-pulse-limit {a one-dimensional pulse width 0.2501 ps off fails naming its slew} -body {
    found [compare pulse_out [list $cell] [list [entry $cell 2 rise_constraint 1 "" 34.7499]]] {nokit_cell CLK*}
} -result {1 {nokit_cell CLK to CLK min_pulse_width when A rise_constraint at 10 ps: 35.0000 to 34.7499 ps (-0.2501 ps)}}

test compare-delay-limits {a delay fails only past both 0.25 ps and 0.5 %, each just past} -body {
    # 100 ps: 0.5 % is 0.5 ps; 40 ps: 0.5 % is 0.2 ps
    lmap {row value} {1 100.4999 0 40.2499 1 100.5001 0 40.2501} {
        lindex [compare delay_$row$value [list $cell] [list [entry $cell 0 cell_rise $row 0 $value]]] 0
    }
} -result {0 0 1 1}

test compare-delay-line {a delay past its limits is named with its slew, load and share} -body {
    found [compare delay_line [list $cell] [list [entry $cell 0 fall_transition 1 1 109.4]]] {nokit_cell A*}
} -result {1 {nokit_cell A to Y combinational fall_transition at 10 ps and 2 fF: 110.0000 to 109.4000 ps (-0.6000 ps, -0.545 %)}}

# two entries apart by 1 and 2 ps, in either place and in either order of the folders
set low_first [entry [entry $cell 1 rise_constraint 0 0 11] 1 rise_constraint 1 1 38]
set high_first [entry [entry $cell 1 rise_constraint 0 0 8] 1 rise_constraint 1 1 41]

test compare-largest-orders {the largest difference is named the same whatever the order} -body {
    set pattern {  largest constraint*}
    list [found [compare largest_1 [list $cell] [list $low_first]] $pattern] \
        [found [compare largest_2 [list $low_first] [list $cell]] $pattern] \
        [found [compare largest_3 [list $cell] [list $high_first]] $pattern] \
        [found [compare largest_4 [list $high_first] [list $cell]] $pattern]
} -result {{1 {  largest constraint difference in CLK to A setup_rising rise_constraint at 10 ps data and 10 ps clock: 40.0000 to 38.0000 ps (-2.0000 ps)}} {1 {  largest constraint difference in CLK to A setup_rising rise_constraint at 10 ps data and 10 ps clock: 38.0000 to 40.0000 ps (+2.0000 ps)}} {1 {  largest constraint difference in CLK to A setup_rising rise_constraint at 5 ps data and 5 ps clock: 10.0000 to 8.0000 ps (-2.0000 ps)}} {1 {  largest constraint difference in CLK to A setup_rising rise_constraint at 5 ps data and 5 ps clock: 8.0000 to 10.0000 ps (+2.0000 ps)}}}

test compare-table-summary {a table with more than three failing entries gets one line naming its largest, in either place} -body {
    set many [entry [entry $cell 0 cell_rise 0 1 51] 0 cell_rise 1 0 101]
    lmap {first last} {43 114 44 113} {
        lindex [found [compare summary_$first [list $cell] [list [entry [entry $many 0 cell_rise 0 0 $first] 0 cell_rise 1 1 $last]]] \
            {nokit_cell A*}] 1
    }
} -result {{nokit_cell A to Y combinational cell_rise: 4 entries beyond the limits, the largest at 10 ps and 2 fF: 110.0000 to 114.0000 ps (+4.0000 ps, +3.636 %)} {nokit_cell A to Y combinational cell_rise: 4 entries beyond the limits, the largest at 5 ps and 1 fF: 40.0000 to 44.0000 ps (+4.0000 ps, +10.000 %)}}

test compare-missing-table {a table on one side only fails, in either order} -body {
    set less [timing $cell 0 {tables cell_fall}]
    list [found [compare table_1 [list $cell] [list $less]] {nokit_cell A*}] \
        [found [compare table_2 [list $less] [list $cell]] {nokit_cell A*}]
} -result {{1 {nokit_cell A to Y combinational cell_fall: in the before library only}} {1 {nokit_cell A to Y combinational cell_fall: in the after library only}}}

test compare-missing-timing {a timing on one side only fails} -body {
    set less [dict replace $cell timings [lrange [dict get $cell timings] 0 1]]
    found [compare timing [list $less] [list $cell]] {nokit_cell CLK*}
} -result {1 {nokit_cell CLK to CLK min_pulse_width when A: in the after library only}}

test compare-other-when {a pulse width under another when is two timings on one side each} -body {
    found [compare when [list $cell] [list [timing $cell 2 when !A]]] {nokit_cell CLK*}
} -result {1 {nokit_cell CLK to CLK min_pulse_width when A: in the before library only} {nokit_cell CLK to CLK min_pulse_width when !A: in the after library only}}

test compare-twice {a key held by two timings fails rather than pick one} -body {
    set twice [dict replace $cell timings [concat [dict get $cell timings] [lrange [dict get $cell timings] 1 1]]]
    found [compare twice [list $cell] [list $twice]] {nokit_cell CLK*}
} -result {1 {nokit_cell CLK to A setup_rising: two timings in the after library, so neither is compared}}

test compare-sense {an arc of another timing sense fails} -body {
    found [compare sense [list $cell] [list [timing $cell 0 timing_sense positive_unate]]] {nokit_cell A*}
} -result {1 {nokit_cell A to Y combinational: timing_sense "negative_unate" before, "positive_unate" after}}

test compare-cell-one-side {a cell on one side only fails} -body {
    found [compare cell_one_side [list $cell [stub nokit_other]] [list $cell]] {nokit_other*}
} -result [list 1 "nokit_other: in the before library only ([file join $scratch cell_one_side before tt])"]

test compare-garbled {values NaN and x fail naming their entries} -body {
    set garbled [entry [entry $cell 0 cell_rise 0 1 NaN] 1 fall_constraint 0 0 x]
    found [compare garbled [list $cell] [list $garbled]] {nokit_cell*}
} -result {1 {nokit_cell A to Y combinational cell_rise at 5 ps and 2 fF: "50" before and "NaN" after, not both numbers} {nokit_cell CLK to A setup_rising fall_constraint at 5 ps data and 5 ps clock: "10" before and "x" after, not both numbers} {nokit_cell: 7 tables, 26 entries and 3 capacitances, 2 beyond the limits}}

test compare-index {another index_2, a garbled index and a short row fail naming the table} -body {
    set other [timing $cell 0 {tables cell_rise index_2} {1 2.5}]
    set garbled [timing $cell 0 {tables cell_rise index_1} {5 x}]
    set short [timing $cell 0 {tables cell_rise values} {{40 50} {100}}]
    lmap {name result} [list other $other garbled $garbled short $short] {
        found [compare index_$name [list $cell] [list $result]] {nokit_cell A*}
    }
} -result {{1 {nokit_cell A to Y combinational cell_rise: index_2 {1 2} before, {1 2.5} after}} {1 {nokit_cell A to Y combinational cell_rise: index_1 holds "x", not a number in the after library}} {1 {nokit_cell A to Y combinational cell_rise: values do not fit index_1 and index_2 in the after library}}}

test compare-unknown-table {a table we hold no limit for fails} -body {
    set extra [timing $cell 0 {tables retaining_rise} [dict get [lindex [dict get $cell timings] 0] tables cell_rise]]
    found [compare unknown [list $extra] [list $extra]] {nokit_cell A*}
} -result {1 {nokit_cell A to Y combinational retaining_rise: no limit is set for a table of this name}}

test compare-capacitance {a pin capacitance just past 0.5 % off fails, one just within passes} -body {
    lmap value {0.502501 0.502499} {
        set pins [dict get $cell pins]
        dict set pins A rise_capacitance $value
        lindex [compare capacitance_$value [list $cell] [list [dict replace $cell pins $pins]]] 0
    }
} -result {1 0}

test compare-capacitance-missing {a capacitance on one side only or garbled fails} -body {
    set less [dict replace $cell pins [dict remove [dict get $cell pins] A]]
    list [found [compare capacitance_less [list $cell] [list $less]] {nokit_cell pin A rise*}] \
        [found [compare capacitance_garbled [list $cell] [list [dict replace $cell pins {A {rise_capacitance x}}]]] {nokit_cell pin A rise*}]
} -result {{1 {nokit_cell pin A rise_capacitance: in the before library only}} {1 {nokit_cell pin A rise_capacitance: "0.5" before and "x" after, not both numbers}}}

test compare-garbled-file {a result that cannot be read fails, and the other cells are still compared} -body {
    compare garbled_file [list $cell [stub nokit_other]] [list $cell [stub nokit_other]]
    gw::write_text [file join $scratch garbled_file after tt nokit_cell.result] "cell nokit_cell timings {{pin Y}} pins {}\n"
    found [gw::compare::run [file join $scratch garbled_file before] [file join $scratch garbled_file after] "" ""] {nokit_*}
} -result [list 1 "nokit_cell: [file join $scratch garbled_file after tt nokit_cell.result] holds a timing or pin that cannot be read" \
    {nokit_other: 7 tables, 26 entries and 3 capacitances, 0 beyond the limits}]

test compare-cells {with a cell list only its cells are compared, and a cell in neither folder fails} -body {
    gw::write_text [file join $scratch list.txt] "nokit_cell\n"
    gw::write_text [file join $scratch wrong.txt] "nokit_missing\n"
    list [found [compare cells [list $cell] [list $cell [stub nokit_other]] [file join $scratch list.txt]] {compare *}] \
        [catch {compare cells [list $cell] [list $cell] [file join $scratch wrong.txt]} message] \
        [string map [list $scratch/ ""] $message]
} -result {{0 {compare tt: 7 tables, 26 entries and 3 capacitances, 0 beyond the limits}} 1 {nokit_missing of wrong.txt has no characterisation result in cells/before/tt or cells/after/tt}}

# Runs the command and returns its exit code and its last line.
proc run_command {args} {
    set code 0
    if {[catch {exec tclsh $::gatewear compare {*}$args 2>@1} output options]} {
        set error [dict get $options -errorcode]
        set code [expr {[lindex $error 0] eq "CHILDSTATUS" ? [lindex $error 2] : "not run: $output"}]
        regsub {\n?child process exited abnormally$} $output "" output
    }
    list $code [lindex [split [string trim $output] \n] end]
}

test compare-command {the command exits 0 when alike, 1 past a limit or on a missing folder, 2 on a usage error} -body {
    set folder [file join $scratch identical before]
    set other [file join $scratch constraint_out]
    list [run_command -before $folder -after $folder] \
        [run_command -before [file join $other before] -after [file join $other after] -corner TT] \
        [lindex [run_command -before $folder -after [file join $scratch nokit]] 0] \
        [run_command -before $folder] \
        [lindex [run_command -before $folder -after $folder -corner nokit] 0]
} -result {{0 {compare tt: 14 tables, 52 entries and 6 capacitances, 0 beyond the limits}} {1 {compare tt: 7 tables, 26 entries and 3 capacitances, 1 beyond the limits}} 1 {2 {gatewear compare: option -after is required}} 1}

file delete -force $scratch
catch {file delete [file dirname $scratch]}
cleanupTests
