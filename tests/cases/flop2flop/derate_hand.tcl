#!/usr/bin/env tclsh
# Hand check of the SDC lines of gatewear derate, recomputed from the Liberty
# tables and, with -design, from a design's OpenSTA report.
#
# tclsh derate_hand.tcl ?-fresh DIR? ?-aged DIR? ?-sdc FILE? ?-design REPORT?

set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname [file dirname $here]]]
source [file join $root tests cases hand_deck.tcl]
source [file join $here liberty_tables.tcl]
cd $root

set options [hand_options "derate hand check" [dict create -fresh lib/fresh -aged lib/aged10y -sdc lib/age10y.sdc -design ""] $argv]
proc stop {message} { hand_stop "derate hand check" $message }

# Each cell's output pin, SDC suffix and delay tables as {related table
# input_edge}. OpenSTA picks the derate by the input edge, so a negative-unate
# cell_rise goes to the fall line and a clock arc goes to the rise line.
set cells {
    INVx1_ASAP7_75t_R {Y _path {A cell_rise fall A cell_fall rise}}
    NOR2xp33_ASAP7_75t_R {Y _path {A cell_rise fall A cell_fall rise B cell_rise fall B cell_fall rise}}
    BUFx2_ASAP7_75t_R {Y _path {A cell_rise rise A cell_fall fall}}
    DFFHQNx1_ASAP7_75t_R {QN "" {CLK cell_rise rise CLK cell_fall rise}}
    DHLx2_ASAP7_75t_R {Q "" {CLK cell_rise rise CLK cell_fall rise D cell_rise rise D cell_fall fall}}
}
set receiver INVx1_ASAP7_75t_R
set stage_limit 8
set settled 0.01

proc table {side cell pin related name} {
    global options
    if {[catch {liberty_table [file join [dict get $options $side] tt $cell.lib] $cell $pin $related $name} found]} {
        stop $found
    }
    return $found
}

proc output_edge {name} { expr {$name eq "cell_rise" ? "rise" : "fall"} }
proc opposite {edge} { expr {$edge eq "rise" ? "fall" : "rise"} }

# receiver tables per input edge: delay and output transition
foreach edge {rise fall} {
    set name [expr {$edge eq "rise" ? "cell_fall" : "cell_rise"}]
    set receiver_delay($edge) [table -fresh $receiver Y A $name]
    set receiver_slew($edge) [table -fresh $receiver Y A [opposite $edge]_transition]
}

# One receiver stage: delay difference and the two output transitions
proc stage {edge fresh aged load} {
    global receiver_delay receiver_slew
    set delay $receiver_delay($edge)
    set slew $receiver_slew($edge)
    return [list [expr {[liberty_lookup $delay $aged $load] - [liberty_lookup $delay $fresh $load]}] \
        [liberty_lookup $slew $fresh $load] [liberty_lookup $slew $aged $load]]
}

proc chain_done {fresh aged count} {
    expr {abs($aged - $fresh) < $::settled || $count >= $::stage_limit}
}

# rest of the chain with every stage at one load, from stage count + 1
proc chain_at {edge fresh aged load count} {
    set sum 0.0
    while 1 {
        lassign [stage $edge $fresh $aged $load] difference fresh aged
        set sum [expr {$sum + $difference}]
        incr count
        set edge [opposite $edge]
        if {[chain_done $fresh $aged $count]} { return $sum }
    }
}

# Slew term of an output edge with fresh and aged transitions at a load, as
# {term stages loads}. Stage 1 sees the cell's load, and every later stage
# takes the index load whose chain to the end adds the most.
proc slew_term {edge fresh aged load} {
    global receiver_delay
    if {$aged <= $fresh} { return {0.0 0 {}} }
    set sum 0.0
    set count 0
    set loads {}
    while 1 {
        if {$count > 0} {
            set best ""
            foreach candidate [lindex $receiver_delay($edge) 1] {
                set rest [chain_at $edge $fresh $aged $candidate $count]
                if {$best eq "" || $rest > $best} {
                    set best $rest
                    set load $candidate
                }
            }
        }
        lassign [stage $edge $fresh $aged $load] difference fresh aged
        set sum [expr {$sum + $difference}]
        lappend loads $load
        incr count
        set edge [opposite $edge]
        if {[chain_done $fresh $aged $count]} break
    }
    return [list [expr {max($sum, 0.0)}] $count $loads]
}

