package require tcltest 2
namespace import tcltest::*
set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path [file join $root tcl]
package require gatewear

# Every case here must fail while the inputs are read, before the pool starts.
# A cell that is in the kit Liberty but missing from the netlist would need a new
# template in cells/, so that case is covered by netlist-missing-kit in netlist.test.

set gatewear [file join $root bin gatewear]
set scratch [file join /tmp gwtest-[pid] cli]
file delete -force $scratch
file mkdir $scratch

# Runs gatewear char in its own out and build folders and returns {exit_code stderr}.
proc run_char {name cells corner args} {
    set folder [file join $::scratch $name]
    file mkdir $folder
    set errors [file join $folder stderr.txt]
    set command [list tclsh $::gatewear char -cells $cells -corner $corner \
        -out [file join $folder out] -build [file join $folder build] {*}$args]
    if {[info exists ::flow_home]} { set command [list env FLOW_HOME=$::flow_home {*}$command] }
    set code 0
    if {[catch {exec {*}$command 2> $errors} output options]} {
        set error [dict get $options -errorcode]
        set code [expr {[lindex $error 0] eq "CHILDSTATUS" ? [lindex $error 2] : "not run: $output"}]
    }
    return [list $code [string trim [gw::read_text $errors]]]
}

proc liberty_files {name} {
    set found {}
    set folders [list [file join $::scratch $name out]]
    while {[llength $folders]} {
        set folders [lassign $folders folder]
        lappend found {*}[glob -nocomplain -types f -directory $folder *.lib]
        lappend folders {*}[glob -nocomplain -types d -directory $folder *]
    }
    return $found
}

proc cells_file {name lines} {
    set path [file join $::scratch $name.txt]
    gw::write_text $path "[join $lines \n]\n"
    return $path
}

