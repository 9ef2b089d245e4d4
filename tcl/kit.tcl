# kit readers: Liberty headers, cell index lines and LEF sizes

interp alias {} ::gw::kit::Fail {} ::gw::fail_module KIT

namespace eval gw::kit {
    namespace export library_file read_header driver_ramp cell_indexes cell_pins lef_area
    variable dates {SEQ 220123 INVBUF 220122 SIMPLE 211120}
    variable tables {cell_rise cell_fall rise_transition fall_transition rise_constraint fall_constraint}
}

# RVT Liberty file of SEQ, INVBUF or SIMPLE at TT, SS or FF
proc gw::kit::library_file {corner {family SEQ}} {
    variable dates
    set c [string toupper [gw::corner_name $corner]]
    set f [string toupper $family]
    if {![dict exists $dates $f]} {
        Fail FAMILY "unknown library family \"$family\": expected [join [dict keys $dates] {, }]"
    }
    set base [file join [gw::env_path FLOW_HOME] platforms asap7 lib NLDM asap7sc7p5t_${f}_RVT_${c}_nldm_[dict get $dates $f].lib]
    foreach path [list $base $base.gz] {
        if {[file exists $path]} { return $path }
    }
    Fail FILE "no $f library for corner $corner: $base(.gz) does not exist"
}

# everything before the first cell group, as a dict
proc gw::kit::read_header {path} {
    # library group
    set groups [Tree [Scan $path [split [Read $path] \n] 1 header]]
    lassign [lindex $groups 0] kind name largs body
    if {$kind ne "group" || $name ne "library"} {
        Fail SYNTAX "$path: no library group at the top of the file"
    }

    # header items
    set h [dict create library [Bare [lindex $largs 0]] voltage_map {} templates {} driver_waveforms {}]
    foreach item $body {
        lassign $item kind name value body
        switch -- $kind/$name {
            complex/voltage_map { dict lappend h voltage_map [lmap a $value {Bare $a}] }
            group/lu_table_template - group/power_lut_template {
                set t [dict create kind $name variable_1 "" variable_2 "" index_1 {} index_2 {}]
                dict set h templates [Bare [lindex $value 0]] [dict merge $t [Attrs $body]]
            }
            group/normalized_driver_waveform {
                # indexes from its template, then its own
                set template [Bare [lindex $value 0]]
                set w [dict create name "" template $template index_1 {} index_2 {} values {}]
                if {[dict exists $h templates $template]} {
                    set w [dict merge $w [dict filter [dict get $h templates $template] key index_*]]
                }
                foreach sub $body {
                    lassign $sub subkind subname subvalue
                    switch -- $subkind/$subname {
                        attr/driver_waveform_name { dict set w name [Bare $subvalue] }
                        complex/index_1 - complex/index_2 { dict set w $subname [Numbers $subvalue] }
                        complex/values { dict set w values [lmap row $subvalue {Numbers [list $row]}] }
                    }
                }
                dict lappend h driver_waveforms $w
            }
            default {
                switch -- $kind {
                    attr { dict set h $name [Bare $value] }
                    complex { dict set h $name [lmap a $value {Bare $a}] }
                    group { dict set h $name [Bare [lindex $value 0]] [Attrs $body] }
                }
            }
        }
    }
    dict set h groups $groups
    return $h
}

# Normalized driver waveform for a 10-90 slew in ps, as {time_ps fraction}
# pairs: the row of the largest index_1 <= slew (else the first) scaled to it.
proc gw::kit::driver_ramp {header slew {edge ""}} {
    if {![gw::is_number $slew] || $slew <= 0} {
        Fail SLEW "driver ramp slew \"$slew\" is not a positive number of ps"
    }
    if {$edge ni {"" rise fall}} {
        Fail EDGE "driver ramp edge \"$edge\": expected rise or fall"
    }

    # waveform of the edge
    set found {}
    foreach w [dict get $header driver_waveforms] {
        set name [dict get $w name]
        if {$edge ne "" && [string match *:$edge $name]} { set found $w; break }
        if {$name eq "" && $found eq ""} { set found $w }
    }
    if {$found eq ""} {
        Fail WAVEFORM "library [dict get $header library] has no driver waveform for edge \"$edge\""
    }

    # row scaled to the slew
    set index [dict get $found index_1]
    set row 0
    for {set i 1} {$i < [llength $index]} {incr i} {
        if {[lindex $index $i] <= $slew} { set row $i }
    }
    set scale [expr {double($slew) / [lindex $index $row]}]
    lmap t [lindex [dict get $found values] $row] v [dict get $found index_2] {
        list [expr {$t * $scale}] $v
    }
}

# One dict per delay, transition or constraint table of a cell's timing groups.
proc gw::kit::cell_indexes {path cell} {
    lindex [Cell $path $cell] 0
}

# Pin -> {direction D clock 0|1 max_capacitance C} of a cell (C is "" on inputs).
proc gw::kit::cell_pins {path cell} {
    lindex [Cell $path $cell] 1
}

