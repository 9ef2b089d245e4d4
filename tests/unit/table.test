package require tcltest 2; namespace import tcltest::*
lappend auto_path [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] tcl]
package require gatewear

# Numeric comparison to 1e-9 (relative to magnitude, absolute near zero).
proc approxMatch {expected actual} {
    if {[llength $expected] != [llength $actual]} { return 0 }
    foreach e $expected a $actual {
        if {![string is double -strict $a]} { return 0 }
        if {abs($e - $a) > 1e-9 * max(1.0, abs($e))} { return 0 }
    }
    return 1
}
customMatch approx approxMatch

# 3x3 table from f(x,y) = x*y + 2x + 3y + x*x (the x*x bump is not bilinear),
# x = index_1 = {1 2 4}, y = index_2 = {10 20 40}.  All nine values differ and
# the table is not symmetric, so swapped axes would show.
#            y=10 y=20 y=40
#   x=1       43   83  163
#   x=2       58  108  208
#   x=4       94  164  304
set T {index_1 {1 2 4} index_2 {10 20 40} values {{43 83 163} {58 108 208} {94 164 304}}}

# Hand bilinear interpolation with the four corners named explicitly:
# vLL at (xl,yl), vHL at (xh,yl), vLH at (xl,yh), vHH at (xh,yh).
proc bilinear {x y xl xh yl yh vLL vHL vLH vHH} {
    set dx [expr {($x - $xl) / double($xh - $xl)}]
    set dy [expr {($y - $yl) / double($yh - $yl)}]
    expr {(1-$dx)*(1-$dy)*$vLL + $dx*(1-$dy)*$vHL + (1-$dx)*$dy*$vLH + $dx*$dy*$vHH}
}

test table-lookup-grid {lookup on every grid point returns the entry} -body {
    set out {}
    foreach x {1 2 4} row [dict get $T values] {
        foreach y {10 20 40} v $row {
            if {[gw::table::lookup $T $x $y] != $v} { lappend out "$x,$y" }
        }
    }
    set out
} -result {}

test table-lookup-first-interval {off grid in both axes inside the first interval} -body {
    # x=1.25 in [1,2] (dx 0.25), y=17.5 in [10,20] (dy 0.75);
    # corners 43 (1,10) 58 (2,10) 83 (1,20) 108 (2,20):
    # 0.75*0.25*43 + 0.25*0.25*58 + 0.75*0.75*83 + 0.25*0.75*108
    #   = 8.0625 + 3.625 + 46.6875 + 20.25 = 78.625
    list [gw::table::lookup $T 1.25 17.5] [bilinear 1.25 17.5  1 2  10 20  43 58 83 108]
} -match approx -result {78.625 78.625}

test table-lookup-last-interval {off grid in both axes inside the last interval} -body {
    # x=3.5 in [2,4] (dx 0.75), y=25 in [20,40] (dy 0.25);
    # corners 108 (2,20) 164 (4,20) 208 (2,40) 304 (4,40):
    # 0.25*0.75*108 + 0.75*0.75*164 + 0.25*0.25*208 + 0.75*0.25*304
    #   = 20.25 + 92.25 + 13 + 57 = 182.5
    list [gw::table::lookup $T 3.5 25] [bilinear 3.5 25  2 4  20 40  108 164 208 304]
} -match approx -result {182.5 182.5}

test table-lookup-one-axis-x {off grid in x only} -body {
    # x=3 (midway 2..4) at y=20: (108 + 164)/2 = 136
    gw::table::lookup $T 3 20
} -match approx -result 136

test table-lookup-one-axis-y {off grid in y only} -body {
    # x=2, y=15 (midway 10..20): (58 + 108)/2 = 83
    gw::table::lookup $T 2 15
} -match approx -result 83

test table-lookup-extrapolate-high {beyond the last point in both axes follows the last interval} -body {
    # x=6, y=60: two interval widths past 2 and 20.  Extend the last x
    # interval at y=20: 108 + 2*(164-108) = 220, and at y=40:
    # 208 + 2*(304-208) = 400; then extend in y: 220 + 2*(400-220) = 580.
    gw::table::lookup $T 6 60
} -match approx -result 580

test table-lookup-extrapolate-low {below the first point in both axes follows the first interval} -body {
    # x=0.5, y=5: dx = -0.5, dy = -0.5 on the first cell.
    # along x at y=10: 43 - 0.5*(58-43) = 35.5; at y=20: 83 - 0.5*(108-83) = 70.5
    # along y: 35.5 - 0.5*(70.5-35.5) = 18
    gw::table::lookup $T 0.5 5
} -match approx -result 18

