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

# The receiver: an inverter whose delay grows by 2 ps per ps of input slew at
# load 1 and by 2.2 ps at load 2 on both edges, with four different corners.
# Its output transition does not follow its input, so its chain ends after
# one stage.
set delays {{{10 14} {20 25}} {{10 13} {20 24}}}
set receiver [result INVx1_ASAP7_75t_R {*}$delays]
set stages [gw::derate::receiver_stages $receiver]
set flat {{10 20} {30 40}}

proc edges {best} {
    dict map {edge entry} $best {
        list [format %.6f [dict get $entry ratio]] {*}[dict values [dict filter $entry key arc table slew load]]
    }
}

# A two-input gate: A to Y and B to Y with the cell_rise rows given.
proc two_inputs {a_rise b_rise} {
    set timings {}
    foreach pin {A B} rise [list $a_rise $b_rise] {
        set timing [lindex [dict get [result nokit_cell $rise $::flat] timings] 0]
        lappend timings [dict replace $timing related_pin $pin]
    }
    dict create cell nokit_cell group {} timings $timings
}

proc figures {entry} {
    lmap name {ratio own term} { format %.6f [dict get $entry $name] }
}

# A receiver whose output transition follows its input by gain1 at load 1 and
# gain2 at load 2, and the chain of one cell edge through it.
proc follower {gain1 gain2} {
    gw::derate::receiver_stages [result INVx1_ASAP7_75t_R {*}$::delays \
        -slews [list [list 5 6] [list [expr {5 + 5 * $gain1}] [expr {6 + 5 * $gain2}]]]]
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
    edges [gw::derate::greatest [result nokit_cell $flat $flat] $aged $::stages]
} -result {fall {1.200000 {A to Y} cell_rise 5 1} rise {1.100000 {A to Y} cell_fall 5 1}}

test derate-edges-apart-other-order {the larger ratio on the other table goes to the other edge} -body {
    set aged [result nokit_cell {{11 20} {30 40}} {{12 20} {30 40}}]
    edges [gw::derate::greatest [result nokit_cell $flat $flat] $aged $::stages]
} -result {fall {1.100000 {A to Y} cell_rise 5 1} rise {1.200000 {A to Y} cell_fall 5 1}}

test derate-clock-arc {both tables of a rising-edge arc go to the rise line, and there is no fall line} -body {
    set options {-type rising_edge -sense non_unate}
    set aged [result nokit_cell {{11 20} {30 40}} {{10 20} {30 44}} {*}$options]
    edges [gw::derate::greatest [result nokit_cell $flat $flat {*}$options] $aged $::stages]
} -result {rise {1.100000 {A to Y} cell_rise 5 1}}

test derate-greatest-point {the greatest ratio of one edge over its points, in both orders} -body {
    set fresh [result nokit_cell $flat $flat -sense positive_unate]
    set first [result nokit_cell {{11.5 21} {31 41}} $flat -sense positive_unate]
    set last [result nokit_cell {{10 21} {31 46}} $flat -sense positive_unate]
    list [lrange [dict get [edges [gw::derate::greatest $fresh $first $::stages]] rise] 1 end] \
        [lrange [dict get [edges [gw::derate::greatest $fresh $last $::stages]] rise] 1 end]
} -result {{{A to Y} cell_rise 5 1} {{A to Y} cell_rise 10 2}}

test derate-slew-term {an aged output slew 1 ps slower adds 2 ps of receiver delay} -body {
    # cell_rise output rises, so the receiver's rising input and its cell_fall
    set aged [result nokit_cell $flat $flat -slews {{6 6} {6 6}}]
    dict map {edge entry} [gw::derate::greatest [result nokit_cell $flat $flat] $aged $::stages] {
        concat [figures $entry] [dict get $entry stages]
    }
} -result {fall {1.200000 1.000000 2.000000 1} rise {1.200000 1.000000 2.000000 1}}

test derate-slew-term-past-zero {a slew term just above zero counts, one just below counts as zero} -body {
    set fresh [result nokit_cell $flat $flat]
    set slower [result nokit_cell $flat $flat -slews {{5.001 5} {5 5}}]
    set faster [result nokit_cell $flat $flat -slews {{4.999 5} {5 5}}]
    list [format %.6f [dict get [gw::derate::greatest $fresh $slower $::stages] rise ratio]] \
        [format %.6f [dict get [gw::derate::greatest $fresh $faster $::stages] rise ratio]]
} -result {1.000200 1.000000}