# Tables of one delay arc, fresh and aged, with the output transitions
proc arc_tables {cell pin related name} {
    set transition [output_edge $name]_transition
    return [dict create related $related table $name \
        fresh [table -fresh $cell $pin $related $name] aged [table -aged $cell $pin $related $name] \
        fresh_slew [table -fresh $cell $pin $related $transition] aged_slew [table -aged $cell $pin $related $transition]]
}

# ratio of one arc at one point
proc point_ratio {arc slew load} {
    set fresh [liberty_lookup [dict get $arc fresh] $slew $load]
    set aged [liberty_lookup [dict get $arc aged] $slew $load]
    if {$fresh <= 0} { stop "fresh delay $fresh ps of [dict get $arc related] [dict get $arc table] at $slew ps and $load fF" }
    lassign [slew_term [output_edge [dict get $arc table]] \
        [liberty_lookup [dict get $arc fresh_slew] $slew $load] [liberty_lookup [dict get $arc aged_slew] $slew $load] $load] term stages
    return [dict create related [dict get $arc related] table [dict get $arc table] slew $slew load $load \
        own [expr {$aged / $fresh}] term $term stages $stages ratio [expr {($aged + $term) / $fresh}] past 0]
}

# Past side of one index: low or high when the value lies more than one
# interval beyond that end
proc past_side {index value} {
    set first [lindex $index 0]
    set last [lindex $index end]
    if {$value < $first - ([lindex $index 1] - $first)} { return low }
    if {$value > $last + ($last - [lindex $index end-1])} { return high }
    return ""
}

proc clamp {index value} {
    expr {min(max($value, [lindex $index 0]), [lindex $index end])}
}

# aged over fresh slope of the end interval on one axis (0 slew, 1 load)
proc slope_ratio {arc axis side slew load} {
    set index [lindex [dict get $arc fresh] $axis]
    set ends [expr {$side eq "high" ? [lrange $index end-1 end] : [lrange $index 0 1]}]
    set slopes {}
    foreach side {fresh aged} {
        set values {}
        foreach end $ends {
            set point [expr {$axis == 0 ? [list $end $load] : [list $slew $end]}]
            lappend values [liberty_lookup [dict get $arc $side] {*}$point]
        }
        lappend slopes [expr {[lindex $values 1] - [lindex $values 0]}]
    }
    lassign $slopes fresh aged
    if {$fresh <= 0} {
        stop "the fresh [dict get $arc related] [dict get $arc table] does not grow over its end interval on axis [expr {$axis + 1}], so a lookup past it has no bound"
    }
    return [expr {$aged / $fresh}]
}

# ratio of a design lookup, bounded where it lies past the table
proc lookup_ratio {arc slew load whole} {
    set entry [point_ratio $arc $slew $load]
    set slew_side [past_side [lindex [dict get $arc fresh] 0] $slew]
    set load_side [past_side [lindex [dict get $arc fresh] 1] $load]
    if {$slew_side eq "" && $load_side eq ""} { return $entry }
    set slopes {}
    if {$slew_side ne ""} {
        set held [expr {$load_side eq "" ? $load : [clamp [lindex [dict get $arc fresh] 1] $load]}]
        lappend slopes [slope_ratio $arc 0 $slew_side $slew $held]
    }
    if {$load_side ne ""} {
        set held [expr {$slew_side eq "" ? $slew : [clamp [lindex [dict get $arc fresh] 0] $slew]}]
        lappend slopes [slope_ratio $arc 1 $load_side $held $load]
    }
    set slope [tcl::mathfunc::max {*}$slopes]
    return [dict replace $entry past 1 slope $slope whole $whole \
        ratio [expr {max([dict get $entry ratio], $whole, $slope)}]]
}

