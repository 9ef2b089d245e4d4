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

cleanupTests