# kit tree whose SEQ TT header has its time_unit line garbled
proc garbled_flow {} {
    set real [gw::kit::library_file TT]
    set lines {}
    set number 0
    set garbled 0
    foreach line [split [gw::read_text $real] \n] {
        incr number
        if {[regexp {^\s*cell\s*\(} $line]} break
        if {[regexp {^\s*time_unit\s*:} $line]} {
            set line [string map {: ""} $line]
            set garbled $number
        }
        lappend lines $line
    }
    lappend lines "\}"
    set flow [file join $::scratch flow]
    set library [file join $flow platforms asap7 lib NLDM [file tail $real]]
    gw::write_text $library "[join $lines \n]\n"
    set lef [file join $::env(FLOW_HOME) platforms asap7 lef asap7sc7p5t_28_R_1x_220121a.lef]
    file mkdir [file join $flow platforms asap7 lef]
    file link -symbolic [file join $flow platforms asap7 lef [file tail $lef]] $lef
    return [list $flow $library $garbled]
}

test cli-misspelled-cell {a misspelled cell name fails naming it} -body {
    set cells [cells_file misspelled {DFFHQNx1_ASAP7_75t_R DHLx2_ASAP7_75t_Q}]
    list {*}[run_char misspelled $cells tt] [liberty_files misspelled]
} -result {1 {gatewear char: no cell template for DHLx2_ASAP7_75t_Q (looked for cells/DHLx2_ASAP7_75t_Q.tcl)} {}}

test cli-corner-nokit {an unknown corner fails naming it} -body {
    set cells [cells_file corner {DHLx2_ASAP7_75t_R}]
    list {*}[run_char corner $cells nokit] [liberty_files corner]
} -result {1 {gatewear char: unknown corner 'nokit' (the kit has TT, SS and FF)} {}}

test cli-missing-cells {a missing cells file fails naming it} -body {
    set cells [file join $scratch nokit.txt]
    list {*}[run_char missing $cells tt] [liberty_files missing]
} -result [list 1 "gatewear char: cells file [file join $scratch nokit.txt] does not exist" {}]

test cli-unknown-option {an unknown option is a usage error} -body {
    set cells [cells_file option {DHLx2_ASAP7_75t_R}]
    list {*}[run_char option $cells tt -bogus 1] [liberty_files option]
} -result {2 {gatewear char: unknown option -bogus} {}}

test cli-garbled-header {a garbled kit header line fails naming file and line} -body {
    lassign [garbled_flow] flow_home library line
    set cells [cells_file garbled {DHLx2_ASAP7_75t_R}]
    lassign [run_char garbled $cells tt] code message
    list $code [string map [list $scratch SCRATCH ":$line:" :LINE:] $message] [liberty_files garbled]
} -cleanup {
    unset -nocomplain flow_home
} -result {1 {gatewear char: SCRATCH/flow/platforms/asap7/lib/NLDM/asap7sc7p5t_SEQ_RVT_TT_nldm_220123.lib:LINE: cannot parse line: time_unit  "1ps";} {}}

# Runs gatewear stress in its own folder and returns {exit_code stderr shift_file_written}.
proc run_stress {name args} {
    set folder [file join $::scratch $name]
    file mkdir $folder
    set errors [file join $folder stderr.txt]
    set shifts [file join $folder shifts.tcl]
    set command [list tclsh $::gatewear stress {*}$args -out $shifts -build [file join $folder build]]
    set code 0
    if {[catch {exec {*}$command 2> $errors} output options]} {
        set error [dict get $options -errorcode]
        set code [expr {[lindex $error 0] eq "CHILDSTATUS" ? [lindex $error 2] : "not run: $output"}]
    }
    return [list $code [string trim [gw::read_text $errors]] [file exists $shifts]]
}

test cli-stress-cell-nokit {stress on an unknown cell fails naming it} -body {
    run_stress cell_nokit -cell nokit_cell -sp {D 0.5 CLK 0.5} -years 10
} -result {1 {gatewear stress: no cell template for nokit_cell (looked for cells/nokit_cell.tcl)} 0}

test cli-stress-pin-nokit {stress with -sp naming an unknown pin fails naming it} -body {
    run_stress pin_nokit -cell DHLx2_ASAP7_75t_R -sp {D 0.5 CLK 0.5 nokit_pin 0.5} -years 10
} -result {2 {gatewear stress: -sp names nokit_pin, which is not an input of DHLx2_ASAP7_75t_R (inputs: CLK D)} 0}

test cli-stress-probability-range {stress with a probability just above 1 fails naming it} -body {
    run_stress probability -cell DHLx2_ASAP7_75t_R -sp {D 1.01 CLK 0.5} -years 10
} -result {2 {gatewear stress: -sp gives D the probability '1.01', which is not a number from 0 to 1} 0}

test cli-stress-missing-value {stress with a pin left without its value fails showing -sp} -body {
    run_stress value -cell DHLx2_ASAP7_75t_R -sp {D 0.5 CLK} -years 10
} -result {2 {gatewear stress: -sp must be pin and probability pairs, got 'D 0.5 CLK'} 0}

test cli-stress-no-years {stress without -years is a usage error naming it} -body {
    run_stress years -cell DHLx2_ASAP7_75t_R -sp {D 0.5 CLK 0.5}
} -result {2 {gatewear stress: option -years is required} 0}

# Shifts at SS and FF stop before any run, so neither a shift file nor a build folder is made.
set corner_refusal "because the temperature term of the NBTI model is not yet under the 1/4 power of the predictive model (stress runs at TT only)"

test cli-stress-corner-ss {stress at SS stops before any run, saying its shifts would be far too large} -body {
    set status [run_stress corner_ss -cell DHLx2_ASAP7_75t_R -sp {D 0.5 CLK 0.5} -years 10 -corner SS]
    lappend status [file exists [file join $scratch corner_ss build]]
} -result [list 1 "gatewear stress: shifts at SS would be far too large, $corner_refusal" 0 0]

test cli-stress-corner-ff {stress at FF stops before any run, saying its shifts would be far too small} -body {
    set status [run_stress corner_ff -cell DHLx2_ASAP7_75t_R -sp {D 0.5 CLK 0.5} -years 10 -corner ff]
    lappend status [file exists [file join $scratch corner_ff build]]
} -result [list 1 "gatewear stress: shifts at FF would be far too small, $corner_refusal" 0 0]

# Runs a command line through bash in its own folder, with bin/ on PATH, and
# returns {exit_code stdout stderr}.
proc run_typed {name line} {
    set folder [file join $::scratch $name]
    file mkdir $folder
    set script "cd [list $folder] && PATH=[list [file join $::root bin]]:\$PATH && $line"
    set code 0
    if {[catch {exec bash -c $script > [file join $folder stdout.txt] 2> [file join $folder stderr.txt]} output options]} {
        set error [dict get $options -errorcode]
        set code [expr {[lindex $error 0] eq "CHILDSTATUS" ? [lindex $error 2] : "not run: $output"}]
    }
    return [list $code [string trim [gw::read_text [file join $folder stdout.txt]]] \
        [string trim [gw::read_text [file join $folder stderr.txt]]]]
}

test cli-stress-typed {the stress command of the statement of work runs as typed in bash} -body {
    lassign [run_typed typed {gatewear stress -cell DHLx2_ASAP7_75t_R -sp {D 0.5 CLK 0.5} -years 10}] code output
    set shifts [gw::stress::read_shifts [file join $::scratch typed shifts.tcl]]
    list $code [lsort -dictionary [dict keys [dict get $shifts DHLx2_ASAP7_75t_R]]]
} -result {0 {M9 M10 M11 M12 M13 M14 M15 M16 M17}}

test cli-stress-typed-unclosed {the same command with its closing brace missing fails naming -sp} -body {
    set line "gatewear stress -cell DHLx2_ASAP7_75t_R -sp \{D 0.5 CLK 0.5 -years 10"
    lassign [run_typed unclosed $line] code output errors
    list $code $output [string equal $errors "gatewear stress: option -sp has an unclosed brace: '\{D 0.5 CLK 0.5 -years 10'"]
} -result {2 {} 1}

test cli-braced-one-word {a braced value passed as one word loses its braces} -body {
    run_stress braced -cell DHLx2_ASAP7_75t_R -sp "{D 0.5 CLK}" -years 10
} -result {2 {gatewear stress: -sp must be pin and probability pairs, got 'D 0.5 CLK'} 0}

test cli-help {-help and --help after a command print its usage line} -body {
    list [run_typed help_long {gatewear stress --help}] [lindex [run_typed help_short {gatewear derate -help}] 1]
} -result {{0 {gatewear stress -cell CELL|-cells FILE -sp {PIN P ...} -years Y ?-corner TT? ?-out FILE? ?-report FILE?} {}} {gatewear derate -fresh DIR -aged DIR -sdc FILE ?-cells FILE? ?-corner TT|SS|FF? ?-design REPORT?}}

test cli-help-merge {-help after merge prints both forms of the command} -body {
    run_typed help_merge {gatewear merge -help}
} -result {0 {gatewear merge -name LIBRARY -out FILE CELL.lib ...
gatewear merge -name LIBRARY -folder DIR -corner TT|SS|FF CELL ...} {}}

test cli-check-no-result {check without a characterisation result fails naming the file} -body {
    set folder [file join $::scratch check]
    file mkdir $folder
    set errors [file join $folder stderr.txt]
    set code 0
    if {[catch {exec tclsh $::gatewear check -cells [cells_file check {DHLx2_ASAP7_75t_R}] -corner TT \
            -lib [file join $folder lib] -build [file join $folder build] 2> $errors} output options]} {
        set code [lindex [dict get $options -errorcode] 2]
    }
    list $code [string map [list $folder FOLDER] [string trim [gw::read_text $errors]]]
} -result {1 {gatewear check: no characterisation result FOLDER/lib/tt/DHLx2_ASAP7_75t_R.result}}

test cli-check-no-cases {check with a result but no case file stops naming the case file} -body {
    set folder [file join $::scratch check_cases]
    gw::write_text [file join $folder lib tt DHLx2_ASAP7_75t_R.result] "cell DHLx2_ASAP7_75t_R timings {}\n"
    set errors [file join $folder stderr.txt]
    set code 0
    if {[catch {exec tclsh $::gatewear check -cells [cells_file check_cases {DHLx2_ASAP7_75t_R}] -corner TT \
            -lib [file join $folder lib] -build [file join $folder build] 2> $errors} output options]} {
        set code [lindex [dict get $options -errorcode] 2]
    }
    list $code [string map [list $folder FOLDER] [string trim [gw::read_text $errors]]]
} -result {1 {gatewear check: no case file FOLDER/lib/tt/DHLx2_ASAP7_75t_R.cases (char writes it beside the library)}}

test cli-check-other-part {check of a result that holds another part than the cell list names stops} -body {
    set folder [file join $::scratch check_part]
    gw::write_text [file join $folder lib tt DHLx2_ASAP7_75t_R.result] \
        "cell DHLx2_ASAP7_75t_R timings {} part {{CLK to Q}}\n"
    set errors [file join $folder stderr.txt]
    set code 0
    if {[catch {exec tclsh $::gatewear check -cells [cells_file check_part {DHLx2_ASAP7_75t_R}] -corner TT \
            -lib [file join $folder lib] -build [file join $folder build] 2> $errors} output options]} {
        set code [lindex [dict get $options -errorcode] 2]
    }
    list $code [string map [list $folder FOLDER] [string trim [gw::read_text $errors]]]
} -result {1 {gatewear check: FOLDER/lib/tt/DHLx2_ASAP7_75t_R.result holds the part {{CLK to Q}}, the cell list names {}}}

# Runs gatewear stats on result files written here; returns {exit stdout stderr}.
proc run_stats {name results args} {
    set folder [file join $::scratch $name]
    set cells {}
    dict for {cell stats} $results {
        gw::write_text [file join $folder lib tt $cell.result] "cell $cell timings {} stats [list $stats]\n"
        lappend cells $cell
    }
    set errors [file join $folder stderr.txt]
    set code 0
    if {[catch {exec tclsh $::gatewear stats -cells [cells_file $name $cells] -corner TT \
            -lib [file join $folder lib] {*}$args 2> $errors} output options]} {
        set code [lindex [dict get $options -errorcode] 2]
        set output [string range $output 0 [string last "\n" $output]]
    }
    return [list $code $output [string trim [gw::read_text $errors]]]
}

# Hand count: first rows 2 searches in 9 runs, later rows 6 in 15, pulses 2 in
# 10, so 34 runs in 10 searches (3.40), first rows 4.50, later rows 2.50,
# pulses 5.00.
set counted [dict create \
    DHLx2_ASAP7_75t_R {delay {} constraint {{{setup_falling rise} 1 4 3 6 4}} pulse {{{min_pulse_width when D rise} 2 10 2}}} \
    DFFHQNx1_ASAP7_75t_R {delay {} constraint {{{hold_rising rise} 1 5 3 9 0}} pulse {}}]

test cli-stats-averages {stats splits the averages into first rows, later rows and pulses} -body {
    lassign [run_stats stats_hand $counted] code output
    list $code [regexp {all\s+runs a search: 3.40\s+10\s+34\s+4.50\s+2.50\s+5.00\s+6} $output] \
        [regexp {DHLx2_ASAP7_75t_R\s+setup_falling rise\s+4\s+10\s+4.00\s+2.00\s+-\s+4} $output]
} -result {0 1 1}

test cli-stats-budget-at-limit {an average exactly at the budget passes} -body {
    lindex [run_stats stats_at $counted -max 3.4] 0
} -result 0

test cli-stats-budget-past-limit {an average just past the budget fails} -body {
    lassign [run_stats stats_past $counted -max 3.39] code output
    list $code [lindex [split [string trim $output] \n] end]
} -result {1 {stats tt: 3.40 runs a search, more than the budget of 3.39}}

test cli-stats-garbled-row {a garbled run count row stops stats} -body {
    set garbled [dict create DHLx2_ASAP7_75t_R {delay {} constraint {{{setup_falling rise} 1 4 3}} pulse {}}]
    lassign [run_stats stats_garbled $garbled] code output errors
    list $code [string match {*garbled run count row*} $errors]
} -result {1 1}

test cli-stats-no-counts {a result without run counts stops stats} -body {
    lassign [run_stats stats_none [dict create DHLx2_ASAP7_75t_R {delay {}}]] code output errors
    list $code [string match {*has no run counts (stats) for delays, constraints and pulses} $errors]
} -result {1 1}

test cli-stats-grid-points {stats lists the grid points run for each delay arc} -body {
    set grids [dict create DHLx2_ASAP7_75t_R {delay {{{CLK to Q} 73 {}}} constraint {{{setup_falling rise} 1 4 3 6 4}} pulse {}}]
    lassign [run_stats stats_grids $grids] code output
    list $code [regexp {DHLx2_ASAP7_75t_R\s+CLK to Q \(grid points run\)\s+73} $output]
} -result {0 1}

test cli-stats-budget-garbled {a budget that is not a number is a usage error} -body {
    lassign [run_stats stats_usage $counted -max 4.5runs] code output errors
    list $code $errors
} -result {2 {gatewear stats: -max must be a positive number of runs a search, not '4.5runs'}}

# A stand-in ngspice that fails every run: char must name each failed chain
# of the cell, write no Liberty for it, and exit 1.
test cli-char-failed-runs {failed runs name their chains and leave no Liberty} -body {
    set bin [file join $scratch fake_bin]
    gw::write_text [file join $bin ngspice] "#!/bin/sh\necho 'Error: nokit stand-in'\nexit 1\n"
    file attributes [file join $bin ngspice] -permissions 0755
    set saved $::env(PATH)
    set ::env(PATH) "$bin:$saved"
    try {
        set folder [file join $scratch failed_runs]
        file mkdir $folder
        set code [catch {exec tclsh $gatewear char -cells [cells_file failed_runs {INVx1_ASAP7_75t_R}] -corner tt \
            -out [file join $folder out] -build [file join $folder build] -jobs 1 2> [file join $folder stderr.txt]} output]
    } finally {
        set ::env(PATH) $saved
    }
    list $code [llength [regexp -all -inline -line {^failed: INVx1_ASAP7_75t_R } $output]] \
        [string match "*no result*" $output] [liberty_files failed_runs] \
        [regexp -line {^char tt: 0 of 1 cells written} $output]
} -result {1 2 0 {} 1}

file delete -force $scratch
catch {file delete [file dirname $scratch]}
cleanupTests