# Lookups of a design report as {library/cell {arc slew load ...}}, the arc
# written as report_dcalc writes it (A ^ -> Y v). The report must end with
# its arc count, and every line must be one of report_dcalc's shapes.
proc design_lookups {path} {
    if {![file exists $path]} { stop "no design report $path" }
    set lookups [dict create]
    set cell ""
    set arc ""
    set arcs 0
    set count ""
    set number {[0-9]+(?:\.[0-9]+)?(?:[eE][-+]?[0-9]+)?}
    set shapes [list {^$} {^\.+$} {^Arc sense: \S+$} {^Arc type: .+$} {^P = \S+ V = \S+ T = \S+$} \
        {^\|(\s+\S+)+$} {^v\s+-+$} "^$number \\|(\\s+$number)+$" {^Table value = \S+$} \
        {^PVT scale factor = \S+$} {^Slew = \S+$} {^Driver waveform slew = \S+$}]
    set line_number 0
    foreach line [split [read [set channel [open $path]]][close $channel] \n] {
        incr line_number
        if {$count ne "" && $line ne ""} { stop "$path has a line after its arc count (line $line_number)" }
        if {[regexp {^Library: (\S+)$} $line -> library]} { set cell ""; continue }
        if {[regexp {^Cell: (\S+)$} $line -> name]} {
            if {![info exists library]} { stop "$path names cell $name before a library (line $line_number)" }
            set cell $library/$name
            continue
        }
        if {[regexp {^\S+ [\^v] -> \S+ [\^v]$} $line]} {
            if {$cell eq ""} { stop "$path has arc $line outside a cell (line $line_number)" }
            if {$arc ne ""} { stop "$path gives no delay for arc $arc of $cell (line $line_number)" }
            set arc $line
            set slew ""
            set load ""
            incr arcs
            continue
        }
        if {[regexp {^-+ input_net_transition = (\S+)$} $line -> value]} {
            if {$arc ne "" && $slew eq ""} { set slew $value }
            continue
        }
        if {[regexp {^\|\s+total_output_net_capacitance = (\S+)$} $line -> value]} {
            if {$arc ne "" && $load eq ""} { set load $value }
            continue
        }
        if {[regexp {^Delay = (\S+)$} $line]} {
            if {$arc eq ""} { stop "$path has a delay outside an arc (line $line_number)" }
            foreach {what value} [list slew $slew load $load] {
                if {![string is double -strict $value] || $value < 0} {
                    stop "$path gives $arc of $cell the $what '$value' (line $line_number)"
                }
            }
            dict lappend lookups $cell [list $arc $slew $load]
            set arc ""
            continue
        }
        if {[regexp {^Arc count: ([0-9]+)$} $line -> count]} {
            if {$arc ne ""} { stop "$path gives no delay for arc $arc of $cell" }
            continue
        }
        set known 0
        foreach shape $shapes {
            if {[regexp $shape $line]} { set known 1; break }
        }
        if {!$known} { stop "$path line $line_number is not of report_dcalc's shapes: $line" }
    }
    if {$count eq ""} { stop "$path does not end with its arc count" }
    if {$count != $arcs} { stop "$path counts $count arcs and holds $arcs" }
    return $lookups
}

# report_dcalc's arc of a table: input edge of the table, output edge of its name
proc report_arc {related pin name edge} {
    set arrows {rise ^ fall v}
    return "$related [dict get $arrows $edge] -> $pin [dict get $arrows [output_edge $name]]"
}

# the hand line in the SDC comment's form
proc describe {cell edge entry pin} {
    set text [format "# %s %s: %s to %s %s at %g ps and %g fF, " $cell $edge [dict get $entry related] $pin \
        [dict get $entry table] [dict get $entry slew] [dict get $entry load]]
    if {[dict get $entry past]} { append text "more than one interval past the table, " }
    append text [format "delay ratio %.6f, slew term %.4f ps over %d stages, " \
        [dict get $entry own] [dict get $entry term] [dict get $entry stages]]
    if {[dict get $entry past]} {
        append text [format "end slope ratio %.6f, whole-table ratio %.6f, " [dict get $entry slope] [dict get $entry whole]]
    }
    return [append text [format "ratio %.6f" [dict get $entry ratio]]]
}

proc near {written expected} {
    expr {[string is double -strict $written] && abs($written - $expected) <= 1e-5 * max(abs($expected), 1e-9)}
}

