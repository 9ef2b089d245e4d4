package require tcltest 2
namespace import tcltest::*
set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path [file join $root tcl]
package require gatewear

set scratch [file join /tmp gwtest-[pid] fit]
file delete -force $scratch
file mkdir $scratch

# numbers equal to 1e-9, relative, element by element
proc closeMatch {expected actual} {
    if {[llength $expected] != [llength $actual]} { return 0 }
    foreach e $expected a $actual {
        if {![string is double -strict $a]} { return 0 }
        if {abs($e - $a) > 1e-9 * max(abs($e), 1.0)} { return 0 }
    }
    return 1
}
customMatch close closeMatch

# delays on a grid, "slew,load" to ps
proc grid {values} {
    set result [dict create]
    foreach {slew load delay} $values { dict set result [gw::char::key $slew $load] $delay }
    return $result
}

# least squares
test fit-pair-by-hand {g and h of three points, written out by hand} -body {
    # sums: n 3, t0 70, slope 146, t0^2 2100, t0 slope 4270
    # g = (3 * 4270 - 70 * 146) / (3 * 2100 - 70^2) = 2590 / 1400, h = (146 - g * 70) / 3
    lindex [gw::fit::pairs {{10 5 25} {20 40 41} {40 160 80}}] 0
} -match close -result {1.85 5.5}

test fit-slew-term-exact {points on a plane in t0 and slew give its three coefficients} -body {
    set points {}
    foreach {t0 slew} {10 5 20 40 40 160 30 10} {
        lappend points [list $t0 $slew [expr {2.0 * $t0 + 3.0 + 0.5 * $slew}]]
    }
    lindex [gw::fit::pairs $points] 1
} -match close -result {2.0 3.0 0.5}

test fit-too-few-points {two points cannot fix three coefficients} -body {
    gw::fit::pairs {{10 5 25} {20 40 41}}
} -returnCodes error -result {2 points cannot fix 3 coefficients}

test fit-garbled-point {a point that is not a number stops the fit} -body {
    gw::fit::least_squares {{10 1} {20 1} {x 1}} {1 2 3}
} -returnCodes error -result {'x' is not a number}

# slopes
test fit-slopes {slope of each point is the delay change over the perturbation} -body {
    set fresh [grid {10 1.44 50.0 40 1.44 60.0}]
    set perturbed [grid {10 1.44 50.6 40 1.44 60.9}]
    concat {*}[gw::fit::slopes $fresh $perturbed 0.03 {10 40} {1.44} nokit_arc]
} -match close -result {50.0 10 20.0 60.0 40 30.0}

test fit-slopes-zero {a perturbation of zero stops with a message} -body {
    set fresh [grid {10 1.44 50.0}]
    gw::fit::slopes $fresh $fresh 0.0 {10} {1.44} "nokit_cell CLK to Q cell_rise M9"
} -returnCodes error -result {nokit_cell CLK to Q cell_rise M9: the perturbation '0.0' V is not above zero}

test fit-slopes-missing-run {a missing perturbed run stops naming the point} -body {
    set fresh [grid {10 1.44 50.0 40 1.44 60.0}]
    set perturbed [grid {10 1.44 50.6}]
    gw::fit::slopes $fresh $perturbed 0.03 {10 40} {1.44} "nokit_cell CLK to Q cell_rise M9"
} -returnCodes error -result {nokit_cell CLK to Q cell_rise M9: no perturbed run at 40 ps and 1.44 fF}

test fit-no-effect {a PMOS that does not move the delay fits g = h = 0} -body {
    set fresh [grid {10 1.44 50.0 10 5.76 61.0 40 1.44 60.0 40 5.76 72.5}]
    set points [gw::fit::slopes $fresh $fresh 0.03 {10 40} {1.44 5.76} nokit_arc]
    lassign [gw::fit::pairs $points] paper extended
    lmap value [concat $paper $extended] { expr {abs($value) < 1e-9} }
} -result {1 1 1 1 1}