# Area in um^2 of a LEF macro, from its SIZE w BY h line.
proc gw::kit::lef_area {lefpath cell} {
    set text [Read $lefpath]
    set name [Quote $cell]
    if {![regexp -indices [format {(?n)^[ \t]*MACRO[ \t]+%s[ \t]*$} $name] $text start]
            || ![regexp -indices -start [lindex $start 1] [format {(?n)^[ \t]*END[ \t]+%s[ \t]*$} $name] $text end]} {
        Fail MACRO "no macro $cell in LEF file $lefpath"
    }
    set body [string range $text [lindex $start 1] [lindex $end 0]]
    if {![regexp {\mSIZE\s+(\S+)\s+BY\s+(\S+)\s*;} $body -> w h]
            || ![gw::is_number $w] || ![gw::is_number $h]} {
        Fail MACRO "macro $cell in LEF file $lefpath has no SIZE w BY h line"
    }
    expr {$w * $h}
}

# .gz files through zcat
proc gw::kit::Read {path} {
    if {![file readable $path]} {
        Fail FILE "cannot read kit file $path"
    }
    if {[file extension $path] eq ".gz"} { return [exec zcat -- $path] }
    set f [open $path]
    try { read $f } finally { close $f }
}

# Returns {tables pins} of one cell. Power groups, statetables and values are
# skipped unread.
proc gw::kit::Cell {path cell} {
    variable tables

    # cell group and its first line
    set text [Read $path]
    set re [format {(?n)^[ \t]*cell\s*\(\s*"?%s"?\s*\)\s*\{} [Quote $cell]]
    if {![regexp -indices $re $text at]} {
        Fail CELL "no cell $cell in Liberty file $path"
    }
    set before [string range $text 0 [lindex $at 0]-1]
    set first [expr {[string length $before] - [string length [string map {\n ""} $before]] + 1}]
    set lines [split [string range $text [lindex $at 0] end] \n]

    # pins and timing groups
    set out {}
    set pins {}
    set groups {}
    foreach statement [Scan $path $lines $first group {internal_power leakage_power statetable values}] {
        lassign $statement line kind name value
        if {$kind eq "open"} { lappend groups $name }
        set where [join [lrange $groups 1 end] /]
        switch -- $kind/$where {
            open/pin {
                set pin [Bare [lindex $value 0]]
                dict set pins $pin {direction "" clock 0 max_capacitance ""}
            }
            open/pin/timing {
                set timing {related_pin "" timing_type "" timing_sense "" when ""}
                set found {}
            }
            attr/pin {
                if {$name in {direction max_capacitance}} { dict set pins $pin $name [Bare $value] }
                if {$name eq "clock"} { dict set pins $pin clock [string is true -strict [Bare $value]] }
            }
            attr/pin/timing {
                if {[dict exists $timing $name]} { dict set timing $name [Bare $value] }
            }
            close/pin/timing {
                # Liberty's default timing_type, which the kit leaves out on ICGx2
                if {[dict get $timing timing_type] eq ""} { dict set timing timing_type combinational }
                foreach t $found { lappend out [dict merge [list pin $pin] $timing $t] }
            }
        }

        # tables of a timing group
        if {[string match pin/timing/* $where] && [lindex $groups end] in $tables} {
            switch -- $kind {
                open { set table [dict create table $name template [Bare [lindex $value 0]] index_1 {} index_2 {}] }
                complex { if {$name in {index_1 index_2}} { dict set table $name [Numbers $value] } }
                close { lappend found $table }
            }
        }
        if {$kind eq "close"} { set groups [lrange $groups 0 end-1] }
    }
    list $out $pins
}

# Returns statements {line kind name value}, lines numbered from first. kind is
# attr (value as written), complex (argument list), open (arguments) or close.
# A statement is one line, joined over trailing backslashes. The semicolon
# after a simple attribute is optional, as in OpenSTA, since the kit leaves
# it out in places. Mode header stops before the first cell group, mode group
# when the first group closes. Names in skip are passed over unread.
proc gw::kit::Scan {path lines first mode {skip {}}} {
    set out {}
    set stack {}
    set buf ""
    set comment 0
    set passing ""
    set n [expr {$first - 1}]
    foreach raw $lines {
        incr n
        set line [Uncomment $raw comment]

        # skipped groups and attributes
        if {$passing ne ""} {
            set passing [Pass $passing $line depth]
            continue
        }
        if {$buf eq ""} {
            set at $n
            if {[regexp {^\s*(\w+)\s*\(} $line -> name] && $name in $skip} {
                set depth 0
                set passing [Pass [expr {[string first "\{" $line] >= 0 ? "group" : "complex"}] $line depth]
                continue
            }
        }

        # continuation lines
        if {[regexp {^(.*)\\\s*$} $line -> head]} {
            append buf $head " "
            continue
        }
        set text [string trim $buf$line]
        set buf ""
        if {$text eq ""} continue

        # close, attribute, complex or open
        if {$text eq "\}"} {
            if {![llength $stack]} { Syntax $path $at "\} closes no group" }
            set stack [lrange $stack 0 end-1]
            lappend out [list $at close "" ""]
            if {$mode eq "group" && ![llength $stack]} { return $out }
        } elseif {[regexp {^(\w+)\s*:\s*("[^"]*"|[^\s"(){};]+)\s*;?$} $text -> name value]} {
            lappend out [list $at attr $name $value]
        } elseif {[regexp {^(\w+)\s*\((.*)\)\s*([\{;])$} $text -> name args end]} {
            set args [Args $path $at $args]
            if {$end eq ";"} {
                lappend out [list $at complex $name $args]
                continue
            }
            if {$mode eq "header" && $name eq "cell"} {
                if {[llength $stack] != 1} { Unterminated $path [lindex $stack end] }
                return $out
            }
            lappend stack [list $name $at]
            lappend out [list $at open $name $args]
        } else {
            Syntax $path $at "cannot parse line: [string range $text 0 79]"
        }
    }

    # unfinished at end of file
    if {$comment} { Syntax $path $n "comment not closed at end of file" }
    if {$buf ne ""} { Syntax $path $at "line continuation runs past end of file" }
    if {[llength $stack]} { Unterminated $path [lindex $stack end] }
    return $out
}

# Returns what is still being skipped after this line: group, complex or "".
proc gw::kit::Pass {kind line var} {
    upvar 1 $var depth
    if {$kind eq "group"} {
        incr depth [expr {[regexp -all {\{} $line] - [regexp -all {\}} $line]}]
        return [expr {$depth > 0 ? "group" : ""}]
    }
    expr {[regexp {\)\s*;\s*$} $line] ? "" : "complex"}
}

# Line with its /* */ comments blanked; var holds whether a comment is open.
proc gw::kit::Uncomment {line var} {
    upvar 1 $var open
    set out ""
    while {$line ne ""} {
        if {$open} {
            set e [string first */ $line]
            if {$e < 0} { return $out }
            set line [string range $line $e+2 end]
            set open 0
            append out " "
        } else {
            set s [string first /* $line]
            if {$s < 0} { return $out$line }
            append out [string range $line 0 $s-1]
            set line [string range $line $s+2 end]
            set open 1
        }
    }
    return $out
}

# quoted strings and bare words kept as written
proc gw::kit::Args {path line text} {
    set out {}
    set rest [string trim $text]
    while {$rest ne ""} {
        if {![regexp {^("[^"]*"|[^\s,"(){};]+)\s*(?:,\s*(\S.*))?$} $rest -> arg rest]} {
            Syntax $path $line "cannot parse arguments: [string range $text 0 79]"
        }
        lappend out $arg
    }
    return $out
}

# Folds statements into items {attr name value}, {complex name args} or
# {group name args body}. Groups still open at the end are closed, such as
# the library when the scan stopped at a cell.
proc gw::kit::Tree {statements} {
    set items [list {}]
    set open {}
    lappend statements {0 end}
    foreach statement $statements {
        lassign $statement line kind name value
        switch -- $kind {
            open {
                lappend open [list $name $value]
                lappend items {}
                continue
            }
            attr - complex { set item [list $kind $name $value] }
            close - end {
                # one group, or every open one at the end
                set count [expr {$kind eq "end" ? [llength $open] : 1}]
                for {set i 0} {$i < $count} {incr i} {
                    lassign [lindex $open end] gname gargs
                    set item [list group $gname $gargs [lindex $items end]]
                    set open [lrange $open 0 end-1]
                    set items [lrange $items 0 end-1]
                    lset items end [linsert [lindex $items end] end $item]
                }
                continue
            }
        }
        lset items end [linsert [lindex $items end] end $item]
    }
    lindex $items 0
}

# simple attributes unquoted, index_* as numbers
proc gw::kit::Attrs {body} {
    set out {}
    foreach item $body {
        lassign $item kind name value
        switch -glob -- $kind/$name {
            attr/* { dict set out $name [Bare $value] }
            complex/index_* { dict set out $name [Numbers $value] }
            complex/* { dict set out $name [lmap a $value {Bare $a}] }
        }
    }
    return $out
}

proc gw::kit::Bare {value} {
    regexp {^"(.*)"$} $value -> value
    return $value
}

# comma-separated numbers, possibly quoted
proc gw::kit::Numbers {arguments} {
    set out {}
    foreach a $arguments {
        foreach x [split [Bare $a] ,] { lappend out [string trim $x] }
    }
    return $out
}

proc gw::kit::Quote {name} {
    regsub -all {\W} $name {\\&}
}

proc gw::kit::Syntax {path line message} {
    Fail SYNTAX "$path:$line: $message"
}

proc gw::kit::Unterminated {path open} {
    lassign $open name line
    Syntax $path $line "group $name is not closed"
}
