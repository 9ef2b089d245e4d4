package require tcltest 2
namespace import tcltest::*
set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path [file join $root tcl]
package require gatewear

set gatewear [file join $root bin gatewear]
set scratch [file join /tmp gwtest-[pid] derate]
file delete -force $scratch
file mkdir $scratch

# A result of one cell with one arc from A to Y. rise and fall are the rows of
# cell_rise and cell_fall; slews the rows of both transitions.
proc result {cell rise fall args} {
    set options [dict merge {-slews {{5 5} {5 5}} -sense negative_unate -type combinational -loads {1 2} -group {}} $args]
    set grid [dict create index_1 {5 10} index_2 [dict get $options -loads]]
    set tables [dict create \
        cell_rise [dict replace $grid values $rise] cell_fall [dict replace $grid values $fall] \
        rise_transition [dict replace $grid values [dict get $options -slews]] \
        fall_transition [dict replace $grid values [dict get $options -slews]]]
    dict create cell $cell group [dict get $options -group] timings [list [dict create pin Y related_pin A \
        timing_type [dict get $options -type] timing_sense [dict get $options -sense] when "" tables $tables]]
}

# The receiver: an inverter whose delay grows by 2 ps per ps of input slew on
# both edges, with four different corners.
set receiver [result INVx1_ASAP7_75t_R {{10 14} {20 25}} {{10 13} {20 24}}]
set flat {{10 20} {30 40}}

proc edges {best} {
    dict map {edge entry} $best { lreplace $entry 0 2 [format %.6f [lindex $entry 0]] }
}

test derate-input-edges {OpenSTA's input edge of each table by sense and timing type} -body {
    lmap {type sense} {combinational negative_unate combinational positive_unate rising_edge non_unate
            falling_edge non_unate combinational non_unate} {
        set timing [dict create timing_type $type timing_sense $sense]
        list [gw::derate::input_edges $timing cell_rise] [gw::derate::input_edges $timing cell_fall]
    }
} -result {{fall rise} {rise fall} {rise rise} {fall fall} {{rise fall} {rise fall}}}

test derate-edges-apart {an inverter's cell_rise sets its fall line and cell_fall its rise line} -body {
    # cell_rise 12 / 10 = 1.2, cell_fall 11 / 10 = 1.1
    set aged [result nokit_cell {{12 20} {30 40}} {{11 20} {30 40}}]
    edges [gw::derate::greatest [result nokit_cell $flat $flat] $aged $receiver]
} -result {fall {1.200000 {A to Y} cell_rise 5 1} rise {1.100000 {A to Y} cell_fall 5 1}}

test derate-edges-apart-other-order {the larger ratio on the other table goes to the other edge} -body {
    set aged [result nokit_cell {{11 20} {30 40}} {{12 20} {30 40}}]
    edges [gw::derate::greatest [result nokit_cell $flat $flat] $aged $receiver]
} -result {fall {1.100000 {A to Y} cell_rise 5 1} rise {1.200000 {A to Y} cell_fall 5 1}}

test derate-clock-arc {both tables of a rising-edge arc go to the rise line, and there is no fall line} -body {
    set options {-type rising_edge -sense non_unate}
    set aged [result nokit_cell {{11 20} {30 40}} {{10 20} {30 44}} {*}$options]
    edges [gw::derate::greatest [result nokit_cell $flat $flat {*}$options] $aged $receiver]
} -result {rise {1.100000 {A to Y} cell_rise 5 1}}

test derate-greatest-point {the greatest ratio of one edge over its points, in both orders} -body {
    set fresh [result nokit_cell $flat $flat -sense positive_unate]
    set first [result nokit_cell {{11.5 21} {31 41}} $flat -sense positive_unate]
    set last [result nokit_cell {{10 21} {31 46}} $flat -sense positive_unate]
    list [lrange [dict get [gw::derate::greatest $fresh $first $receiver] rise] 3 end] \
        [lrange [dict get [gw::derate::greatest $fresh $last $receiver] rise] 3 end]
} -result {{{A to Y} cell_rise 5 1} {{A to Y} cell_rise 10 2}}

test derate-slew-term {an aged output slew 1 ps slower adds 2 ps of receiver delay} -body {
    # cell_rise output rises, so the receiver's rising input and its cell_fall
    set aged [result nokit_cell $flat $flat -slews {{6 6} {6 6}}]
    dict map {edge entry} [gw::derate::greatest [result nokit_cell $flat $flat] $aged $receiver] {
        lmap value [lrange $entry 0 2] {format %.6f $value}
    }
} -result {fall {1.200000 1.000000 2.000000} rise {1.200000 1.000000 2.000000}}