# prediction
test fit-predict-by-hand {two PMOS, each with its own pair and shift} -body {
    # 100 + (0.5 * 100 + 20) * 0.02 + (0.1 * 100 + 300 + 0.2 * 40) * 0.03
    gw::fit::predict 100.0 40 {M1 {0.5 20} M2 {0.1 300 0.2}} {M1 0.02 M2 0.03}
} -match close -result 110.94

test fit-predict-missing-shift {a PMOS of the fit with no shift fails} -body {
    gw::fit::predict 100.0 40 {M1 {0.5 20} M2 {0.1 300}} {M1 0.02}
} -returnCodes error -result {no shift for M2}

# unseen loads and shift sets
test fit-unseen-loads {a load below the cell's index is taken at 2 fF} -body {
    list [gw::fit::unseen_loads {0.72 46.08}] [gw::fit::unseen_loads {1.44 92.16}] \
        [gw::fit::unseen_loads {1.0 46.08}] [gw::fit::unseen_loads {1.0001 46.08}]
} -result {{1.0 4.1 16.3 35} {2.0 4.1 16.3 35} {1.0 4.1 16.3 35} {2.0 4.1 16.3 35}}

test fit-unseen-loads-high {a load above the cell's index is taken at 0.9 of its largest} -body {
    list [gw::fit::unseen_loads {0.36 23.04}] [gw::fit::unseen_loads {0.36 35.0}] \
        [gw::fit::unseen_loads {0.36 34.999}]
} -match glob -result {{1.0 4.1 16.3 20.73*} {1.0 4.1 16.3 35} {1.0 4.1 16.3 31.49*}}

test fit-random-set {a seed draws the same set each time, within 0 to twice each shift, and a cell's set needs no other cell} -body {
    set shifts {B_cell {M1 0.01 M2 0.02} A_cell {M9 0.03}}
    set first [gw::fit::random_set $shifts 1]
    set again [gw::fit::random_set $shifts 1]
    set other [gw::fit::random_set $shifts 2]
    set inside 1
    dict for {cell devices} $first {
        dict for {device value} $devices {
            if {$value < 0 || $value > 2.0 * [dict get $shifts $cell $device]} { set inside 0 }
        }
    }
    set alone [gw::fit::random_set [dict remove $shifts A_cell] 1]
    list [expr {$first eq $again}] [expr {$first ne $other}] $inside [dict keys $first] \
        [expr {[dict get $alone B_cell] eq [dict get $first B_cell]}]
} -result {1 1 1 {A_cell B_cell} 1}

# summary of the check
proc row {direct paper extended {fresh 100.0} {t0 100.0}} {
    list {CLK to Q} cell_rise s10y 7 1.0 $t0 $fresh $direct $paper $extended 0.0
}

test fit-summary-bound {5 % and 2 ps: a point just inside passes, one just past misses} -body {
    # 200 ps: bound 10 ps; 20 ps: bound 2 ps
    set rows [list [row 200.0 209.99 210.01] [row 20.0 21.99 22.01 19.0 19.0]]
    lrange [lindex [gw::fit::summary nokit_cell $rows] 0] 3 4
} -result {0 2}

test fit-summary-worst-both-orders {the worst error by magnitude keeps its sign, in either order} -body {
    set first [list [row 100.0 103.0 101.0] [row 100.0 96.0 102.0]]
    set second [lreverse $first]
    list [lrange [lindex [gw::fit::summary nokit_cell $first] 0] 5 6] \
        [lrange [lindex [gw::fit::summary nokit_cell $second] 0] 5 6]
} -match glob -result {{-4.0 2.0*} {-4.0 2.0*}}

test fit-summary-increase {the increase error compares predicted over t0 with direct over fresh} -body {
    # predicted 106 - 100 = 6 against 105 - 101 = 4: +50 %
    lindex [lindex [gw::fit::summary nokit_cell [list [row 105.0 106.0 105.0 101.0 100.0]]] 0] 7
} -match close -result 50.0

