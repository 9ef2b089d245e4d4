package require tcltest 2
namespace import tcltest::*
set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path [file join $root tcl]
package require gatewear

set scratch [file join /tmp gwtest-[pid] sidestate]
file delete -force $scratch
gw::deck::init [file join $scratch build] tt

# conditions
test sidestate-same-kit-form {the kit's (!ENA * !SE) is our !ENA & !SE} -body {
    list [gw::cell::same_condition "(!ENA * !SE)" "!ENA & !SE"] \
         [gw::cell::same_condition "(ENA) + (!ENA * SE)" "ENA | SE"] \
         [gw::cell::same_condition "!SE" "!SE"]
} -result {1 1 1}

test sidestate-differ {conditions that differ on one assignment are not the same, in either order} -body {
    list [gw::cell::same_condition "ENA | SE" "ENA & SE"] [gw::cell::same_condition "ENA & SE" "ENA | SE"] \
         [gw::cell::same_condition "D" "!D"] [gw::cell::same_condition "" "D"]
} -result {0 0 0 0}

test sidestate-garbled {a condition with a sign Liberty does not have stops} -body {
    gw::cell::holds "ENA % SE" {ENA 1 SE 0}
} -returnCodes error -match glob -result {*cannot evaluate the condition 'ENA % SE'*}

test sidestate-unknown-pin {a condition naming a pin without a value stops} -body {
    gw::cell::holds "ENA | TE" {ENA 1 SE 0}
} -returnCodes error -match glob -result {*names TE, which has no value*}

test sidestate-probability {P(ENA | SE) = 1 - (1 - 0.5)(1 - 0.1), by hand 0.55} -body {
    format %.6f [gw::cell::probability "ENA | SE" {ENA 0.5 SE 0.1}]
} -result 0.550000

test sidestate-probability-pin {a lone pin has its own probability} -body {
    format %.6f [gw::cell::probability D {D 0.9 CLK 0.5}]
} -result 0.900000

# stress states of the clock gate
test sidestate-stress-icg {while CLK is low IQ is ENA | SE; while CLK is high it takes P(ENA | SE)} -body {
    set context [dict create cell ICGx2_ASAP7_75t_R spec [gw::cell::load ICGx2_ASAP7_75t_R]]
    set states [gw::stress::states $context {CLK 0.5 ENA 0.5 SE 0.1}]
    set low {}
    set high 0.0
    foreach state $states {
        if {[dict get $state inputs CLK] == 0} {
            lappend low [expr {[dict get $state IQ] == ([dict get $state inputs ENA] || [dict get $state inputs SE])}]
        } elseif {[dict get $state IQ]} {
            set high [expr {$high + [dict get $state probability]}]
        }
    }
    list [llength $states] [lsort -unique $low] [format %.6f [expr {$high / 0.5}]] \
        [format %.6f [tcl::mathop::+ {*}[lmap state $states {dict get $state probability}]]]
} -result {12 1 0.550000 1.000000}

# unconditional tables from side states
proc timing {pin when rise {fall ""}} {
    set tables [dict create rise_constraint [dict create index_1 {5 10} index_2 {5 10} values $rise]]
    if {$fall ne ""} { dict set tables fall_constraint [dict create index_1 {5 10} index_2 {5 10} values $fall] }
    dict create pin $pin related_pin CLK timing_type setup_rising timing_sense "" when $when tables $tables
}

test sidestate-largest {the unconditional table is the larger side state at every entry, whichever comes first} -body {
    set first [timing D "SE" {{1 5} {3 2}}]
    set second [timing D "!SE" {{2 4} {3 7}}]
    list [dict get [lindex [gw::char::unconditional [list $first $second]] 0] tables rise_constraint values] \
         [dict get [lindex [gw::char::unconditional [list $second $first]] 0] tables rise_constraint values]
} -result {{{2 5} {3 7}} {{2 5} {3 7}}}

test sidestate-one-state {with one side state the unconditional table is that state's, marked derived} -body {
    set derived [lindex [gw::char::unconditional [list [timing ENA "!SE" {{1 2} {3 4}} {{5 6} {7 8}}]]] 0]
    list [dict get $derived when] [dict get $derived derived] [dict get $derived tables rise_constraint values] \
        [dict get $derived tables fall_constraint values]
} -result {{} 1 {{1 2} {3 4}} {{5 6} {7 8}}}

