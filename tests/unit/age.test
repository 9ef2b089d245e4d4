package require tcltest 2
namespace import tcltest::*
set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path [file join $root tcl]
package require gatewear

set gatewear [file join $root bin gatewear]
set scratch [file join /tmp gwtest-[pid] age]
file delete -force $scratch
file mkdir $scratch

set latch DHLx2_ASAP7_75t_R
set flop DFFHQNx1_ASAP7_75t_R
set latch_pmos {M9 M10 M11 M12 M13 M14 M15 M16 M17}
set flop_pmos {M12 M13 M14 M15 M16 M17 M18 M19 M20 M21 M22 M23}

# shift file lines for a cell, every PMOS at the same value
proc shift_lines {cell devices value} {
    lmap device $devices { string cat "shift $cell/$device $value" }
}

proc write_file {name text} {
    set path [file join $::scratch $name]
    gw::write_text $path $text
    return $path
}

# A fresh library of one or both sample cells whose every table holds 10 ps
# on the kit's grid, in the form char writes. Nothing in it was simulated.
proc fake_library {name cells} {
    set folder [file join $::scratch $name tt]
    foreach cell $cells {
        set context [gw::char::context $cell tt]
        set spec [dict get $context spec]
        set timings {}
        set cases {}
        foreach arc [dict get $spec delays] {
            set tables {}
            foreach quantity {cell_rise cell_fall rise_transition fall_transition} {
                lassign [gw::char::kit_index $context [dict get $arc pin] [dict get $arc related_pin] \
                    [dict get $arc type] $quantity] slews loads
                dict set tables $quantity [dict create index_1 $slews index_2 $loads \
                    values [lrepeat [llength $slews] [lrepeat [llength $loads] 10.0]]]
            }
            lappend timings [dict create pin [dict get $arc pin] related_pin [dict get $arc related_pin] \
                timing_type [dict get $arc type] when "" tables $tables]
        }
        foreach constraint [dict get $spec constraints] {
            foreach edge {rise fall} {
                lassign [gw::char::kit_index $context [dict get $constraint pin] \
                    [dict get $constraint related_pin] [dict get $constraint type] ${edge}_constraint] first second
                foreach case [dict get $constraint $edge] {
                    lappend cases [dict create timing_type [dict get $constraint type] when "" edge $edge \
                        test [dict get $case test] index_1 $first index_2 $second \
                        values [lrepeat [llength $first] [lrepeat [llength $second] 10.0]]]
                }
            }
        }
        foreach pulse [dict get $spec pulses] {
            foreach edge {rise fall} {
                if {![dict exists $pulse $edge]} continue
                set pin [dict get $pulse pin]
                lassign [gw::char::kit_index $context $pin $pin min_pulse_width ${edge}_constraint \
                    [dict get $pulse when]] slews
                lappend cases [dict create timing_type min_pulse_width when [dict get $pulse when] \
                    edge $edge test pulse index_1 $slews values [lrepeat [llength $slews] 10.0]]
            }
        }
        gw::write_text [file join $folder $cell.result] "[dict create cell $cell timings $timings]\n"
        gw::write_text [file join $folder $cell.cases] "[join [lmap case $cases {list {*}$case}] \n]\n"
    }
    return [file join $::scratch $name]
}

# Runs gatewear age into its own out and build folders; returns {exit_code stderr}.
proc run_age {name library shifts args} {
    set folder [file join $::scratch $name]
    set errors [file join $folder stderr.txt]
    file mkdir $folder
    set command [list tclsh $::gatewear age -lib $library -shifts $shifts -out [file join $folder out] \
        -build [file join $folder build] {*}$args]
    set code 0
    if {[catch {exec {*}$command 2> $errors} output options]} {
        set error [dict get $options -errorcode]
        set code [expr {[lindex $error 0] eq "CHILDSTATUS" ? [lindex $error 2] : "not run: $output"}]
    }
    return [list $code [string map [list $::scratch/ ""] [string trim [gw::read_text $errors]]]]
}

gw::deck::init [file join $scratch build] tt
set both [fake_library both [list $latch $flop]]
set good [concat [shift_lines $latch $latch_pmos 2.7e-02] [shift_lines $flop $flop_pmos 2.7e-02]]