test derate-slew-term-large-load {the receiver is read at the cell's own load, past its last interval} -body {
    # receiver cell_fall at load 3, past its last load: 16 at 5 ps and 28 at 10 ps,
    # so 2.4 ps per ps; the cell's fresh delay there is 20 ps
    set fresh [result nokit_cell $flat $flat -loads {2 3}]
    set aged [result nokit_cell $flat $flat -loads {2 3} -slews {{5 6} {5 5}}]
    figures [dict get [gw::derate::greatest $fresh $aged $::stages] rise]
} -result {1.120000 1.000000 2.400000}

# chain of receivers

test derate-chain-two-stages {a two-stage chain by hand} -body {
    # stage 1 at load 1: 2 ps a ps on a 1 ps slower edge, and the transitions
    # leave 0.04 ps apart. Stage 2 takes load 2 (2.2 x 0.04 = 0.088 ps against
    # 0.08 ps at load 1), after which they are 0.0008 ps apart.
    lassign [gw::derate::chain [follower 0.04 0.02] rise 5 6 1] term count loads
    list [format %.6f $term] $count $loads
} -result {2.088000 2 {1 2}}

test derate-chain-settled {transitions 0.0101 ps apart take one more stage, 0.0099 ps apart end the chain} -body {
    list [lindex [gw::derate::chain [follower 0.0101 0.0101] rise 5 6 1] 1] \
        [lindex [gw::derate::chain [follower 0.0099 0.0099] rise 5 6 1] 1]
} -result {2 1}

test derate-chain-limit {a receiver whose transition follows its input ends the chain after eight stages} -body {
    # 2 ps at load 1, then seven stages of 2.2 ps at load 2
    lassign [gw::derate::chain [follower 1 1] rise 5 6 1] term count loads
    list [format %.6f $term] $count $loads
} -result {17.400000 8 {1 2 2 2 2 2 2 2}}

test derate-chain-carrying-load {a later stage takes the load whose chain adds most, not the one whose own stage does} -body {
    # load 2 adds 2.2 ps on its own but ends the chain, load 1 adds 2 ps a
    # stage and carries the whole difference on, so load 2 wins only at the
    # last stage
    lassign [gw::derate::chain [follower 1 0] rise 5 6 1] term count loads
    list [format %.6f $term] $count $loads
} -result {16.200000 8 {1 1 1 1 1 1 1 2}}

test derate-chain-faster {an aged edge that is faster, or as fast, adds nothing} -body {
    list [gw::derate::chain [follower 1 1] rise 6 5 1] [gw::derate::chain [follower 1 1] fall 5 5 1]
} -result {{0.0 0 {}} {0.0 0 {}}}

test derate-receiver-no-transition {a receiver without an output transition beside its delay fails naming it} -body {
    set timing [lindex [dict get $receiver timings] 0]
    dict set timing tables [dict remove [dict get $timing tables] rise_transition]
    gw::derate::receiver_stages [dict replace $receiver timings [list $timing]]
} -returnCodes error -result {the receiver INVx1_ASAP7_75t_R has no rise_transition beside its cell_rise}

# Result of one timing of a committed sample Liberty file, read with the path
# checks' own table reader.
source [file join $root tests cases flop2flop liberty_tables.tcl]
proc sample {folder cell pin related type sense} {
    set tables [dict create]
    foreach name {cell_rise cell_fall rise_transition fall_transition} {
        lassign [liberty_table [file join $::root samples $folder $cell.lib] $cell $pin $related $name] first second rows
        dict set tables $name [dict create index_1 $first index_2 $second values $rows]
    }
    dict create cell $cell group {} timings [list [dict create pin $pin related_pin $related \
        timing_type $type timing_sense $sense when "" tables $tables]]
}
set sample_inverter [gw::derate::receiver_stages [sample tt INVx1_ASAP7_75t_R Y A combinational negative_unate]]

