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
    set current [dict create name $name family SEQ settle 20 pins {} group {} \
        delays {} constraints {} pulses {} capacitance {} state {} path $path]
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

proc gw::cell::dsl::pin {name direction args} {
    set spec [gw::cell::options $args {clock function}]
    dict set spec direction $direction
    dict set ::gw::cell::current pins $name $spec
}

# The sequential group as Liberty writes it, for example
# group ff {IQN IQNN} {clocked_on CLK next_state !D}
proc gw::cell::dsl::group {kind variables attributes} {
    dict set ::gw::cell::current group [dict create kind $kind variables $variables attributes $attributes]
}

proc gw::cell::dsl::delay {pin related args} {
    set spec [gw::cell::options $args {type sense when init steps}]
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