test fit-summary-small-increase {an increase of 0.5 ps gets a relative error, one of 0.49 ps none} -body {
    list [lindex [lindex [gw::fit::summary nokit_cell [list [row 101.5 101.0 101.0 101.0 100.0]]] 0] 7] \
        [lindex [lindex [gw::fit::summary nokit_cell [list [row 101.49 101.0 101.0 101.0 100.0]]] 0] 7]
} -match glob -result {100.0* {}}

test fit-overestimate-by-hand {the worst shift everywhere against the form and the direct increase} -body {
    set rows [list [list {CLK to Q} cell_rise d09 7 1.0 100.0 101.0 106.0 104.0 104.0 107.0]]
    # (107 - 100) against (104 - 100): +75 %, and against (106 - 101): +40 %
    lrange [lindex [gw::fit::overestimates $rows d09] 0] 2 3
} -match close -result {75.0 40.0}

test fit-uneven {a set is uneven when its largest shift is more than 0.1 % above its least} -body {
    list [gw::fit::uneven {M1 0.02 M2 0.02002}] [gw::fit::uneven {M1 0.02 M2 0.02003}] \
        [gw::fit::uneven {M1 0.02003 M2 0.02}]
} -result {0 1 1}

test fit-signed-percent {a percentage keeps its sign, and none is a dash} -body {
    list [gw::fit::signed_percent 12.345] [gw::fit::signed_percent -0.04] [gw::fit::signed_percent ""]
} -result {{+12.3 %} {-0.0 %} -}

# points of a shift set
set pointed {cell DFFLQx4_ASAP7_75t_R spec {delays {{pin Q related_pin CLK type falling_edge}}}
    set_points {uneven1 {{CLK Q 81.6 117.53} {CLK Q 276.2 133.84}} uneven2 {{CLK Q 10 5}}}}

test fit-set-points {a set's own points on an arc, none for a set without points} -body {
    set arc {pin Q related_pin CLK type falling_edge}
    list [gw::fit::set_points $pointed uneven1 $arc] [gw::fit::set_points $pointed uneven2 $arc] \
        [gw::fit::set_points $pointed random1 $arc] [gw::fit::set_points $pointed uneven1 {pin QN related_pin CLK}]
} -result {{{81.6 117.53} {276.2 133.84}} {{10 5}} {} {}}

test fit-set-points-other-arc {a point on an arc the cell does not have stops naming it} -body {
    gw::fit::check_set_points [dict set pointed set_points uneven3 {{D Q 10 5}}]
} -returnCodes error -result {shift set uneven3 names a point of DFFLQx4_ASAP7_75t_R on D to Q, which is not one of its delay arcs}

test fit-point-delays {points are run one deck a slew and merged per edge} -setup {
    rename gw::fit::delays ::saved_delays
    set ::decks {}
    proc gw::fit::delays {context arc slews loads {kind fit}} {
        lappend ::decks [list $slews $loads]
        set result {}
        foreach edge {cell_rise cell_fall} {
            foreach load $loads { dict set result $edge [gw::char::key [lindex $slews 0] $load] "$edge [lindex $slews 0]" }
        }
        return $result
    }
} -body {
    set result [gw::fit::point_delays {} {} {{81.6 117.53} {276.2 133.84} {81.6 20}}]
    list $::decks [dict get $result cell_fall]
} -cleanup {
    rename gw::fit::delays {}
    rename ::saved_delays gw::fit::delays
} -result {{{81.6 {117.53 20}} {276.2 133.84}} {81.6,117.53 {cell_fall 81.6} 81.6,20 {cell_fall 81.6} 276.2,133.84 {cell_fall 276.2}}}