test derate-chain-large-load {DFFHQNx1 CLK to QN rise at 5 ps and 46.08 fF: the chain adds at least a chain held at 46.08 fF} -body {
    set fresh [sample tt DFFHQNx1_ASAP7_75t_R QN CLK rising_edge non_unate]
    set aged [sample aged10y/tt DFFHQNx1_ASAP7_75t_R QN CLK rising_edge non_unate]
    set before [gw::table::lookup [dict get [lindex [dict get $fresh timings] 0] tables rise_transition] 5 46.08]
    set after [gw::table::lookup [dict get [lindex [dict get $aged timings] 0] tables rise_transition] 5 46.08]
    lassign [gw::derate::chain $sample_inverter rise $before $after 46.08] term count loads

    # the same chain by hand with every stage at 46.08 fF
    set held 0.0
    set edge rise
    set stage 0
    while {$stage < 8 && abs($after - $before) >= 0.01} {
        lassign [dict get $sample_inverter $edge] delay transition edge
        set held [expr {$held + [gw::table::lookup $delay $after 46.08] - [gw::table::lookup $delay $before 46.08]}]
        set before [gw::table::lookup $transition $before 46.08]
        set after [gw::table::lookup $transition $after 46.08]
        incr stage
    }
    list [expr {$term >= $held - 1e-9}] [expr {$held > 1.0}] [lindex $loads 0]
} -result {1 1 46.08}

test derate-design-points {with a design's points only they count, interpolated off the grid} -body {
    # fresh rise at (7.5, 1.5): 25; aged corners 12 22 33 46 give 28.25
    set fresh [result nokit_cell $flat $flat -sense positive_unate]
    set aged [result nokit_cell {{12 22} {33 46}} $flat -sense positive_unate]
    set points {{A Y rise rise 7.5 1.5} {A Y fall fall 10 2}}
    edges [gw::derate::greatest $fresh $aged $::stages $points]
} -result {rise {1.130000 {A to Y} cell_rise 7.5 1.5} fall {1.000000 {A to Y} cell_fall 10 2}}

test derate-design-points-last-interval {a design's point past the last slew and load is extrapolated} -body {
    # fresh rise at (15, 3): 70; aged 12 22 33 46 extrapolate to 86
    set fresh [result nokit_cell $flat $flat -sense positive_unate]
    set aged [result nokit_cell {{12 22} {33 46}} $flat -sense positive_unate]
    set entry [dict get [gw::derate::greatest $fresh $aged $::stages {{A Y rise rise 15 3}}] rise]
    list [format %.6f [dict get $entry ratio]] [dict get $entry past]
} -result {1.228571 0}

# lookups past the table

test derate-past-axes {just inside and just past one interval at both ends of both axes} -body {
    set grid {index_1 {20 30} index_2 {2 3}}
    lmap {slew load} {39.99 2.5 40.01 2.5 10.01 2.5 9.99 2.5 25 3.99 25 4.01 25 1.01 25 0.99 41 0.5 0 0} {
        gw::derate::past_axes $grid $slew $load
    }
} -result {{} index_1 {} index_1 {} index_2 {} index_2 {index_1 index_2} {index_1 index_2}}

test derate-past-zero {zero slew and load lie one interval before a geometric index, so they are ordinary lookups} -body {
    gw::derate::past_axes {index_1 {5 10 20} index_2 {0.72 1.44 2.88}} 0 0
} -result {}

test derate-past-slew {a slew just past one interval takes the end slope ratio, one just inside its own ratio} -body {
    # fresh slope 4 ps a ps at load 1, aged 5.2, so 1.3; the whole table
    # gives 37 / 30; at 15.01 ps the lines give 63.052 / 50.04
    set fresh [result nokit_cell $flat $flat -sense positive_unate]
    set aged [result nokit_cell {{11 22} {37 46}} $flat -sense positive_unate]
    lmap slew {14.99 15.01} {
        set entry [dict get [gw::derate::greatest $fresh $aged $::stages [list [list A Y rise rise $slew 1]]] rise]
        list [format %.6f [dict get $entry ratio]] [format %.6f [dict get $entry own]] [dict get $entry past]
    }
} -result {{1.259968 1.259968 0} {1.300000 1.260032 1}}

test derate-past-whole {past the table the whole-table ratio counts where it is the largest} -body {
    # end slope ratio along slew at load 2: (50.4 - 22) / (40 - 20) = 1.42, but
    # the whole table's 24.5 / 10 at 5 ps and 1 fF is larger
    set fresh [result nokit_cell $flat $flat -sense positive_unate]
    set aged [result nokit_cell {{24.5 22} {30 50.4}} $flat -sense positive_unate]
    set entry [dict get [gw::derate::greatest $fresh $aged $::stages {{A Y rise rise 16 2}}] rise]
    list [format %.6f [dict get $entry ratio]] [format %.6f [dict get $entry slope]] [format %.6f [dict get $entry whole]]
} -result {2.450000 1.420000 2.450000}