test sidestate-edge-missing {an edge only some side states have is not written unconditionally} -body {
    set derived [lindex [gw::char::unconditional [list [timing D "SE" {{1 2} {3 4}} {{1 1} {1 1}}] \
        [timing D "!SE" {{1 2} {3 4}}]]] 0]
    dict keys [dict get $derived tables]
} -result rise_constraint

test sidestate-unconditional-given {a pin with an unconditional table of its own gets none derived} -body {
    gw::char::unconditional [list [timing D "" {{1 2} {3 4}}] [timing D "SE" {{1 2} {3 4}}]]
} -result {}

test sidestate-grids {side states on different grids stop} -body {
    set other [timing D "!SE" {{1 2} {3 4}}]
    dict set other tables rise_constraint index_2 {5 20}
    gw::char::unconditional [list [timing D "SE" {{1 2} {3 4}}] $other]
} -returnCodes error -match glob -result {*side states lie on different grids*}

test sidestate-check-derived {our check passes a derived table equal to the largest side state and fails one that is not} -body {
    set first [timing D "SE" {{1 5} {3 2}}]
    set second [timing D "!SE" {{2 4} {3 7}}]
    set derived [lindex [gw::char::unconditional [list $first $second]] 0]
    set result [dict create cell nokit_cell timings [list $first $second $derived]]
    set wrong $derived
    dict set wrong tables rise_constraint values {{2 5} {3 6}}
    set broken [dict create cell nokit_cell timings [list $first $second $wrong]]
    list [lindex [gw::check::derived_row $result $derived rise "D setup_rising rise"] 0] \
         [lindex [gw::check::derived_row $broken $wrong rise "D setup_rising rise"] 0]
} -result {ok miss}

# slowest state of a delay arc
test sidestate-arc-edges {a combinational_fall arc has the fall tables only} -body {
    list [gw::char::arc_quantities {type combinational_fall}] [gw::char::arc_edges {type combinational_fall}] \
         [gw::char::arc_edges {type combinational}]
} -result {{cell_fall fall_transition} fall {rise fall}}

test sidestate-slowest {the slowest state sets each point and edge, with its own transition, in either order} -body {
    set arc [dict create pin GCLK related_pin CLK type combinational states {{init {} steps {}} {init {} steps {}}}]
    set context [dict create cell ICGx2 header {slew_derate_from_library 1.0}]
    set runs [list {d0r 10e-12 t0r 5e-12 d0f 20e-12 t0f 6e-12} {d0r 11e-12 t0r 7e-12 d0f 19e-12 t0f 8e-12}]
    rename ::gw::pool::simulate ::saved_simulate
    rename ::gw::char::delay_deck ::saved_delay_deck
    proc ::gw::pool::simulate {deck names {optional {}} {what ""} {kind ""}} { lindex $::order [incr ::index] }
    proc ::gw::char::delay_deck {context arc state slew loads} { list deck {} }
    set answers {}
    foreach order [list $runs [lreverse $runs]] {
        set index -1
        set grid [dict create]
        gw::char::run_delay_points $context $arc grid {5} {1.44}
        lappend answers [lmap quantity {cell_rise rise_transition cell_fall fall_transition} {
            format %.1f [dict get $grid [gw::char::key 5 1.44] $quantity]
        }]
    }
    set answers
} -cleanup {
    rename ::gw::pool::simulate {}
    rename ::gw::char::delay_deck {}
    rename ::saved_simulate ::gw::pool::simulate
    rename ::saved_delay_deck ::gw::char::delay_deck
} -result {{11.0 7.0 20.0 6.0} {11.0 7.0 20.0 6.0}}

test sidestate-delay-both {a delay arc with -states and -init as well stops} -body {
    set ::gw::cell::current [dict create delays {}]
    gw::cell::dsl::delay Y A -type combinational -init {A 0} -steps {{A 1 Y fall}} -states {{init {A 0} steps {}}}
} -returnCodes error -match glob -result {*give -init and -steps, or -states*}

test sidestate-delay-one-state {a delay arc with -init and -steps has one state} -body {
    set ::gw::cell::current [dict create delays {}]
    gw::cell::dsl::delay Y A -type combinational -init {A 0} -steps {{A 1 Y fall}}
    dict get [lindex [dict get $::gw::cell::current delays] 0] states
} -result {{init {A 0} steps {{A 1 Y fall}}}}

# kit and Liberty
test sidestate-kit-default-type {a kit arc without timing_type is combinational} -body {
    set found {}
    foreach entry [gw::kit::cell_indexes [gw::kit::library_file TT] ICGx2_ASAP7_75t_R] {
        if {[dict get $entry pin] eq "GCLK" && [dict get $entry table] eq "cell_rise"} { lappend found [dict get $entry timing_type] }
    }
    set found
} -result combinational