test fit-report-set-points {the report lists each point of a set with points of its own, and no other} -body {
    set summaries {{DFFLQx4_ASAP7_75t_R {CLK to Q} cell_rise 1 0 5.94 -1.39 45.0 -10.0}}
    set rows {
        {DFFLQx4_ASAP7_75t_R {CLK to Q} cell_rise uneven1 81.6 117.53 221.46 221.53 255.29 270.47 251.74 280.0}
        {DFFLQx4_ASAP7_75t_R {CLK to Q} cell_rise shifts 7 1.0 20.0 20.0 21.0 21.1 21.0 21.1}
    }
    lassign [gw::fit::report $summaries $rows {shifts here uneven1 there} {} {uneven1} "gatewear age" abc] text
    set lines [lsearch -all -inline [split $text \n] "| DFFLQx4 | CLK to Q | cell_rise | *"]
    lrange $lines 1 end
} -result {{| DFFLQx4 | CLK to Q | cell_rise | uneven1 | 81.6 | 117.53 | 221.46 | 221.53 | 255.29 | 270.47 (+5.95 %) | 251.74 (-1.39 %) |}}

# fit table
test fit-table-round-trip {a written table reads back to the same coefficients} -body {
    set fits {nokit_cell {{CLK to Q} {cell_rise {paper {M1 {0.5 20.0}} extended {M1 {0.25 10.0 0.125}}}}}}
    set path [file join $scratch table.txt]
    gw::fit::write_table $path $fits "gatewear age -lib nokit"
    list [gw::fit::read_table $path] [string match "# Generated by `gatewear age -lib nokit`*" [gw::read_text $path]]
} -result {{nokit_cell {{CLK to Q} {cell_rise {paper {M1 {0.5 20}} extended {M1 {0.25 10 0.125}}}}}} 1}

test fit-table-empty {a table that every arc missed writes and reads back empty} -body {
    set path [file join $scratch empty_table.txt]
    gw::fit::write_table $path {} "gatewear age -lib nokit"
    gw::fit::read_table $path
} -result {}

test fit-table-cut-short {a table without its row count fails} -body {
    set path [file join $scratch short.txt]
    gw::write_text $path "nokit_cell {CLK to Q} cell_rise M1 0.5 20 0.2 10 0.1\n"
    catch {gw::fit::read_table $path} message
    string map [list $path PATH] $message
} -result {PATH has no row count line, so it may be cut short}

test fit-table-count-differs {a table whose count differs from its rows fails} -body {
    set path [file join $scratch count.txt]
    gw::write_text $path "nokit_cell {CLK to Q} cell_rise M1 0.5 20 0.2 10 0.1\n# rows 2\n"
    catch {gw::fit::read_table $path} message
    string map [list $path PATH] $message
} -result {PATH counts 2 rows and holds 1}

test fit-table-garbled {a row of the wrong length fails naming the line} -body {
    set path [file join $scratch garbled.txt]
    gw::write_text $path "# fit\nnokit_cell {CLK to Q} cell_rise M1 0.5 20\n"
    catch {gw::fit::read_table $path} message
    string map [list $path PATH] $message
} -result {PATH line 2: not a fit row of nine fields}

test fit-table-not-number {a coefficient that is not a number fails} -body {
    set path [file join $scratch nan.txt]
    gw::write_text $path "nokit_cell {CLK to Q} cell_rise M1 NaN 20 0.2 10 0.1\n"
    catch {gw::fit::read_table $path} message
    string map [list $path PATH] $message
} -result {PATH line 1: 'NaN' is not a number}

test fit-table-missing {a missing fit table fails naming it} -body {
    gw::fit::read_table [file join $scratch nokit_table.txt]
} -returnCodes error -result "no fit table [file join $scratch nokit_table.txt]"

# histograms
test fit-histogram-edges {a value on a limit falls in the bin that ends there} -body {
    list [math::statistics::histogram {-1 0 1} {-1 -0.5 0 0.5 1 2}] [gw::fit::bin_labels {-1 0 1}]
} -result {{1 2 2 1} {{-1 or less} {-1 to 0} {0 to 1} {above 1}}}

file delete -force $scratch
cleanupTests