test table-lookup-1d {1-D table interpolates and extrapolates linearly} -body {
    set t {index_1 {1 2 4} values {10 30 20}}
    list [gw::table::lookup $t 1.5] [gw::table::lookup $t 3] [gw::table::lookup $t 4] \
         [gw::table::lookup $t 5] [gw::table::lookup $t 0]
} -match approx -result {20 25 20 15 -10}

test table-lookup-arity {2-D lookup without y is an error} -body {
    gw::table::lookup $T 1
} -returnCodes error -match glob -result {*two lookup values*}

test table-check-ok {a good table passes} -body {
    gw::table::check $T
} -result {}

test table-check-ragged {check rejects a ragged row} -body {
    catch {gw::table::check {index_1 {1 2} index_2 {1 2 3} values {{1 2 3} {4 5}}}} msg opts
    list [dict get $opts -errorcode] $msg
} -result {{GATEWEAR TABLE RAGGED} {values row 1 has 2 values, index_2 has 3 points}}

test table-check-order {check rejects a non-increasing index} -body {
    catch {gw::table::check {index_1 {1 2 2} index_2 {1 2} values {{1 2} {3 4} {5 6}}}} msg opts
    list [dict get $opts -errorcode] $msg
} -result {{GATEWEAR TABLE ORDER} {index_1 is not strictly increasing at position 2 (2 then 2)}}

test table-check-number {check rejects a non-number} -body {
    catch {gw::table::check {index_1 {1 2} index_2 {1 2} values {{1 2} {3 x4}}}} msg opts
    list [dict get $opts -errorcode] $msg
} -result {{GATEWEAR TABLE NUMBER} {values row 1 entry 1 is not a number: "x4"}}

test table-check-missing {check rejects a missing key} -body {
    catch {gw::table::check {index_1 {1 2} index_2 {1 2}}} msg opts
    list [dict get $opts -errorcode] $msg
} -result {{GATEWEAR TABLE MISSING} {table has no values}}

test table-midpoints {midpoints of uneven intervals} -body {
    gw::table::midpoints {1 2 4 10}
} -match approx -result {1.5 3 7}

test table-insert {insert keeps order and skips near-duplicates} -body {
    list [gw::table::insert {1 2 4} 3] [gw::table::insert {1 2 4} 0.5] \
         [gw::table::insert {1 2 4} 5] [gw::table::insert {1 2 4} 2.0000000001]
} -result {{1 2 3 4} {0.5 1 2 4} {1 2 4 5} {1 2 4}}

# Bounds used by the verifier: 2.5 % or 1 ps, whichever is larger.
test table-exceeds-pct {percentage bound (2.5 of 100 ps), both signs} -body {
    list [gw::table::exceeds 102.6 100 2.5 1] [gw::table::exceeds 102.4 100 2.5 1] \
         [gw::table::exceeds 97.4 100 2.5 1] [gw::table::exceeds 97.6 100 2.5 1]
} -result {1 0 1 0}

test table-exceeds-ps {absolute 1 ps bound dominates for small values, both signs} -body {
    # 2.5 % of 10 ps is 0.25 ps, so the 1 ps floor applies
    list [gw::table::exceeds 11.1 10 2.5 1] [gw::table::exceeds 10.9 10 2.5 1] \
         [gw::table::exceeds 8.9 10 2.5 1] [gw::table::exceeds 9.1 10 2.5 1]
} -result {1 0 1 0}

test table-exceeds-negative-actual {percentage of |actual| for negative values} -body {
    list [gw::table::exceeds -102.6 -100 2.5 1] [gw::table::exceeds -97.6 -100 2.5 1]
} -result {1 0}

test table-worst-order {worst is the same pair whichever order} -body {
    set e {{a 1.5} {b -3.25} {c 2.0}}
    list [gw::table::worst $e] [gw::table::worst [lreverse $e]]
} -result {{b -3.25} {b -3.25}}

test table-worst-tie {worst returns the first of equal magnitudes} -body {
    gw::table::worst {{a 2} {b -2}}
} -result {a 2}

test table-format-row {format_row uses %.6g, comma separated} -body {
    gw::table::format_row {0.1 1234567 1e-7 2 0.123456789}
} -result {0.1, 1.23457e+06, 1e-07, 2, 0.123457}

cleanupTests