test derate-past-load-low {a load more than one interval below the index takes the first interval's slope ratio} -body {
    # loads 2 and 3: fresh slope 10 ps a fF at 5 ps, aged 12, so 1.2; at
    # 0.99 fF the lines give 20.88 / 19.9
    set fresh [result nokit_cell {{30 40} {50 60}} $flat -sense positive_unate -loads {2 3}]
    set aged [result nokit_cell {{33 45} {55 66}} $flat -sense positive_unate -loads {2 3}]
    set entry [dict get [gw::derate::greatest $fresh $aged $::stages {{A Y rise rise 5 0.99}}] rise]
    list [format %.6f [dict get $entry ratio]] [format %.6f [dict get $entry own]] [dict get $entry past]
} -result {1.200000 1.049246 1}

test derate-past-flat {a table past its end whose fresh delay does not grow there fails naming the point} -body {
    set fresh [result nokit_cell {{10 20} {10 40}} $flat -sense positive_unate]
    gw::derate::greatest $fresh $fresh $::stages {{A Y rise rise 100 1}}
} -returnCodes error -result {nokit_cell: A to Y cell_rise at 100 ps and 1 fF lies past the table, where its fresh delay does not grow along index_1, so no ratio bounds it}

test derate-past-inverter {INVx1 A fall to Y rise at 0.72 fF: 480 ps keeps its own ratio, 520 ps takes more} -body {
    # own ratios 1.341 at 480 ps and 1.348 at 520 ps, against a whole-table
    # ratio near 1.31
    set fresh [sample tt INVx1_ASAP7_75t_R Y A combinational negative_unate]
    set aged [sample aged10y/tt INVx1_ASAP7_75t_R Y A combinational negative_unate]
    set whole [dict get [gw::derate::greatest $fresh $aged $::sample_inverter] fall ratio]
    lassign [lmap slew {480 520} {
        dict get [gw::derate::greatest $fresh $aged $::sample_inverter [list [list A Y fall rise $slew 0.72]]] fall
    }] inside past
    list [format %.3f [dict get $inside own]] [format %.3f [dict get $past own]] [dict get $inside past] [dict get $past past] \
        [expr {[dict get $inside ratio] > $whole}] \
        [expr {[dict get $past ratio] == max([dict get $past slope], $whole, [dict get $past ratio]) && [dict get $past ratio] > 1.348}]
} -result {1.341 1.348 0 1 1 1}

test derate-past-count {the points more than one interval past a table are counted} -body {
    gw::derate::past_count [result nokit_cell $flat $flat] {{A Y fall rise 15 2} {A Y fall rise 15.01 2} {A Y rise fall 5 -0.01} {A Y rise fall 0 0}}
} -result 2

test derate-design-two-inputs {a lookup on one input counts for that input's arc only, in both orders} -body {
    # aged over fresh 1.1 at 5 ps and 1 fF and 1.6 at 10 ps and 2 fF on one
    # input, 1.6 and 1.2 on the other
    set low {{11 20} {30 64}}
    set high {{16 20} {30 48}}
    set fresh [two_inputs $flat $flat]
    list [edges [gw::derate::greatest $fresh [two_inputs $low $high] $::stages {{A Y fall rise 5 1} {B Y fall rise 10 2}}]] \
        [edges [gw::derate::greatest $fresh [two_inputs $high $low] $::stages {{A Y fall rise 10 2} {B Y fall rise 5 1}}]]
} -result {{fall {1.200000 {B to Y} cell_rise 10 2}} {fall {1.200000 {A to Y} cell_rise 10 2}}}

test derate-unknown-arc {a design's arc that the cell lacks is named} -body {
    set fresh [result nokit_cell $flat $flat]
    gw::dcalc::unknown_arcs $fresh {{A Y fall rise 5 1} {A Y rise rise 5 1} {B Y rise fall 5 1}}
} -result {A rise to Y rise, B rise to Y fall}

test derate-below-one {a ratio just below 1 is written as 1, and its comment keeps it} -body {
    set aged [result nokit_cell {{9.99999 19} {29 39}} {{9 19} {29 39}}]
    set worst [dict create nokit_cell [gw::derate::greatest [result nokit_cell $flat $flat] $aged $::stages]]
    set text [gw::derate::sdc [dict create nokit_cell gatewear_tt] $worst "gatewear derate"]
    list [lindex [regexp -inline {set_timing_derate -late -cell_delay -fall [^\n]*} $text] 0] \
        [lindex [regexp -inline {fall: [^\n]*ratio ([0-9.]+)} $text] 1]
} -result {{set_timing_derate -late -cell_delay -fall 1.000000 [get_lib_cells gatewear_tt/nokit_cell]} 0.999999}

