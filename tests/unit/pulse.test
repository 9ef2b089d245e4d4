package require tcltest 2
namespace import tcltest::*
set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path [file join $root tcl]
package require gatewear

# The kit's TT header gives the driver waveform; nothing here runs ngspice.
set header [gw::kit::read_header [gw::kit::library_file TT]]
set context [dict create header $header vdd [dict get $header nom_voltage]]

# Independent sum of two ramps of the kit waveform, on a 0.05 ps grid.
proc hand_swing {slew width} {
    set ramp [gw::kit::driver_ramp $::header $slew rise]
    set fraction {{ramp t} {
        if {$t <= 0} { return 0.0 }
        set previous {0.0 0.0}
        foreach point $ramp {
            lassign $point time value
            if {$t <= $time} {
                lassign $previous t0 v0
                if {$time == $t0} { return $value }
                return [expr {$v0 + ($value - $v0) * ($t - $t0) / ($time - $t0)}]
            }
            set previous $point
        }
        return [lindex $ramp end 1]
    }}
    set length [lindex $ramp end 0]
    set top 0.0
    for {set t 0.0} {$t <= $length + $width} {set t [expr {$t + 0.05}]} {
        set value [expr {[apply $fraction $ramp $t] - [apply $fraction $ramp [expr {$t - $width}]]}]
        set top [expr {max($top, $value)}]
    }
    return $top
}

test pulse-swing-hand {the swing of a runt pulse against an independent sum of the ramps} -body {
    set ours [gw::char::pulse_swing $context 320 185]
    set hand [hand_swing 320 185]
    list [expr {abs($ours - $hand) < 0.005}] [expr {$ours > 0.5 && $ours < 0.7}]
} -result {1 1}

test pulse-swing-full {a pulse as wide as its ramps reaches the far rail, a zero width reaches nothing} -body {
    set length [gw::char::ramp_length $context 40]
    list [gw::char::pulse_swing $context 40 [expr {$length + 1.0}]] [gw::char::pulse_swing $context 40 0.0]
} -result {1.0 0.0}

test pulse-swing-grows {the swing grows with the width} -body {
    set last -1
    set rising 1
    foreach width {20 60 120 200 300 400} {
        set swing [gw::char::pulse_swing $context 320 $width]
        if {$swing <= $last} { set rising 0 }
        set last $swing
    }
    set rising
} -result 1

test pulse-confirm-write-edge {a runt result whose narrower run wrote nothing is confirmed above} -body {
    set widths [gw::char::confirm_widths $context 320 1152 {value 185.0 lo 184.75 lo_margin none}]
    list [lindex $widths 0] [expr {[lindex $widths end] <= 1.5 * 185.0}] \
        [expr {[lindex $widths end] * 1.05 > 1.5 * 185.0}] [llength $widths]
} -result {194.2500 1 1 8}

test pulse-confirm-delay-edge {a result at which the delay limit binds is not confirmed} -body {
    gw::char::confirm_widths $context 320 1152 {value 190.25 lo 190.0 lo_margin -0.18}
} -result {}

test pulse-confirm-full-swing {a result that reaches 90 % of the swing is not confirmed} -body {
    gw::char::confirm_widths $context 10 320 {value 28.0 lo 27.75 lo_margin none}
} -result {}

test pulse-confirm-stops-at-full-swing {confirmations stop once the pulse reaches 90 % of the swing} -body {
    # at 40 ps the pulse reaches 90 % from about 45 ps
    set widths [gw::char::confirm_widths $context 40 400 {value 38.25 lo 38.0 lo_margin none}]
    list [llength $widths] [expr {[gw::char::pulse_swing $context 40 [lindex $widths end]] >= 0.9}] \
        [expr {[gw::char::pulse_swing $context 40 [lindex $widths end-1]] < 0.9}]
} -result {4 1 1}

# Stubbed deck and run: each probe returns the given values and is counted.
proc stub_runs {values} {
    set ::stub_values $values
    set ::stub_calls 0
    rename gw::char::pulse_deck ::saved_pulse_deck
    rename gw::char::run_probe ::saved_run_probe
    proc gw::char::pulse_deck {args} { return {} }
    proc gw::char::run_probe {context built {kind ""}} { incr ::stub_calls; return $::stub_values }
}
proc unstub_runs {} {
    rename gw::char::pulse_deck {}
    rename gw::char::run_probe {}
    rename ::saved_pulse_deck gw::char::pulse_deck
    rename ::saved_run_probe gw::char::run_probe
}
set spec {output QN when D fall {expect 1}}
dict set context cell DFFLQx4_ASAP7_75t_R

test pulse-probe-zero-width {a width of exactly zero fails without a run} -setup {
    stub_runs {vend 0.7 dq 20e-12}
} -body {
    list {*}[gw::char::pulse_probe $context $spec fall 40 2.0 20e-12 0.0] $::stub_calls
} -cleanup unstub_runs -result {fail none 0}

test pulse-probe-negative-width {a negative width fails without a run} -setup {
    stub_runs {vend 0.7 dq 20e-12}
} -body {
    list {*}[gw::char::pulse_probe $context $spec fall 40 2.0 20e-12 -0.25] $::stub_calls
} -cleanup unstub_runs -result {fail none 0}

test pulse-probe-smallest-width {the smallest positive width is run and judged} -setup {
    stub_runs {vend 0.7 dq 20e-12}
} -body {
    lassign [gw::char::pulse_probe $context $spec fall 40 2.0 20e-12 0.25] verdict margin
    list $verdict [format %.6f $margin] $::stub_calls
} -cleanup unstub_runs -result {pass 2.000000 1}

test pulse-reference-rail-limit {a wide pulse that leaves the output exactly 10 % of VDD short of its rail writes the cell} -setup {
    stub_runs {vend 0.63 dq 20e-12}
} -body {
    gw::char::pulse_reference $context $spec fall 40 2.0
} -cleanup unstub_runs -result 20e-12

test pulse-reference-rail-past {a wide pulse that leaves the output just past 10 % of VDD short of its rail stops the search} -setup {
    stub_runs {vend 0.6299 dq 20e-12}
} -body {
    gw::char::pulse_reference $context $spec fall 40 2.0
} -cleanup unstub_runs -returnCodes error -match glob -result {*does not write the cell*}

test pulse-confirm-span-limit {confirmations run up to exactly the wide pulse where it is below 1.5 times the result} -body {
    set wide [expr {185.0 * 1.05 * 1.05}]
    set widths [gw::char::confirm_widths $context 320 $wide {value 185.0 lo 184.75 lo_margin none}]
    set narrower [gw::char::confirm_widths $context 320 [expr {$wide - 0.001}] {value 185.0 lo 184.75 lo_margin none}]
    list [llength $widths] [lindex $widths end] [llength $narrower]
} -result {2 203.9625 1}

test pulse-confirm-full-swing-exact {a confirmation whose pulse reaches exactly 90 % of the swing is the last} -setup {
    rename gw::char::pulse_swing ::saved_pulse_swing
    set ::swings {0.5 0.9 0.95 0.99}
    proc gw::char::pulse_swing {context slew width} {
        set ::swings [lassign $::swings swing]
        return $swing
    }
} -body {
    gw::char::confirm_widths $context 320 1152 {value 185.0 lo 184.75 lo_margin none}
} -cleanup {
    rename gw::char::pulse_swing {}
    rename ::saved_pulse_swing gw::char::pulse_swing
} -result {194.2500}

cleanupTests