test sidestate-liberty-statetable {a statetable group quotes both lists and its table} -body {
    set context [gw::char::context ICGx2_ASAP7_75t_R tt {} {{CLK to GCLK}}]
    set result [dict create cell ICGx2_ASAP7_75t_R area 1.0 pins [dict get $context spec pins] \
        group [dict get $context spec group] attributes [dict get $context spec attributes] timings {}]
    dict set result pins CLK capacitance 1.0
    foreach pin {CLK ENA SE} {
        foreach name {capacitance rise_capacitance fall_capacitance} { dict set result pins $pin $name 1.0 }
    }
    set text [gw::liberty::cell_group $context $result]
    list [regexp {\n    statetable \("CLK ENA SE", "IQ"\) \{\n      table : "L L L : - : L, [^"]*H - - : - : N";\n    \}} $text] \
         [regexp {clock_gating_integrated_cell : latch_posedge_precontrol;} $text] \
         [regexp {pin \(GCLK\) \{\n      direction : output;\n      state_function : "CLK & IQ";\n      clock_gate_out_pin : true;} $text] \
         [regexp {pin \(IQ\) \{\n      direction : internal;\n      internal_node : "IQ";\n    \}} $text] \
         [regexp {clock_gate_enable_pin : true;} $text]
} -result {1 1 1 1 1}

test sidestate-icg-library-name {the clock-gate library sits beside the merged one} -body {
    list [gw::char::icg_library gatewear_tt] [gw::char::icg_library gatewear_aged10y_tt]
} -result {gatewear_icg_tt gatewear_aged10y_icg_tt}

test sidestate-path-library-name {the gate library sits beside the merged one} -body {
    list [gw::char::path_library gatewear_tt] [gw::char::path_library gatewear_aged10y_tt]
} -result {gatewear_path_tt gatewear_aged10y_path_tt}

# merged files of a folder
proc fake_cell {folder cell group {attributes {}}} {
    gw::write_text [file join $folder $cell.result] \
        "[dict create cell $cell timings {} group $group attributes $attributes]\n"
    gw::write_text [file join $folder $cell.lib] "library (gatewear_tt_$cell) {\n  delay_model : table_lookup;\n  cell ($cell) {\n    area : 0.1;\n  }\n}\n"
}

proc merged {folder} {
    lmap path [lsort [glob -directory $folder gatewear_*.lib]] {
        set text [gw::read_text $path]
        regexp {^library \(([^)]*)\)} $text -> name
        list [file tail $path] $name {*}[lmap {match cell} [regexp -all -inline {\n  cell \(([^)]*)\)} $text] {set cell}]
    }
}

test sidestate-merge-files {flops, gates and clock gates go into three merged files} -body {
    set folder [file join $scratch merge aged10y tt]
    file mkdir $folder
    fake_cell $folder latch_cell {kind latch variables {IQ IQN}}
    fake_cell $folder gate_cell {}
    fake_cell $folder clock_gate_cell {kind statetable variables {{CLK ENA} IQ}} \
        {clock_gating_integrated_cell latch_posedge_precontrol}
    fake_cell $folder flop_cell {kind ff variables {IQ IQN}}
    fake_cell $folder other_gate_cell {}
    gw::char::merge $folder tt gatewear_aged10y_tt [gw::char::library_cells $folder]
    merged $folder
} -result {{gatewear_icg_tt.lib gatewear_aged10y_icg_tt clock_gate_cell}\
    {gatewear_path_tt.lib gatewear_aged10y_path_tt gate_cell other_gate_cell}\
    {gatewear_tt.lib gatewear_aged10y_tt flop_cell latch_cell}}

test sidestate-merge-flops-only {a folder without gates or clock gates gets the flop library alone, and loses the others of an earlier run} -body {
    set folder [file join $scratch merge flops tt]
    file mkdir $folder
    fake_cell $folder flop_cell {kind ff variables {IQ IQN}}
    gw::write_text [file join $folder gatewear_icg_tt.lib] "library (gatewear_icg_tt) {\n}\n"
    gw::write_text [file join $folder gatewear_path_tt.lib] "library (gatewear_path_tt) {\n}\n"
    gw::char::merge $folder tt gatewear_tt [gw::char::library_cells $folder]
    merged $folder
} -result {{gatewear_tt.lib gatewear_tt flop_cell}}

file delete -force $scratch
cleanupTests
