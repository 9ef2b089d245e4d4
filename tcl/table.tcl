# NLDM tables as Liberty lays them out: {index_1 {...} index_2 {...} values {{row} ...}}

namespace eval gw::table {
    namespace export check lookup value midpoints insert exceeds worst format_row
}

# Raise a table error.
interp alias {} ::gw::table::Fail {} ::gw::fail_module TABLE

interp alias {} ::gw::table::IsNumber {} ::gw::is_number

# Validate a list of numbers; what names it in messages.
proc gw::table::CheckNumbers {what list} {
    if {[catch {llength $list}]} {
        Fail NUMBER "$what is not a list: $list"
    }
    set i 0
    foreach v $list {
        if {![IsNumber $v]} {
            Fail NUMBER "$what entry $i is not a number: \"$v\""
        }
        incr i
    }
}

# Validate an index: numbers, strictly increasing, at least min points.
proc gw::table::CheckIndex {what index {min 2}} {
    CheckNumbers $what $index
    set n [llength $index]
    if {$n < $min} {
        Fail SHAPE "$what has $n point(s), needs at least $min"
    }
    for {set i 1} {$i < $n} {incr i} {
        set a [lindex $index [expr {$i - 1}]]
        set b [lindex $index $i]
        if {!($b > $a)} {
            Fail ORDER "$what is not strictly increasing at position $i ($a then $b)"
        }
    }
}

# gw::table::check table -- validate a table; returns nothing or raises an error
# naming what is wrong.
proc gw::table::check {table} {
    if {[catch {dict size $table}]} {
        Fail FORMAT "table is not a dict: $table"
    }
    foreach key {index_1 values} {
        if {![dict exists $table $key]} {
            Fail MISSING "table has no $key"
        }
    }
    set index1 [dict get $table index_1]
    set values [dict get $table values]
    CheckIndex index_1 $index1
    if {[catch {llength $values}]} {
        Fail FORMAT "values is not a list: $values"
    }
    set n1 [llength $index1]
    if {![dict exists $table index_2]} {
        # 1-D table: one flat row matching index_1.
        CheckNumbers values $values
        if {[llength $values] != $n1} {
            Fail SHAPE "1-D table has [llength $values] values, index_1 has $n1 points"
        }
        return
    }
    set index2 [dict get $table index_2]
    CheckIndex index_2 $index2
    set n2 [llength $index2]
    if {[llength $values] != $n1} {
        Fail SHAPE "values has [llength $values] rows, index_1 has $n1 points"
    }
    set i 0
    foreach row $values {
        CheckNumbers "values row $i" $row
        if {[llength $row] != $n2} {
            Fail RAGGED "values row $i has [llength $row] values, index_2 has $n2 points"
        }
        incr i
    }
    return
}

# Index i of the interval [axis(i), axis(i+1)] used for v, as OpenSTA's
# findAxisIndex does: the first interval below the start, the last beyond the
# end (so lookups extrapolate linearly from the end intervals).
proc gw::table::Interval {axis v} {
    set last [expr {[llength $axis] - 2}]
    if {$v <= [lindex $axis 0]} { return 0 }
    if {$v >= [lindex $axis end]} { return $last }
    set lo 0
    set hi [expr {$last + 1}]
    # Invariant: axis(lo) <= v < axis(hi).
    while {$hi - $lo > 1} {
        set mid [expr {($lo + $hi) / 2}]
        if {$v >= [lindex $axis $mid]} { set lo $mid } else { set hi $mid }
    }
    return $lo
}

# gw::table::lookup table x ?y? -- NLDM interpolation (bilinear for 2-D,
# linear for 1-D), extrapolating linearly outside the index range.
proc gw::table::lookup {table x args} {
    check $table
    value $table $x {*}$args
}