test derate-slew-term-past-zero {a slew term just above zero counts, one just below counts as zero} -body {
    set fresh [result nokit_cell $flat $flat]
    set slower [result nokit_cell $flat $flat -slews {{5.001 5} {5 5}}]
    set faster [result nokit_cell $flat $flat -slews {{4.999 5} {5 5}}]
    list [format %.6f [lindex [dict get [gw::derate::greatest $fresh $slower $receiver] rise] 0]] \
        [format %.6f [lindex [dict get [gw::derate::greatest $fresh $faster $receiver] rise] 0]]
} -result {1.000200 1.000000}

test derate-slew-term-large-load {the receiver is read at the cell's own load, past its last interval} -body {
    # receiver cell_fall at load 3, past its last load: 16 at 5 ps and 28 at 10 ps,
    # so 2.4 ps per ps; the cell's fresh delay there is 20 ps
    set fresh [result nokit_cell $flat $flat -loads {2 3}]
    set aged [result nokit_cell $flat $flat -loads {2 3} -slews {{5 6} {5 5}}]
    lrange [dict get [gw::derate::greatest $fresh $aged $receiver] rise] 0 2
} -match glob -result {1.12 1.0 2.4000*}

test derate-design-points {with a design's points only they count, interpolated off the grid} -body {
    # fresh rise at (7.5, 1.5): 25; aged corners 12 22 33 46 give 28.25
    set fresh [result nokit_cell $flat $flat -sense positive_unate]
    set aged [result nokit_cell {{12 22} {33 46}} $flat -sense positive_unate]
    set points {{A Y rise rise 7.5 1.5} {A Y fall fall 10 2}}
    edges [gw::derate::greatest $fresh $aged $receiver $points]
} -result {rise {1.130000 {A to Y} cell_rise 7.5 1.5} fall {1.000000 {A to Y} cell_fall 10 2}}

test derate-design-points-last-interval {a design's point past the last slew and load is extrapolated} -body {
    # fresh rise at (15, 3): 70; aged 12 22 33 46 extrapolate to 86
    set fresh [result nokit_cell $flat $flat -sense positive_unate]
    set aged [result nokit_cell {{12 22} {33 46}} $flat -sense positive_unate]
    format %.6f [lindex [dict get [gw::derate::greatest $fresh $aged $receiver {{A Y rise rise 15 3}}] rise] 0]
} -result 1.228571

test derate-unknown-arc {a design's arc that the cell lacks is named} -body {
    set fresh [result nokit_cell $flat $flat]
    gw::derate::unknown_arcs $fresh {{A Y fall rise 5 1} {A Y rise rise 5 1} {B Y rise fall 5 1}}
} -result {A rise to Y rise, B rise to Y fall}

test derate-below-one {a ratio just below 1 is written as 1, and its comment keeps it} -body {
    set aged [result nokit_cell {{9.99999 19} {29 39}} {{9 19} {29 39}}]
    set worst [dict create nokit_cell [gw::derate::greatest [result nokit_cell $flat $flat] $aged $receiver]]
    set text [gw::derate::sdc [dict create nokit_cell gatewear_tt] $worst "gatewear derate"]
    list [lindex [regexp -inline {set_timing_derate -late -cell_delay -fall [^\n]*} $text] 0] \
        [lindex [regexp -inline {fall: [^\n]*ratio ([0-9.]+)} $text] 1]
} -result {{set_timing_derate -late -cell_delay -fall 1.000000 [get_lib_cells gatewear_tt/nokit_cell]} 0.999999}