# aged netlist
test age-netlist-every-pmos {every PMOS gate gets its own source, and NMOS lines stay as they were} -body {
    set prepared [gw::netlist::prepare $flop]
    set shifts {}
    foreach device $flop_pmos { dict set shifts $device 0.027 }
    set aged [split [gw::netlist::aged $prepared $shifts] \n]
    set sources [lsearch -all -inline -regexp $aged {^Vnbti_}]
    set nmos_before [lsearch -all -inline -regexp [split [dict get $prepared text] \n] {nmos_rvt}]
    set nmos_after [lsearch -all -inline -regexp $aged {nmos_rvt}]
    list [llength $sources] [expr {$nmos_before eq $nmos_after}] \
        [lsearch -inline -regexp $aged {^NM12 }] [lsearch -inline $aged {Vnbti_M12 *}]
} -result {12 1 {NM12 VDD M12_gate_aged N_M12_s VDD pmos_rvt L=2e-08 nfin=2 $X=0.071 $Y=0.189} {Vnbti_M12 M12_gate_aged N_M12_g DC 2.700000e-02}}

test age-netlist-own-values {each PMOS gets its own shift, not the first or the largest} -body {
    set prepared [gw::netlist::prepare $latch]
    set shifts {}
    foreach device $latch_pmos value {0.001 0.002 0.003 0.004 0.005 0.006 0.007 0.008 0.009} {
        dict set shifts $device $value
    }
    lmap line [lsearch -all -inline -regexp [split [gw::netlist::aged $prepared $shifts] \n] {^Vnbti_}] {
        list [string range [lindex $line 0] 6 end] [lindex $line end]
    }
} -result {{M9 1.000000e-03} {M10 2.000000e-03} {M11 3.000000e-03} {M12 4.000000e-03} {M13 5.000000e-03} {M14 6.000000e-03} {M15 7.000000e-03} {M16 8.000000e-03} {M17 9.000000e-03}}

test age-netlist-missing-pmos {a PMOS without a shift fails naming cell and device} -body {
    set shifts {}
    foreach device [lrange $latch_pmos 0 end-1] { dict set shifts $device 0.027 }
    gw::netlist::aged [gw::netlist::prepare $latch] $shifts
} -returnCodes error -result {DHLx2_ASAP7_75t_R: no shift for PMOS M17}

test age-netlist-nmos {a shift keyed to an NMOS fails naming it} -body {
    set shifts {}
    foreach device $flop_pmos { dict set shifts $device 0.027 }
    dict set shifts M9 0.027
    gw::netlist::aged [gw::netlist::prepare $flop] $shifts
} -returnCodes error -result {DFFHQNx1_ASAP7_75t_R has no PMOS M9, but a shift is given for it}

test age-netlist-negative {a shift just below zero fails, zero itself is accepted} -body {
    set shifts {}
    foreach device $latch_pmos { dict set shifts $device 0.0 }
    set zero [llength [lsearch -all [split [gw::netlist::aged [gw::netlist::prepare $latch] $shifts] \n] Vnbti_*]]
    dict set shifts M12 -1e-9
    list $zero [catch {gw::netlist::aged [gw::netlist::prepare $latch] $shifts} message] $message
} -result {9 1 {DHLx2_ASAP7_75t_R/M12: the shift '-1e-9' is not a number of volts at or above zero}}

# seeds of the aged search
test age-seeded-plane {inside the table the guess adds the plane of the neighbours' shifts} -body {
    set fresh {{10 12 15} {11 14 18} {13 17 22}}
    set aged  {{11 12.5 0} {12.5 0 0} {0 0 0}}
    # 14 + (12.5 - 11) + (12.5 - 12) - (11 - 10)
    gw::age::seeded $fresh $aged 1 1
} -result 15.0

test age-seeded-edges {the first point starts from fresh, the first row from the left, the first column from above} -body {
    set fresh {{10 12 15} {11 14 18} {13 17 22}}
    set aged  {{11 12.5 0} {12.5 0 0} {0 0 0}}
    list [gw::age::seeded $fresh $aged 0 0] [gw::age::seeded $fresh $aged 0 2] [gw::age::seeded $fresh $aged 2 0]
} -result {10 15.5 14.5}

# summary of the ageing report
proc summary_of {before after} {
    set fresh [dict create cell nokit_cell timings [list [dict create pin Q related_pin CLK \
        timing_type rising_edge when "" tables [dict create cell_rise \
            [dict create index_1 {5 10} index_2 {1 2} values $before]]]]]
    set aged [dict create cell nokit_cell timings [list [dict create pin Q related_pin CLK \
        timing_type rising_edge when "" tables [dict create cell_rise \
            [dict create index_1 {5 10} index_2 {1 2} values $after]]]]]
    gw::age::summary $fresh $aged
}

