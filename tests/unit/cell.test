package require tcltest 2
namespace import tcltest::*
set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path [file join $root tcl]
package require gatewear

set cases [file join $root tests cases cell]

# {pin related_pin timing_type table when} of every table a template produces
proc template_tables {spec} {
    set out {}
    foreach arc [dict get $spec delays] {
        set when [expr {[dict exists $arc when] ? [dict get $arc when] : ""}]
        foreach table {cell_rise cell_fall rise_transition fall_transition} {
            lappend out [list [dict get $arc pin] [dict get $arc related_pin] [dict get $arc type] $table $when]
        }
    }
    foreach constraint [dict get $spec constraints] {
        foreach edge {rise fall} {
            if {![dict exists $constraint $edge]} continue
            lappend out [list [dict get $constraint pin] [dict get $constraint related_pin] \
                [dict get $constraint type] ${edge}_constraint ""]
        }
    }
    foreach pulse [dict get $spec pulses] {
        foreach edge {rise fall} {
            if {![dict exists $pulse $edge]} continue
            set pin [dict get $pulse pin]
            lappend out [list $pin $pin min_pulse_width ${edge}_constraint [dict get $pulse when]]
        }
    }
    return [lsort -unique $out]
}

# the same for the kit's cell group
proc kit_tables {cell} {
    set out {}
    foreach entry [gw::kit::cell_indexes [gw::kit::library_file TT] $cell] {
        lappend out [list [dict get $entry pin] [dict get $entry related_pin] [dict get $entry timing_type] \
            [dict get $entry table] [string map {\" ""} [dict get $entry when]]]
    }
    return [lsort -unique $out]
}

# entries of the first list that the second lacks
proc missing_from {first second} {
    lmap entry $first { if {$entry in $second} continue; set entry }
}

test cell-load-dhl {DHLx2 template loads} -body {
    set spec [gw::cell::load DHLx2_ASAP7_75t_R]
    list [dict get $spec name] [lsort [dict keys [dict get $spec pins]]] [dict get $spec group kind]
} -result {DHLx2_ASAP7_75t_R {CLK D Q} latch}

test cell-load-dff {DFFHQNx1 template loads} -body {
    set spec [gw::cell::load DFFHQNx1_ASAP7_75t_R]
    list [dict get $spec name] [lsort [dict keys [dict get $spec pins]]] [dict get $spec group kind]
} -result {DFFHQNx1_ASAP7_75t_R {CLK D QN} ff}

test cell-load-missing {a missing template fails naming it} -body {
    gw::cell::load nokit_cell
} -returnCodes error -result {no cell template for nokit_cell (looked for cells/nokit_cell.tcl)}

test cell-list-read {names are read and comments dropped} -body {
    gw::cell::read_list [file join $cases list.txt]
} -result {DHLx2_ASAP7_75t_R DFFHQNx1_ASAP7_75t_R}

test cell-list-missing {a missing cells file fails naming it} -body {
    gw::cell::read_list [file join $cases nokit.txt]
} -returnCodes error -result "cells file [file join $cases nokit.txt] does not exist"

test cell-list-garbled {a garbled line fails naming its line number} -body {
    gw::cell::read_list [file join $cases garbled.txt]
} -returnCodes error -match glob -result "[file join $cases garbled.txt] line 3: *"

test cell-list-empty {a list with no names fails} -body {
    gw::cell::read_list [file join $cases empty.txt]
} -returnCodes error -result "cells file [file join $cases empty.txt] names no cell"

test cell-parts-read {a part follows its cell name, a whole cell has none} -body {
    gw::cell::read_parts [file join $cases part.txt]
} -result {DHLx2_ASAP7_75t_R {} DFFHQNx1_ASAP7_75t_R {{CLK to QN} {setup_rising rise}}}

test cell-parts-unclosed {a part with an unclosed brace fails naming its line} -body {
    gw::cell::read_parts [file join $cases unclosed.txt]
} -returnCodes error -match glob -result "[file join $cases unclosed.txt] line 2: *is not a cell name"

test cell-parts-twice {a cell listed twice fails} -body {
    gw::cell::read_parts [file join $cases twice.txt]
} -returnCodes error -result "[file join $cases twice.txt] line 3: DHLx2_ASAP7_75t_R is listed twice"

test cell-part-spec {a part keeps only the tables it names} -body {
    set spec [gw::char::part_spec [gw::cell::load DFFHQNx1_ASAP7_75t_R] {{CLK to QN} {hold_rising fall} {min_pulse_width rise when !D}}]
    list [lmap arc [dict get $spec delays] {gw::char::table_name delay $arc}] \
        [lmap entry [dict get $spec constraints] {list [dict get $entry type] [dict exists $entry rise] [llength [dict get $entry fall]]}] \
        [lmap entry [dict get $spec pulses] {list [dict get $entry when] [dict exists $entry rise] [dict exists $entry fall]}] \
        [dict keys [dict get $spec capacitance]]
} -result {{{CLK to QN}} {{hold_rising 0 2}} {{!D 1 0}} {CLK D}}

test cell-part-unknown {a part that names a table the template lacks fails naming it} -body {
    gw::char::part_spec [gw::cell::load DFFHQNx1_ASAP7_75t_R] {{CLK to QN} {setup_falling rise}}
} -returnCodes error -result {DFFHQNx1_ASAP7_75t_R: the part names the table 'setup_falling rise', which the template does not have}

foreach cell {DHLx2_ASAP7_75t_R DFFHQNx1_ASAP7_75t_R DFFLQx4_ASAP7_75t_R} {
    test cell-kit-tables-$cell "$cell template and kit Liberty have the same tables" -body {
        set ours [template_tables [gw::cell::load $cell]]
        set theirs [kit_tables $cell]
        list [expr {[llength $theirs] > 0}] [missing_from $theirs $ours] [missing_from $ours $theirs]
    } -result {1 {} {}}
}

cleanupTests
