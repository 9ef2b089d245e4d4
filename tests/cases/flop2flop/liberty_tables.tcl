# Reads one NLDM table out of a Liberty file's text, without gatewear's code:
# the table of a cell, output pin, related pin and table name, as
# {index_1 index_2 rows}. Used by the hand checks of the path figures.
proc liberty_table {path cell pin related table} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set start [string first "cell ($cell) \{" $text]
    if {$start < 0} { error "$path has no cell $cell" }
    set stop [string first "\n  cell (" $text $start+1]
    if {$stop < 0} { set stop [string length $text] }
    set body [string range $text $start $stop]
    set pin_start [string first "pin ($pin) \{" $body]
    if {$pin_start < 0} { error "$cell has no pin $pin" }
    set from $pin_start
    while {[set at [string first "related_pin : \"$related\";" $body $from]] >= 0} {
        set group [string first "$table (" $body $at]
        set next [string first "timing () \{" $body $at]
        if {$group >= 0 && ($next < 0 || $group < $next)} {
            set end [string first "\n        \}" $body $group]
            set block [string range $body $group $end]
            regexp {index_1 \("([^"]*)"\)} $block -> first
            regexp {index_2 \("([^"]*)"\)} $block -> second
            set rows [lmap row [regexp -all -inline {"[^"]*"} [string range $block [string first values $block] end]] {
                string map {, ""} [string trim $row \"]
            }]
            return [list [string map {, ""} $first] [string map {, ""} $second] $rows]
        }
        set from [expr {$at + 1}]
    }
    error "$cell has no $table from $related to $pin"
}

# Bilinear interpolation in a table, written out, with straight-line
# extrapolation past either end of an index.
proc liberty_lookup {table x y} {
    lassign $table first second rows
    lassign [liberty_interval $first $x] i tx
    lassign [liberty_interval $second $y] j ty
    set v00 [lindex $rows $i $j]
    set v01 [lindex $rows $i [expr {$j + 1}]]
    set v10 [lindex $rows [expr {$i + 1}] $j]
    set v11 [lindex $rows [expr {$i + 1}] [expr {$j + 1}]]
    return [expr {(1 - $tx) * (1 - $ty) * $v00 + (1 - $tx) * $ty * $v01 + $tx * (1 - $ty) * $v10 + $tx * $ty * $v11}]
}

proc liberty_interval {index value} {
    set last [expr {[llength $index] - 2}]
    set i 0
    while {$i < $last && $value > [lindex $index [expr {$i + 1}]]} { incr i }
    set low [lindex $index $i]
    set high [lindex $index [expr {$i + 1}]]
    return [list $i [expr {double($value - $low) / ($high - $low)}]]
}
