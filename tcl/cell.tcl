# cell templates (cells/CELL.tcl)
namespace eval gw::cell {
    variable current
}

namespace eval gw::cell::dsl {}

proc gw::cell::load {name} {
    variable current
    set path [file join $::gw::root cells $name.tcl]
    if {![file exists $path]} {
        gw::fail CELL "no cell template for $name (looked for [file join cells $name.tcl])"
    }
    set current [dict create name $name family SEQ settle 20 pins {} group {} attributes {} \
        latch_node "" delays {} constraints {} pulses {} capacitance {} state {} path $path]
    if {[catch {namespace eval dsl [list source $path]} message options]} {
        gw::fail CELL "template [file join cells $name.tcl]: $message"
    }
    if {[dict get $current name] ne $name} {
        gw::fail CELL "template [file join cells $name.tcl] describes [dict get $current name]"
    }
    return $current
}

proc gw::cell::options {arguments allowed} {
    if {[llength $arguments] % 2} { error "options must come in pairs: $arguments" }
    set result [dict create]
    foreach {key value} $arguments {
        set name [string trimleft $key -]
        if {$name ni $allowed} { error "unknown option $key (allowed: $allowed)" }
        dict set result $name $value
    }
    return $result
}

proc gw::cell::dsl::cell {name} {
    dict set ::gw::cell::current name $name
}

proc gw::cell::dsl::family {name} {
    dict set ::gw::cell::current family $name
}

# output settling time per fF of load, in ps
proc gw::cell::dsl::settle {ps_per_ff} {
    dict set ::gw::cell::current settle $ps_per_ff
}

# Cell-level Liberty attributes, such as clock_gating_integrated_cell
proc gw::cell::dsl::attribute {name value} {
    dict set ::gw::cell::current attributes $name $value
}

# Netlist node of a clock gate's latch, which its hold tests watch
proc gw::cell::dsl::latch_node {node} {
    dict set ::gw::cell::current latch_node $node
}

proc gw::cell::dsl::pin {name direction args} {
    set spec [gw::cell::options $args {clock function state_function internal_node flags}]
    dict set spec direction $direction
    dict set ::gw::cell::current pins $name $spec
}

# The sequential group as Liberty writes it, for example
# group ff {IQN IQNN} {clocked_on CLK next_state !D}
proc gw::cell::dsl::group {kind variables attributes} {
    dict set ::gw::cell::current group [dict create kind $kind variables $variables attributes $attributes]
}

# An arc is run from -init with -steps, or in each of several -states
# ({init .. steps ..} each), of which the slowest is written at every point.
proc gw::cell::dsl::delay {pin related args} {
    set spec [gw::cell::options $args {type sense when init steps states}]
    if {[dict exists $spec states] == ([dict exists $spec init] || [dict exists $spec steps])} {
        error "delay $related to $pin: give -init and -steps, or -states"
    }
    if {![dict exists $spec states]} {
        dict set spec states [list [dict create init [dict get $spec init] steps [dict get $spec steps]]]
    }
    dict set spec pin $pin
    dict set spec related_pin $related
    dict lappend ::gw::cell::current delays $spec
}

proc gw::cell::dsl::constraint {pin related args} {
    set spec [gw::cell::options $args {type output when rise fall}]
    dict set spec pin $pin
    dict set spec related_pin $related
    dict lappend ::gw::cell::current constraints $spec
}

proc gw::cell::dsl::pulse {pin args} {
    set spec [gw::cell::options $args {when output rise fall}]
    dict set spec pin $pin
    dict lappend ::gw::cell::current pulses $spec
}

proc gw::cell::dsl::capacitance {pin states} {
    dict set ::gw::cell::current capacitance $pin $states
}

# How a stress state is set up: the stored value is written by an input
# sequence, then the inputs take their values in the given order. While the
# -transparent condition holds, the stored value follows -probability's pin.
proc gw::cell::dsl::state {stored args} {
    set spec [gw::cell::options $args {probability transparent write order output}]
    dict set spec stored $stored
    dict set ::gw::cell::current state $spec
}

