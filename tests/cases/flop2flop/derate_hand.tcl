#!/usr/bin/env tclsh
# Recomputes the derate lines of INVx1 and DFFHQNx1 from the fresh and aged
# Liberty tables, read, interpolated and divided here, with INVx1 as the
# receiver of the aged output slew, and compares them with the SDC files that
# gatewear derate wrote. With -design, the points are the lookups of the
# OpenSTA report that the SDC was restricted to.
#
# tclsh derate_hand.tcl ?-fresh DIR? ?-aged DIR? ?-sdc FILE? ?-design REPORT?

set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname [file dirname $here]]]
source [file join $root tests cases hand_deck.tcl]
source [file join $here liberty_tables.tcl]
cd $root

set options [hand_options "derate hand check" [dict create -fresh lib/fresh -aged lib/aged10y -sdc lib/age10y.sdc -design ""] $argv]
proc stop {message} { hand_stop "derate hand check" $message }

# Input edge of each table: the inverter's rising input gives its falling
# output, and the flop's clock rises for both QN edges.
set cells {
    INVx1_ASAP7_75t_R {Y A _path {cell_rise fall cell_fall rise}}
    DFFHQNx1_ASAP7_75t_R {QN CLK "" {cell_rise rise cell_fall rise}}
}
set receiver INVx1_ASAP7_75t_R
set receiver_tables {rise cell_fall fall cell_rise}

proc table {side cell pin related name} {
    global options
    if {[catch {liberty_table [file join [dict get $options $side] tt $cell.lib] $cell $pin $related $name} found]} {
        stop $found
    }
    return $found
}

# Lookups of a design report per cell, as {arc slew load}, the arc written
# as report_dcalc writes it (A ^ -> Y v)
proc design_lookups {path} {
    if {![file exists $path]} { stop "no design report $path" }
    set lookups [dict create]
    set cell ""
    foreach line [split [read [set channel [open $path]]][close $channel] \n] {
        if {[regexp {^Library: (\S+)$} $line -> library]} continue
        if {[regexp {^Cell: (\S+)$} $line -> name]} { set cell $library/$name; continue }
        if {[regexp {^\S+ [\^v] -> \S+ [\^v]$} $line]} { set arc $line; set slew ""; continue }
        if {[regexp {input_net_transition = (\S+)$} $line -> value] && $slew eq ""} { set slew $value; continue }
        if {[regexp {total_output_net_capacitance = (\S+)$} $line -> load]} continue
        if {[regexp {^Delay = } $line]} { dict lappend lookups $cell [list $arc $slew $load] }
    }
    return $lookups
}

# points of one table: the design's lookups of its arc and edges, or the grid
# for a cell that the design does not use
proc points {cell related pin name edge grid} {
    global lookups library
    if {$lookups eq "" || ![dict exists $lookups $library/$cell]} {
        set points {}
        foreach slew [lindex $grid 0] {
            foreach load [lindex $grid 1] { lappend points $slew $load }
        }
        return $points
    }
    set arrows {rise ^ fall v}
    set arc "$related [dict get $arrows $edge] -> $pin [dict get $arrows [expr {$name eq "cell_rise" ? "rise" : "fall"}]]"
    set points {}
    foreach lookup [dict get $lookups $library/$cell] {
        if {[lindex $lookup 0] eq $arc} { lappend points [lindex $lookup 1] [lindex $lookup 2] }
    }
    return $points
}

set lookups ""
if {[dict get $options -design] ne ""} { set lookups [design_lookups [dict get $options -design]] }
set sdc [dict get $options -sdc]
set misses 0
dict for {cell entry} $cells {
    lassign $entry pin related part edges
    set path [file rootname $sdc]$part[file extension $sdc]
    if {![file exists $path]} { stop "no SDC $path" }
    set text [read [set channel [open $path]]][close $channel]
    if {![regexp "get_lib_cells (\[A-Za-z0-9_\]+)/$cell\\\]" $text -> library]} { stop "$path has no line for $cell" }

    # greatest ratio per input edge over its points
    set best [dict create rise 0.0 fall 0.0]
    set where [dict create rise "" fall ""]
    foreach {name edge} $edges {
        set output [expr {$name eq "cell_rise" ? "rise" : "fall"}]
        set before [table -fresh $cell $pin $related $name]
        set after [table -aged $cell $pin $related $name]
        set slew_before [table -fresh $cell $pin $related ${output}_transition]
        set slew_after [table -aged $cell $pin $related ${output}_transition]
        set next [table -fresh $receiver Y A [dict get $receiver_tables $output]]
        foreach {slew load} [points $cell $related $pin $name $edge $before] {
            set fresh [liberty_lookup $before $slew $load]
            set aged [liberty_lookup $after $slew $load]
            set out_before [liberty_lookup $slew_before $slew $load]
            set out_after [liberty_lookup $slew_after $slew $load]
            set term [expr {[liberty_lookup $next $out_after $load] - [liberty_lookup $next $out_before $load]}]
            if {$term < 0} { set term 0.0 }
            set ratio [expr {($aged + $term) / $fresh}]
            if {$ratio > [dict get $best $edge]} {
                dict set best $edge $ratio
                dict set where $edge [format "%s at %g ps and %g fF" $name $slew $load]
            }
        }
    }

    # the SDC's lines
    foreach edge {rise fall} {
        if {[dict get $where $edge] eq ""} {
            if {[regexp "set_timing_derate -late -cell_delay -$edge \\S+ \\\[get_lib_cells \\S+/$cell\\\]" $text]} {
                puts "derate hand check: $path has a $edge line for $cell, which has no arc from a $edge"
                incr misses
            }
            continue
        }
        if {![regexp "set_timing_derate -late -cell_delay -$edge (\\S+) \\\[get_lib_cells \[A-Za-z0-9_\]+/$cell\\\]" $text -> written]} {
            stop "$path has no $edge derate line for $cell"
        }
        if {![regexp "# $cell $edge: $related to $pin (\\S+) at (\\S+) ps and (\\S+) fF" $text -> name slew load]} {
            stop "$path names no $edge point for $cell"
        }
        set expected [expr {max([dict get $best $edge], 1.0)}]
        puts [format "derate hand check: %s %s: by hand %.6f (%s), SDC %s (%s at %s ps and %s fF)" \
            $cell $edge $expected [dict get $where $edge] $written $name $slew $load]
        if {abs($written - $expected) > 1e-5 * $expected || "$name at $slew ps and $load fF" ne [dict get $where $edge]} {
            incr misses
        }
    }
}
if {$misses} { stop "differs ($misses lines)" }
puts "derate hand check: pass"