set lookups ""
if {[dict get $options -design] ne ""} { set lookups [design_lookups [dict get $options -design]] }
set sdc [dict get $options -sdc]
set misses 0
set number {[-+0-9.eE]+}
dict for {cell entry} $cells {
    lassign $entry pin part arcs
    set path [file rootname $sdc]$part[file extension $sdc]
    if {![file exists $path]} { stop "no SDC $path" }
    set text [read [set channel [open $path]]][close $channel]
    if {![regexp "get_lib_cells (\[A-Za-z0-9_\]+)/$cell\\\]" $text -> library]} { stop "$path has no line for $cell" }

    # greatest ratio per input edge over the whole tables
    set tables {}
    set whole [dict create]
    foreach {related name edge} $arcs {
        set arc [arc_tables $cell $pin $related $name]
        lappend tables $arc $edge
        lassign [dict get $arc fresh] slews loads
        foreach slew $slews {
            foreach load $loads {
                set point [point_ratio $arc $slew $load]
                if {![dict exists $whole $edge] || [dict get $point ratio] > [dict get $whole $edge ratio]} {
                    dict set whole $edge $point
                }
            }
        }
    }

    # with a design, the greatest over the lookups of each table's own arc
    set best $whole
    if {$lookups ne ""} {
        if {![dict exists $lookups $library/$cell]} {
            puts "derate hand check: by hand # $cell: not in the design, so over its whole tables"
            if {![regexp -line "^# $cell: not in the design, so over its whole tables$" $text]} {
                puts "derate hand check: $path does not say that $cell is not in the design"
                incr misses
            }
        } else {
            set best [dict create]
            set used 0
            set past 0
            foreach {arc edge} $tables {
                set wanted [report_arc [dict get $arc related] $pin [dict get $arc table] $edge]
                foreach lookup [dict get $lookups $library/$cell] {
                    lassign $lookup name slew load
                    if {$name ne $wanted} continue
                    set point [lookup_ratio $arc $slew $load [dict get $whole $edge ratio]]
                    incr used
                    incr past [dict get $point past]
                    if {![dict exists $best $edge] || [dict get $point ratio] > [dict get $best $edge ratio]} {
                        dict set best $edge $point
                    }
                }
            }
            set total [llength [dict get $lookups $library/$cell]]
            if {$used != $total} { stop "[expr {$total - $used}] of the $total lookups of $cell in the report fit none of its delay tables" }
            set expected "# $cell: at the $total delay lookups of the design, $past of them more than one interval past a table"
            puts "derate hand check: by hand $expected"
            if {[lsearch -exact [split $text \n] $expected] < 0} {
                puts "derate hand check: $path lacks that line"
                incr misses
            }
        }
    }

    # the SDC's lines
    foreach edge {rise fall} {
        set setting "set_timing_derate -late -cell_delay -$edge (\\S+) \\\[get_lib_cells $library/$cell\\\]"
        if {![dict exists $best $edge]} {
            if {[regexp $setting $text]} {
                puts "derate hand check: $path has a $edge line for $cell, which has no lookup on a $edge"
                incr misses
            }
            continue
        }
        set entry [dict get $best $edge]
        puts "derate hand check: by hand [describe $cell $edge $entry $pin]"
        if {[regexp -all $setting $text] != 1} { stop "$path has [regexp -all $setting $text] $edge derate lines for $cell" }
        regexp $setting $text -> written
        if {![regexp -line "^# $cell $edge: .*$" $text comment]} { stop "$path names no $edge point for $cell" }
        puts "derate hand check: in SDC  $comment"
        set shape "^# $cell $edge: (\\S+) to (\\S+) (\\S+) at ($number) ps and ($number) fF, (more than one interval past the table, )?delay ratio ($number), slew term ($number) ps over (\\d+) stages?, (?:end slope ratio ($number), whole-table ratio ($number), )?ratio ($number)$"
        if {![regexp $shape $comment -> related out name slew load past own term stages slope whole ratio]} {
            stop "$path has a $edge comment for $cell of an unknown form"
        }
        set differences {}
        if {$related ne [dict get $entry related] || $out ne $pin || $name ne [dict get $entry table]
            || abs($slew - [dict get $entry slew]) > 1e-6 * max(1.0, [dict get $entry slew])
            || abs($load - [dict get $entry load]) > 1e-6 * max(1.0, [dict get $entry load])} {
            lappend differences "arc, table or point"
        }
        if {($past ne "") != [dict get $entry past]} { lappend differences "past the table or not" }
        if {![near $own [dict get $entry own]]} { lappend differences "delay ratio" }
        if {abs($term - [dict get $entry term]) > 1e-4 + 1e-5 * [dict get $entry term]} { lappend differences "slew term" }
        if {$stages != [dict get $entry stages]} { lappend differences "stages" }
        if {[dict get $entry past] && $past ne ""} {
            if {![near $slope [dict get $entry slope]]} { lappend differences "end slope ratio" }
            if {![near $whole [dict get $entry whole]]} { lappend differences "whole-table ratio" }
        }
        if {![near $ratio [dict get $entry ratio]]} { lappend differences "ratio" }
        set expected [expr {max([dict get $entry ratio], 1.0)}]
        if {![near $written $expected]} { lappend differences "derate $written against [format %.6f $expected]" }
        if {[llength $differences]} {
            puts "derate hand check: $cell $edge differs in [join $differences {, }]"
            incr misses
        }
    }
}
if {$misses} { stop "differs ($misses lines)" }
puts "derate hand check: pass"