test derate-sdc-lines {per cell in name order a rise and a fall line, each in its cell's library} -body {
    set entry {ratio 1.25 own 1.2 term 0.5 stages 2 arc {A to Y} table cell_fall slew 5 load 1 past 0}
    set worst [dict create b_cell [dict create rise $entry fall [dict replace $entry ratio 1.3 own 1.3 term 0 stages 0 table cell_rise]] \
        a_cell [dict create rise [dict replace $entry ratio 1.5 own 1.4 term 1 stages 3 arc {CLK to QN} slew 10 load 2]]]
    set text [gw::derate::sdc [dict create a_cell gatewear_tt b_cell gatewear_path_tt] $worst "gatewear derate -fresh nokit" \
        [dict create a_cell "not in the design, so over its whole tables"]]
    lsearch -all -inline -regexp [split $text \n] {^(set_timing|# Generated|# a_cell)}
} -result {{# Generated by `gatewear derate -fresh nokit`} {# a_cell: not in the design, so over its whole tables} {# a_cell rise: CLK to QN cell_fall at 10 ps and 2 fF, delay ratio 1.400000, slew term 1.0000 ps over 3 stages, ratio 1.500000} {set_timing_derate -late -cell_delay -rise 1.500000 [get_lib_cells gatewear_tt/a_cell]} {# a_cell fall: no delay arc starts on a fall of an input} {set_timing_derate -late -cell_delay -rise 1.250000 [get_lib_cells gatewear_path_tt/b_cell]} {set_timing_derate -late -cell_delay -fall 1.300000 [get_lib_cells gatewear_path_tt/b_cell]}}

test derate-sdc-past {a line set past the table says so with its slope and whole-table ratios} -body {
    set entry {ratio 1.4 own 0.93 term 0 stages 0 arc {CLK to QN} table cell_rise slew 100000 load 1.44 past 1
        slope 1.05 whole 1.4}
    set text [gw::derate::sdc [dict create a_cell gatewear_tt] [dict create a_cell [dict create rise $entry]] "gatewear derate"]
    lsearch -inline -regexp [split $text \n] {^# a_cell rise}
} -result {# a_cell rise: CLK to QN cell_rise at 100000 ps and 1.44 fF, more than one interval past the table, delay ratio 0.930000, slew term 0.0000 ps over 0 stages, end slope ratio 1.050000, whole-table ratio 1.400000, ratio 1.400000}

test derate-other-grid {tables on different grids fail naming the cell and table} -body {
    set aged [result nokit_cell $flat $flat -loads {1 3}]
    gw::derate::greatest [result nokit_cell $flat $flat] $aged $::stages
} -returnCodes error -result {nokit_cell: cell_rise from A to Y has another index_2 in the aged library}

test derate-missing-table {an aged arc without a fresh table fails naming it} -body {
    set fresh [result nokit_cell $flat $flat]
    set timing [lindex [dict get $fresh timings] 0]
    dict set timing tables [dict remove [dict get $timing tables] cell_fall]
    gw::derate::greatest $fresh [dict replace $fresh timings [list $timing]] $::stages
} -returnCodes error -result {nokit_cell: the aged library has no cell_fall from A to Y}

test derate-missing-transition {a delay table without its transition fails naming it} -body {
    set fresh [result nokit_cell $flat $flat]
    set timing [lindex [dict get $fresh timings] 0]
    dict set timing tables [dict remove [dict get $timing tables] fall_transition]
    set fresh [dict replace $fresh timings [list $timing]]
    gw::derate::greatest $fresh $fresh $::stages
} -returnCodes error -result {nokit_cell: cell_fall from A to Y has no fall_transition beside it}

test derate-garbled-value {a delay that is not a number fails naming the arc and entry} -body {
    set aged [result nokit_cell {{10 NaN} {30 40}} $flat]
    gw::derate::greatest [result nokit_cell $flat $flat] $aged $::stages
} -returnCodes error -result {nokit_cell: A to Y values row 0 entry 1 is not a number: "NaN"}

test derate-zero-delay {a fresh delay of zero fails naming the point} -body {
    set fresh [result nokit_cell {{0 20} {30 40}} $flat]
    gw::derate::greatest $fresh $fresh $::stages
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

test derate-report-cut {a report cut at an arc boundary stops the read} -body {
    set text [gw::read_text $fixture]
    set path [file join $scratch cut_boundary.txt]
    gw::write_text $path [string range $text 0 [expr {[string first "CLK ^ -> QN v" $text] - 1}]]
    gw::dcalc::read $path
} -returnCodes error -result "[file join $scratch cut_boundary.txt] ends without its arc count, so it may be cut short"

test derate-report-count {a count one above or one below the arcs stops the read} -body {
    list [catch {gw::dcalc::read [altered above.txt "Arc count: 10" "Arc count: 11"]} above] $above \
        [catch {gw::dcalc::read [altered below.txt "Arc count: 10" "Arc count: 9"]} below] $below
} -result [list 1 "[file join $scratch above.txt] holds 10 arcs, its last line counts 11" \
    1 "[file join $scratch below.txt] holds 10 arcs, its last line counts 9"]

test derate-report-after-count {a line after the arc count stops the read} -body {
    gw::dcalc::read [altered after.txt "Arc count: 10" "Arc count: 10\nDelay = 1.0"]
} -returnCodes error -match glob -result {*line 272: a line after the arc count}

test derate-report-zero {zero slews and loads are read as ordinary lookups} -body {
    set text [regsub -all {(input_net_transition|total_output_net_capacitance) = [0-9.]+} [gw::read_text $fixture] {\1 = 0.0000}]
    set path [file join $scratch zero.txt]
    gw::write_text $path $text
    lindex [dict get [gw::dcalc::read $path] gatewear_tt DFFHQNx1_ASAP7_75t_R] 0
} -result {CLK QN rise rise 0.0000 0.0000}

test derate-report-negative {a negative slew or load stops the read} -body {
    list [catch {gw::dcalc::read [altered negative.txt "input_net_transition = 20.0000" "input_net_transition = -0.0001"]} slew] \
        [string map [list $scratch/ ""] $slew] \
        [catch {gw::dcalc::read [altered negative_load.txt "total_output_net_capacitance = 1.4400" "total_output_net_capacitance = -1.4400"]} load] \
        [string map [list $scratch/ ""] $load]
} -result {1 {negative.txt line 7: a negative slew (-0.0001)} 1 {negative_load.txt line 8: a negative load (-1.4400)}}

test derate-report-empty {a report with no arc stops the read} -body {
    set path [file join $scratch empty.txt]
    gw::write_text $path "Arc count: 0\n"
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
        "|       total_output_net_capacitance = 1.5\nDelay = 20.0\nArc count: 1\n"]
    return $path
}

test derate-cli-design {a design's report restricts the ratio of the cells it holds, and says so} -body {
    set status [run_derate [library design_fresh {a_cell}] [library design_aged {a_cell}] -design [report design.txt a_cell]]
    list [lindex $status 0] [regexp -all -line {^# a_cell: at the 1 delay lookups of the design, 0 of them more than one interval past a table$} \
        [gw::read_text [file join $::scratch out_path.sdc]]]
} -result {0 1}

test derate-cli-design-unknown-cell {a design's report that names a cell the library lacks fails naming it} -body {
    run_derate [library unknown_fresh {a_cell}] [library unknown_aged {a_cell}] -design [report unknown.txt nokit_cell]
} -result {1 {gatewear derate: unknown.txt names gatewear_path_tt/nokit_cell, which unknown_fresh/tt does not hold}}

test derate-cli-design-garbled {a design report without its arc count stops the command} -body {
    set path [report cut.txt a_cell]
    gw::write_text $path [string map {"Arc count: 1\n" ""} [gw::read_text $path]]
    run_derate [library cut_fresh {a_cell}] [library cut_aged {a_cell}] -design $path
} -result {1 {gatewear derate: cut.txt ends without its arc count, so it may be cut short}}

test derate-cli-design-past {the SDC counts the design's lookups past a table} -body {
    set path [report past.txt a_cell]
    gw::write_text $path [string map {"input_net_transition = 7.5" "input_net_transition = 100000"} [gw::read_text $path]]
    set status [run_derate [library past_fresh {a_cell}] [library past_aged {a_cell}] -design $path]
    list [lindex $status 0] [regexp -all -line {^# a_cell: at the 1 delay lookups of the design, 1 of them more than one interval past a table$} \
        [gw::read_text [file join $::scratch out_path.sdc]]]
} -result {0 1}

file delete -force $scratch
cleanupTests