# Reads the cell list file: one full cell name a line, # starts a comment.
# A name may be followed by the tables of a part of the cell, each a braced
# table name (CLK to Q, setup_falling rise, min_pulse_width fall when D).
# Returns the cells in order, each with its part (empty for the whole cell).
proc gw::cell::read_parts {path} {
    if {![file exists $path]} { gw::fail FILE "cells file $path does not exist" }
    set cells [dict create]
    set number 0
    foreach line [split [gw::read_text $path] \n] {
        incr number
        set line [string trim [regsub {#.*$} $line ""]]
        if {$line eq ""} continue
        if {[catch {lassign $line name}] || ![regexp {^[A-Za-z0-9_]+$} $name]} {
            gw::fail CELL "$path line $number: '$line' is not a cell name"
        }
        if {[dict exists $cells $name]} { gw::fail CELL "$path line $number: $name is listed twice" }
        dict set cells $name [lrange $line 1 end]
    }
    if {[dict size $cells] == 0} { gw::fail CELL "cells file $path names no cell" }
    return $cells
}

proc gw::cell::read_list {path} {
    dict keys [read_parts $path]
}

# A Liberty condition or function (!, & or *, | or +, ^, parentheses) as a
# Tcl expression over the variables of values. An unknown pin or sign stops.
proc gw::cell::condition_expr {text values} {
    set out ""
    foreach token [regexp -all -inline {[A-Za-z_][A-Za-z0-9_]*|[!&*|+^()]|\S} $text] {
        switch -- $token {
            & - * { append out " && " }
            | - + { append out " || " }
            ^ { append out " != " }
            ! - ( - ) { append out $token }
            default {
                if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $token]} { error "'$token' in the condition '$text'" }
                if {![dict exists $values $token]} { error "the condition '$text' names $token, which has no value" }
                append out [expr {[dict get $values $token] ? 1 : 0}]
            }
        }
    }
    return $out
}

# Value (0 or 1) of a condition for one assignment of its pins.
proc gw::cell::holds {text values} {
    if {[catch {expr [condition_expr $text $values]} value]} {
        gw::fail CELL "cannot evaluate the condition '$text': $value"
    }
    return [expr {$value ? 1 : 0}]
}

proc gw::cell::condition_pins {text} {
    lsort -unique [regexp -all -inline {[A-Za-z_][A-Za-z0-9_]*} $text]
}

# Every assignment of 0 and 1 to the pins, as dicts.
proc gw::cell::assignments {pins} {
    set result [list [dict create]]
    foreach pin $pins {
        set result [concat {*}[lmap values $result {
            list [dict replace $values $pin 0] [dict replace $values $pin 1]
        }]]
    }
    return $result
}

# Two conditions are the same when they agree on every assignment of their
# pins, so "(!ENA * !SE)" as the kit writes it matches "!ENA & !SE".
proc gw::cell::same_condition {first second} {
    if {[string trim $first] eq "" || [string trim $second] eq ""} {
        return [expr {[string trim $first] eq [string trim $second]}]
    }
    foreach values [assignments [lsort -unique [concat [condition_pins $first] [condition_pins $second]]]] {
        if {[holds $first $values] != [holds $second $values]} { return 0 }
    }
    return 1
}

# Probability that a condition holds when each pin is 1 with its own
# independent probability (probabilities maps pin to P).
proc gw::cell::probability {text probabilities} {
    set total 0.0
    foreach values [assignments [condition_pins $text]] {
        set p 1.0
        dict for {pin value} $values {
            if {![dict exists $probabilities $pin]} { gw::fail CELL "no probability for $pin of '$text'" }
            set pin_p [dict get $probabilities $pin]
            set p [expr {$p * ($value ? $pin_p : 1.0 - $pin_p)}]
        }
        if {[holds $text $values]} { set total [expr {$total + $p}] }
    }
    return $total
}