test derate-sdc-lines {per cell in name order a rise and a fall line, each in its cell's library} -body {
    set worst [dict create b_cell {rise {1.25 1.2 0.5 {A to Y} cell_fall 5 1} fall {1.3 1.3 0 {A to Y} cell_rise 5 1}} \
        a_cell {rise {1.5 1.4 1 {CLK to QN} cell_fall 10 2}}]
    set text [gw::derate::sdc [dict create a_cell gatewear_tt b_cell gatewear_path_tt] $worst "gatewear derate -fresh nokit" \
        [dict create a_cell "not in the design, so over its whole tables"]]
    lsearch -all -inline -regexp [split $text \n] {^(set_timing|# Generated|# a_cell)}
} -result {{# Generated by `gatewear derate -fresh nokit`} {# a_cell: not in the design, so over its whole tables} {# a_cell rise: CLK to QN cell_fall at 10 ps and 2 fF, delay ratio 1.400000, slew term 1.0000 ps, ratio 1.500000} {set_timing_derate -late -cell_delay -rise 1.500000 [get_lib_cells gatewear_tt/a_cell]} {# a_cell fall: no delay arc starts on a fall of an input} {set_timing_derate -late -cell_delay -rise 1.250000 [get_lib_cells gatewear_path_tt/b_cell]} {set_timing_derate -late -cell_delay -fall 1.300000 [get_lib_cells gatewear_path_tt/b_cell]}}

test derate-other-grid {tables on different grids fail naming the cell and table} -body {
    set aged [result nokit_cell $flat $flat -loads {1 3}]
    gw::derate::greatest [result nokit_cell $flat $flat] $aged $receiver
} -returnCodes error -result {nokit_cell: cell_rise from A to Y has another index_2 in the aged library}

test derate-missing-table {an aged arc without a fresh table fails naming it} -body {
    set fresh [result nokit_cell $flat $flat]
    set timing [lindex [dict get $fresh timings] 0]
    dict set timing tables [dict remove [dict get $timing tables] cell_fall]
    gw::derate::greatest $fresh [dict replace $fresh timings [list $timing]] $receiver
} -returnCodes error -result {nokit_cell: the aged library has no cell_fall from A to Y}

test derate-missing-transition {a delay table without its transition fails naming it} -body {
    set fresh [result nokit_cell $flat $flat]
    set timing [lindex [dict get $fresh timings] 0]
    dict set timing tables [dict remove [dict get $timing tables] fall_transition]
    set fresh [dict replace $fresh timings [list $timing]]
    gw::derate::greatest $fresh $fresh $receiver
} -returnCodes error -result {nokit_cell: cell_fall from A to Y has no fall_transition beside it}

test derate-garbled-value {a delay that is not a number fails naming the arc and entry} -body {
    set aged [result nokit_cell {{10 NaN} {30 40}} $flat]
    gw::derate::greatest [result nokit_cell $flat $flat] $aged $receiver
} -returnCodes error -result {nokit_cell: A to Y values row 0 entry 1 is not a number: "NaN"}

test derate-zero-delay {a fresh delay of zero fails naming the point} -body {
    set fresh [result nokit_cell {{0 20} {30 40}} $flat]
    gw::derate::greatest $fresh $fresh $receiver
} -returnCodes error -result {nokit_cell: A to Y cell_rise at 5 ps and 1 fF is not a positive delay}

# design reports
set fixture [file join $root tests fixtures derate f2f_arcs.txt]

test derate-report-read {the flop-to-flop report gives each cell its lookups} -body {
    set points [gw::dcalc::read $fixture]
    list [dict keys $points] [dict map {cell list} [dict get $points gatewear_path_tt] {llength $list}] \
        [lindex [dict get $points gatewear_tt DFFHQNx1_ASAP7_75t_R] 0]
} -result {{gatewear_tt gatewear_path_tt} {INVx1_ASAP7_75t_R 2 NOR2xp33_ASAP7_75t_R 4} {CLK QN rise rise 20.0000 1.4400}}

proc altered {name from to} {
    set text [gw::read_text $::fixture]
    set at [string first $from $text]
    if {$at < 0} { error "the fixture has no $from" }
    set path [file join $::scratch $name]
    gw::write_text $path [string replace $text $at [expr {$at + [string length $from] - 1}] $to]
    return $path
}

test derate-report-garbled {a line of another shape stops the read naming it} -body {
    gw::dcalc::read [altered garbled.txt "Table value = 8.4984" "Table valeu = 8.4984"]
} -returnCodes error -result "[file join $scratch garbled.txt] line 67: not a line of report_dcalc: Table valeu = 8.4984"

test derate-report-no-delay {an arc whose delay line is lost stops the read} -body {
    gw::dcalc::read [altered nodelay.txt "Delay = 8.4984\n" ""]
} -returnCodes error -match glob -result {*line 83: the arc before it has no delay}

test derate-report-bad-number {a load that is not a number stops the read} -body {
    gw::dcalc::read [altered number.txt "total_output_net_capacitance = 0.6151" "total_output_net_capacitance = 0.6x51"]
} -returnCodes error -match glob -result {*line 116: "0.6x51" is not a number}

test derate-report-empty {a report with no arc stops the read} -body {
    set path [file join $scratch empty.txt]
    gw::write_text $path "\n"
    gw::dcalc::read $path
} -returnCodes error -result "$scratch/empty.txt holds no delay arc"

test derate-report-missing {a missing report stops the read} -body {
    gw::dcalc::read [file join $scratch none.txt]
} -returnCodes error -result "no design report $scratch/none.txt"

# the command
proc library {name cells {corrupt ""}} {
    set folder [file join $::scratch $name tt]
    foreach cell [concat $cells INVx1_ASAP7_75t_R] {
        set text "[result $cell $::flat $::flat]\n"
        if {$cell eq $corrupt} { set text "cell $cell timings \{\n" }
        gw::write_text [file join $folder $cell.result] $text
    }
    gw::write_text [file join $folder gatewear_path_tt.lib] "library (gatewear_path_tt) {\n}\n"
    return [file join $::scratch $name]
}

proc run_derate {fresh aged args} {
    set sdc [file join $::scratch out.sdc]
    set code [catch {exec tclsh $::gatewear derate -fresh $fresh -aged $aged -sdc $sdc {*}$args 2>@1} output]
    list $code [string map [list $::scratch/ ""] [lindex [split $output \n] 0]]
}

test derate-cli-one-library-only {a cell in the fresh library only fails naming it and both folders} -body {
    run_derate [library one_fresh {a_cell b_cell}] [library one_aged {a_cell}]
} -result {1 {gatewear derate: b_cell is in the fresh library one_fresh/tt but not in the aged library one_aged/tt}}

test derate-cli-garbled {a garbled result stops the command naming the file} -body {
    run_derate [library garbled_fresh {a_cell}] [library garbled_aged {a_cell} a_cell]
} -result {1 {gatewear derate: garbled_aged/tt/a_cell.result is not the characterisation result of a_cell}}

test derate-cli-good {equal libraries give ratios of 1, in the gate library's own file} -body {
    set status [run_derate [library good_fresh {a_cell}] [library good_aged {a_cell}]]
    list [lindex $status 0] [llength [regexp -all -inline -line {^set_timing_derate .* 1.000000 \[get_lib_cells gatewear_path_tt/\S+\]$} \
        [gw::read_text [file join $::scratch out_path.sdc]]]] [file exists [file join $::scratch out.sdc]]
} -result {0 4 0}

test derate-cli-no-receiver {a fresh library without INVx1 has no reference receiver} -body {
    set fresh [library receiver_fresh {a_cell}]
    file delete [file join $fresh tt INVx1_ASAP7_75t_R.result]
    set list [file join $::scratch receiver.txt]
    gw::write_text $list "a_cell\n"
    run_derate $fresh [library receiver_aged {a_cell}] -cells $list
} -result {1 {gatewear derate: the reference receiver INVx1_ASAP7_75t_R has no result in receiver_fresh/tt}}

test derate-cli-listed-cells {with a cell list, a fresh cell left off the list and out of the aged library is no error} -body {
    set list [file join $::scratch listed.txt]
    gw::write_text $list "a_cell\n"
    set status [run_derate [library listed_fresh {a_cell b_cell}] [library listed_aged {a_cell}] -cells $list]
    list [lindex $status 0] [regexp -all -line {^set_timing_derate} [gw::read_text [file join $::scratch out_path.sdc]]]
} -result {0 2}

test derate-cli-listed-missing {a listed cell with no aged result fails naming it and the folder} -body {
    set list [file join $::scratch listed_missing.txt]
    gw::write_text $list "a_cell\nb_cell\n"
    run_derate [library missing_fresh {a_cell b_cell}] [library missing_aged {a_cell}] -cells $list
} -result {1 {gatewear derate: b_cell of listed_missing.txt has no characterisation result in missing_aged/tt}}

test derate-cli-listed-part {a cell list that names a part is refused} -body {
    set list [file join $::scratch listed_part.txt]
    gw::write_text $list "a_cell {A to Y}\n"
    run_derate [library part_fresh {a_cell}] [library part_aged {a_cell}] -cells $list
} -result {1 {gatewear derate: listed_part.txt names a part of a_cell; give whole cells}}

proc report {name cell} {
    set path [file join $::scratch $name]
    gw::write_text $path [string cat "Library: gatewear_path_tt\nCell: $cell\nArc sense: negative_unate\n" \
        "Arc type: combinational\nA ^ -> Y v\n------- input_net_transition = 7.5\n" \
        "|       total_output_net_capacitance = 1.5\nDelay = 20.0\n"]
    return $path
}

test derate-cli-design {a design's report restricts the ratio of the cells it holds, and says so} -body {
    set status [run_derate [library design_fresh {a_cell}] [library design_aged {a_cell}] -design [report design.txt a_cell]]
    list [lindex $status 0] [regexp -all -line {^# a_cell: at the 1 delay lookups of the design$} \
        [gw::read_text [file join $::scratch out_path.sdc]]]
} -result {0 1}

test derate-cli-design-unknown-cell {a design's report that names a cell the library lacks fails naming it} -body {
    run_derate [library unknown_fresh {a_cell}] [library unknown_aged {a_cell}] -design [report unknown.txt nokit_cell]
} -result {1 {gatewear derate: unknown.txt names gatewear_path_tt/nokit_cell, which unknown_fresh/tt does not hold}}

test derate-cli-design-garbled {a garbled design report stops the command} -body {
    set path [report cut.txt a_cell]
    gw::write_text $path [string range [gw::read_text $path] 0 end-16]
    run_derate [library cut_fresh {a_cell}] [library cut_aged {a_cell}] -design $path
} -result {1 {gatewear derate: cut.txt: the last arc has no delay}}

file delete -force $scratch
cleanupTests