test age-summary-increase {median, least and greatest increase, and the greatest in percent} -body {
    # increases 1.5, -1, 4, 3: median 2.25, least -1, greatest 4; in percent
    # 15, -5, 10, 6, so the greatest percentage sits elsewhere than the greatest increase
    summary_of {{10.0 20.0} {40.0 50.0}} {{11.5 19.0} {44.0 53.0}}
} -result {{nokit_cell {CLK to Q rising_edge} cell_rise 2.25 -1.0 4.0 15.0}}

test age-summary-increase-reversed {the same entries in the other order give the same figures} -body {
    summary_of {{50.0 40.0} {20.0 10.0}} {{53.0 44.0} {19.0 11.5}}
} -result {{nokit_cell {CLK to Q rising_edge} cell_rise 2.25 -1.0 4.0 15.0}}

test age-summary-constraint {a constraint table gets no percentage} -body {
    set fresh [dict create cell nokit_cell timings [list [dict create pin D related_pin CLK \
        timing_type setup_rising when "" tables [dict create rise_constraint \
            [dict create index_1 {5 10} index_2 {5 10} values {{0.0 2.0} {-3.0 1.0}}]]]]]
    set aged [dict create cell nokit_cell timings [list [dict create pin D related_pin CLK \
        timing_type setup_rising when "" tables [dict create rise_constraint \
            [dict create index_1 {5 10} index_2 {5 10} values {{0.5 2.0} {-2.0 1.25}}]]]]]
    gw::age::summary $fresh $aged
} -result {{nokit_cell {CLK to D setup_rising} rise_constraint 0.375 0.0 1.0 {}}}

test age-context-aged-netlist {a context with shifts runs on the aged netlist, one without on the kit's} -body {
    set shifts {}
    foreach device $latch_pmos { dict set shifts $device 0.027 }
    set fresh [gw::char::context $latch tt]
    set aged [gw::char::context $latch tt $shifts]
    list [expr {[dict get $fresh netlist_file] ne [dict get $aged netlist_file]}] \
        [regexp -all -line {^Vnbti_} [gw::read_text [dict get $fresh netlist_file]]] \
        [regexp -all -line {^Vnbti_} [gw::read_text [dict get $aged netlist_file]]]
} -result {1 0 9}

test age-summary-missing-table {an aged arc without a table the fresh one has fails} -body {
    set table {index_1 {5 10} index_2 {1 2} values {{10.0 20.0} {40.0 50.0}}}
    set fresh [dict create cell nokit_cell timings [list [dict create pin Q related_pin CLK \
        timing_type rising_edge when "" tables [dict create cell_rise $table cell_fall $table]]]]
    set aged [dict create cell nokit_cell timings [list [dict create pin Q related_pin CLK \
        timing_type rising_edge when "" tables [dict create cell_rise $table]]]]
    gw::age::summary $fresh $aged
} -returnCodes error -result {nokit_cell CLK to Q rising_edge: the aged library has no cell_fall}