# Same as lookup for a table that check has already passed, for callers that
# read one table many times.
proc gw::table::value {table x args} {
    if {![IsNumber $x]} {
        Fail ARG "lookup x is not a number: \"$x\""
    }
    set index1 [dict get $table index_1]
    set values [dict get $table values]
    set i [Interval $index1 $x]
    set x0 [lindex $index1 $i]
    set x1 [lindex $index1 [expr {$i + 1}]]
    set dx [expr {(double($x) - $x0) / ($x1 - $x0)}]

    if {![dict exists $table index_2]} {
        if {[llength $args] != 0} {
            Fail ARG "1-D table takes one lookup value, got [expr {1 + [llength $args]}]"
        }
        set v0 [lindex $values $i]
        set v1 [lindex $values [expr {$i + 1}]]
        return [expr {(1.0 - $dx) * $v0 + $dx * $v1}]
    }

    if {[llength $args] != 1} {
        Fail ARG "2-D table takes two lookup values, got [expr {1 + [llength $args]}]"
    }
    set y [lindex $args 0]
    if {![IsNumber $y]} {
        Fail ARG "lookup y is not a number: \"$y\""
    }
    set index2 [dict get $table index_2]
    set j [Interval $index2 $y]
    set y0 [lindex $index2 $j]
    set y1 [lindex $index2 [expr {$j + 1}]]
    set dy [expr {(double($y) - $y0) / ($y1 - $y0)}]

    set j1 [expr {$j + 1}]
    set row0 [lindex $values $i]
    set row1 [lindex $values [expr {$i + 1}]]
    set v00 [lindex $row0 $j]
    set v01 [lindex $row0 $j1]
    set v10 [lindex $row1 $j]
    set v11 [lindex $row1 $j1]
    return [expr {(1.0 - $dx) * (1.0 - $dy) * $v00
                  + $dx * (1.0 - $dy) * $v10
                  + $dx * $dy * $v11
                  + (1.0 - $dx) * $dy * $v01}]
}

# gw::table::midpoints index -- midpoints of consecutive intervals.
proc gw::table::midpoints {index} {
    CheckIndex index $index 0
    set out {}
    foreach a [lrange $index 0 end-1] b [lrange $index 1 end] {
        lappend out [expr {($a + $b) / 2.0}]
    }
    return $out
}

# gw::table::insert index value -- sorted index with value inserted, unless an
# entry already lies within 1e-9 of it.
proc gw::table::insert {index value} {
    CheckNumbers index $index
    if {![IsNumber $value]} {
        Fail ARG "insert value is not a number: \"$value\""
    }
    foreach v $index {
        if {abs($v - $value) <= 1e-9} {
            return [lsort -real $index]
        }
    }
    return [lsort -real [linsert $index end $value]]
}

# gw::table::exceeds predicted actual pct ps -- 1 if the error is beyond both
# the relative bound (pct % of |actual|) and the absolute bound (ps), else 0.
proc gw::table::exceeds {predicted actual pct ps} {
    foreach name {predicted actual pct ps} {
        if {![IsNumber [set $name]]} {
            Fail ARG "exceeds $name is not a number: \"[set $name]\""
        }
    }
    set bound [expr {max($pct / 100.0 * abs($actual), double($ps))}]
    expr {abs($predicted - $actual) > $bound ? 1 : 0}
}

# gw::table::worst errors -- the {key error} pair with the greatest |error|;
# the first such pair on ties.
proc gw::table::worst {errors} {
    if {[catch {llength $errors} n] || $n == 0} {
        Fail ARG "worst needs a non-empty list of {key error} pairs"
    }
    set best {}
    set bestAbs -1.0
    foreach pair $errors {
        if {[catch {llength $pair} len] || $len != 2} {
            Fail ARG "worst: not a {key error} pair: $pair"
        }
        set e [lindex $pair 1]
        if {![IsNumber $e]} {
            Fail ARG "worst: error of [lindex $pair 0] is not a number: \"$e\""
        }
        if {abs($e) > $bestAbs} {
            set best $pair
            set bestAbs [expr {abs($e)}]
        }
    }
    return $best
}

# gw::table::format_row numbers -- "n0, n1, ..." each formatted with %.6g.
proc gw::table::format_row {numbers} {
    CheckNumbers row $numbers
    set out {}
    foreach v $numbers {
        lappend out [format %.6g $v]
    }
    return [join $out ", "]
}