test age-fresh-case-grid {a fresh case table on another grid than the kit's fails} -body {
    set cases [list [dict create timing_type setup_rising when "" edge rise test flop_setup \
        index_1 {5 10} index_2 {5 20} values {{1 2} {3 4}}]]
    gw::age::fresh_case nokit_cell $cases setup_rising "" rise flop_setup {5 10} {5 10}
} -returnCodes error -result {nokit_cell: the fresh case table of setup_rising rise flop_setup lies on another grid than the kit's}

# the command: inputs that must stop it before any run
test age-fresh-case-missing {a case the fresh case file lacks fails naming the cell and case} -body {
    set cases [list [dict create timing_type setup_rising when "" edge rise test flop_setup \
        index_1 {5 10} index_2 {5 10} values {{1 2} {3 4}}]]
    gw::age::fresh_case nokit_cell $cases setup_rising "" fall flop_setup {5 10} {5 10}
} -returnCodes error -result {nokit_cell: 0 case tables for setup_rising fall flop_setup, expected one in the fresh case file}

test age-cli-missing-cell {a library cell with no shift in the file fails naming the cell} -body {
    run_age missing_cell $both [write_file missing_cell.tcl "corner tt\n[join [shift_lines $latch $latch_pmos 0.027] \n]\n"]
} -result {1 {gatewear age: DFFHQNx1_ASAP7_75t_R: the shift file missing_cell.tcl holds no shift for any of its PMOS}}

test age-cli-missing-pmos {one PMOS of one cell without a shift fails naming cell and device} -body {
    set lines [lsearch -all -inline -not $good "shift $flop/M23 *"]
    run_age missing_pmos $both [write_file missing_pmos.tcl "[join $lines \n]\n"]
} -result {1 {gatewear age: DFFHQNx1_ASAP7_75t_R: no shift for PMOS M23}}

test age-cli-device-name-only {shifts of one cell keyed by device name alone reach no other cell} -body {
    # The failing case of the first design review: the latch's M9 to M17 given
    # to the flop, whose M9 to M11 are NMOS and whose M18 to M23 would stay fresh.
    set lines [concat [shift_lines $latch $latch_pmos 0.027] [shift_lines $flop $latch_pmos 0.027]]
    run_age device_name $both [write_file device_name.tcl "[join $lines \n]\n"]
} -result {1 {gatewear age: DFFHQNx1_ASAP7_75t_R: no shift for PMOS M18, M19, M20, M21, M22, M23}}

test age-cli-nmos-key {a full set of PMOS shifts plus one keyed to an NMOS fails naming it} -body {
    set lines [concat $good [list "shift $flop/M9 0.027"]]
    run_age nmos_key $both [write_file nmos_key.tcl "[join $lines \n]\n"]
} -result {1 {gatewear age: DFFHQNx1_ASAP7_75t_R has no PMOS M9, but a shift is given for it}}

foreach {name value} {nan NaN empty "" unit 27mV} {
    test age-cli-value-$name "a shift of '$value' fails naming the file and line" -body {
        set lines $good
        lset lines 3 [string trim "shift $latch/M12 $value"]
        run_age value_$name $both [write_file value_$name.tcl "[join $lines \n]\n"]
    } -result [list 1 "gatewear age: value_$name.tcl line 4 cannot be read: '[string trim "shift $latch/M12 $value"]'"]
}

test age-cli-garbled {a garbled shift file fails naming the file and line} -body {
    run_age garbled $both [write_file garbled.tcl "corner tt\nshifts {M12 0.027 M13 0.027}\n"]
} -result {1 {gatewear age: garbled.tcl line 2 cannot be read: 'shifts {M12 0.027 M13 0.027}'}}

test age-cli-no-file {a shift file that does not exist fails naming it} -body {
    run_age no_file $both [file join $scratch nokit_shifts.tcl]
} -result {1 {gatewear age: shift file nokit_shifts.tcl does not exist}}

test age-cli-corner {shifts made at another corner fail naming both} -body {
    run_age corner $both [write_file corner.tcl "corner ss\n[join $good \n]\n"]
} -result {1 {gatewear age: corner.tcl holds shifts for corner ss, the library is at tt}}

test age-cli-cells-part {a cell list that names a part of a cell fails} -body {
    run_age cells_part $both [write_file cells_part.tcl "[join $good \n]\n"] \
        -cells [write_file cells_part.txt "$flop {CLK to QN}\n"]
} -result {2 {gatewear age: cells_part.txt names a part of DFFHQNx1_ASAP7_75t_R; give whole cells}}

test age-cli-cells-missing {a listed cell with no fresh result fails naming it} -body {
    run_age cells_missing $both [write_file cells_missing.tcl "[join $good \n]\n"] \
        -cells [write_file cells_missing.txt "$flop\nDFFLQx4_ASAP7_75t_R\n"]
} -result {1 {gatewear age: DFFLQx4_ASAP7_75t_R of cells_missing.txt has no characterisation result in both/tt}}

test age-cli-out-is-lib {an out folder that is the fresh library fails} -body {
    set folder [file join $scratch out_is_lib]
    file mkdir $folder
    set code [catch {exec tclsh $gatewear age -lib $both -shifts [write_file out_is_lib.tcl "[join $good \n]\n"] \
        -out $both -build [file join $folder build] 2> [file join $folder stderr.txt]}]
    list $code [string trim [gw::read_text [file join $folder stderr.txt]]]
} -result {1 {gatewear age: -out must not be the fresh library folder}}

test age-cli-unseen-missing {an extra shift set that does not exist fails naming it} -body {
    run_age unseen_missing $both [write_file unseen_missing.tcl "[join $good \n]\n"] \
        -unseen [file join $scratch nokit_set.tcl]
} -result {1 {gatewear age: shift file nokit_set.tcl does not exist}}

test age-cli-unseen-short {an extra shift set without one PMOS fails naming the set, cell and device} -body {
    set lines [lsearch -all -inline -not $good "shift $latch/M13 *"]
    run_age unseen_short $both [write_file unseen_short_base.tcl "[join $good \n]\n"] \
        -unseen [write_file short_set.tcl "[join $lines \n]\n"]
} -result {1 {gatewear age: shift set short_set: DHLx2_ASAP7_75t_R: no shift for PMOS M13}}

test age-cli-unseen-same-name {two shift sets of one name fail} -body {
    file mkdir [file join $scratch other]
    set first [write_file same.tcl "[join $good \n]\n"]
    set second [write_file [file join other same.tcl] "[join $good \n]\n"]
    run_age same_name $both [write_file same_base.tcl "[join $good \n]\n"] -unseen [list $first $second]
} -result {2 {gatewear age: two shift sets are named same}}

test age-cli-unseen-points-other-cell {a shift set with points of a cell that the run does not age fails naming both} -body {
    set set [concat [shift_lines DFFLQx4_ASAP7_75t_R {M17} 2.7e-02] [list "point DFFLQx4_ASAP7_75t_R CLK Q 81.6 117.53"]]
    run_age points_other $both [write_file points_base.tcl "[join $good \n]\n"] \
        -unseen [write_file uneven_other.tcl "[join $set \n]\n"]
} -result {2 {gatewear age: the shift set uneven_other names points of DFFLQx4_ASAP7_75t_R, which this run does not age}}

test age-cli-unseen-points-other-arc {a shift set with a point on an arc the cell does not have fails naming it} -body {
    set set [concat [shift_lines $flop $flop_pmos 2.7e-02] [list "point $flop D QN 81.6 11.5"]]
    run_age points_arc $both [write_file points_arc_base.tcl "[join $good \n]\n"] \
        -unseen [write_file uneven_arc.tcl "[join $set \n]\n"]
} -result {1 {gatewear age: shift set uneven_arc names a point of DFFHQNx1_ASAP7_75t_R on D to QN, which is not one of its delay arcs}}

test age-cli-no-library {a library folder with no characterised corner fails naming it} -body {
    file mkdir [file join $scratch empty_library]
    run_age no_library [file join $scratch empty_library] [write_file no_library.tcl "[join $good \n]\n"]
} -result {1 {gatewear age: empty_library holds no characterised corner}}

# A stand-in ngspice that fails every run, so that the command fails part way
# through its runs. What was in the out folder must stay as it was.
test age-cli-failed-runs-keep-out {runs that fail leave the out folder as it was} -body {
    set bin [file join $scratch fake_bin]
    gw::write_text [file join $bin ngspice] "#!/bin/sh\necho 'Error: nokit stand-in'\nexit 1\n"
    file attributes [file join $bin ngspice] -permissions 0755
    set library [fake_library one_cell [list $latch]]
    set old [file join $scratch failed_runs out tt $latch.lib]
    gw::write_text $old "library (older) {}\n"
    set shifts [write_file failed_runs.tcl "[join [shift_lines $latch $latch_pmos 0.027] \n]\n"]
    set saved $::env(PATH)
    set ::env(PATH) "$bin:$saved"
    try {
        lassign [run_age failed_runs $library $shifts -jobs 1] code
    } finally {
        set ::env(PATH) $saved
    }
    list $code [gw::read_text $old] [glob -nocomplain -tails -directory [file join $scratch failed_runs out] *] \
        [file exists [file join $scratch failed_runs build aged tt $latch.sp]]
} -result {1 {library (older) {}
} tt 1}

file delete -force $scratch
test age-report-pipe {an arc whose condition holds a | keeps the table's columns} -body {
    set text [gw::age::report [list {ICGx2_ASAP7_75t_R {CLK to CLK min_pulse_width when ENA | SE} fall_constraint 2.75 -3 6 ""}] \
        "gatewear age" abc1234]
    set row [lindex [lsearch -all -inline [split $text \n] {| ICGx2 *}] 0]
    llength [regexp -all -inline {(?:^|[^\\])\|} $row]
} -result 8

cleanupTests
