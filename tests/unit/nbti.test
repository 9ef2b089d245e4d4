package require tcltest 2
namespace import tcltest::*
set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path [file join $root tcl]
package require gatewear
source [file join $root tcl nbti.tcl]

set cases [file join $root tests cases nbti]
set loaded [gw::nbti::load_constants [file join $root nbti constants.tcl]]
# |V_th| of pmos_rvt at TT as our own DC sweep gives it
set vth_tt 0.2997
set K [gw::nbti::calibrate $loaded $vth_tt]

# numbers equal to 1e-12, relative
proc closeMatch {expected actual} {
    if {![string is double -strict $actual]} { return 0 }
    expr {abs($expected - $actual) <= 1e-12 * max(abs($expected), 1e-300)}
}
customMatch close closeMatch

proc constant {key} { dict get $::K $key value }

# eta written out by hand
proc hand_eta {vsg vth temperature} {
    set overdrive [expr {$vsg - $vth}]
    expr {[constant A] * [constant T_ox] * sqrt([constant C_ox] * $overdrive)
          * exp($overdrive / [constant T_ox] / [constant E_0])
          * exp(-[constant E_a] / ([constant k_B] * $temperature))}
}

proc hand_xi {p} { expr {pow($p, 0.27 * $p)} }

# constants
test nbti-constants-cox-from-tox {C_ox is the SiO2 permittivity over T_ox} -body {
    constant C_ox
} -match close -result [expr {3.9 * 8.854e-14 / 1e-7}]

test nbti-constants-table {every shipped entry has a value, unit and note} -body {
    set out {}
    dict for {key entry} $K {
        lappend out $key [lsort [dict keys $entry]]
    }
    lsort -stride 2 $out
} -result {A {note unit value} C_ox {note unit value} E_0 {note unit value} E_a {note unit value} T_FF {note unit value} T_SS {note unit value} T_TT {note unit value} T_ox {note unit value} calibration_shift {note unit value} calibration_vsg {note unit value} calibration_years {note unit value} duty_coefficient {note unit value} full_margin {note unit value} k_B {note unit value} overdrive_exponent {note unit value} seconds_per_year {note unit value} time_exponent {note unit value}}

test nbti-constants-missing-key {a constants file without E_a fails naming file and key} -body {
    gw::nbti::load_constants [file join $cases missing_key.tcl]
} -returnCodes error -match glob -result {constants file *missing_key.tcl has no E_a}

test nbti-constants-garbled-value {a non-numeric value fails naming file and key} -body {
    gw::nbti::load_constants [file join $cases garbled_value.tcl]
} -returnCodes error -match glob -result {constants file *garbled_value.tcl: T_ox value is not a number: "1.0x"}

test nbti-constants-sets-a {a constants file that gives A itself fails, because A is solved} -body {
    gw::nbti::load_constants [file join $cases sets_a.tcl]
} -returnCodes error -match glob -result {constants file *sets_a.tcl sets A, which is solved from the calibration entries}

# calibration
test nbti-calibrate-30mv {full DC stress at 0.7 V, 25 C and 10 years gives 30 mV, written out by hand} -body {
    set overdrive [expr {0.7 - $vth_tt}]
    set unit_shift [expr {1.0 * 1.0 * sqrt(3.9 * 8.854e-14 / 1e-7 * $overdrive)
        * exp($overdrive / 1.0 / 0.335) * exp(-0.49 / (8.617e-5 * 298.15))
        * pow(1.0, 0.27 * 1.0) * pow(10 * 3.15576e7, 0.25)}]
    set hand_A [expr {0.030 / $unit_shift}]
    list [expr {abs([constant A] / $hand_A - 1.0) < 1e-12}] \
        [format %.9f [expr {$hand_A * $unit_shift}]] \
        [format %.9f [gw::nbti::shift {{0.7 1.0}} 10 298.15 $vth_tt $K]]
} -result {1 0.030000000 0.030000000}

test nbti-calibrate-own-vth {a higher |V_th| needs a larger A for the same 30 mV} -body {
    set lower [dict get [gw::nbti::calibrate $loaded 0.25] A value]
    set higher [dict get [gw::nbti::calibrate $loaded 0.30] A value]
    expr {$higher > $lower}
} -result 1

test nbti-calibrate-garbled-vth {a |V_th| that is not a number fails} -body {
    gw::nbti::calibrate $loaded 0.3V
} -returnCodes error -result {vth is not a number: "0.3V"}

test nbti-uncalibrated {the shift fails before A is solved} -body {
    gw::nbti::shift {{0.7 1.0}} 10 298.15 $vth_tt $loaded
} -returnCodes error -match glob -result {*constants have no value for A}

test nbti-constants-missing-file {a missing constants file fails naming it} -body {
    gw::nbti::load_constants [file join $cases no_such_constants.tcl]
} -returnCodes error -match glob -result {constants file *no_such_constants.tcl does not exist*}

test nbti-temperature-corners {each corner stresses at its own temperature} -body {
    lmap corner {TT SS FF} { gw::nbti::temperature $corner $K }
} -result {298.15 373.15 273.15}

test nbti-temperature-unknown-corner {an unknown corner fails} -body {
    gw::nbti::temperature XX $K
} -returnCodes error -result {unknown corner 'XX' (the kit has TT, SS and FF)}

# xi
test nbti-xi-small {xi(0.001) is about 0.998} -body {
    gw::nbti::xi 0.001 $K
} -match close -result [hand_xi 0.001]

test nbti-xi-quarter {xi(0.25) by hand} -body {
    gw::nbti::xi 0.25 $K
} -match close -result [hand_xi 0.25]

test nbti-xi-half-equals-quarter {xi(0.5) equals xi(0.25), since 0.25^0.0675 = 0.5^0.135} -body {
    expr {abs([gw::nbti::xi 0.5 $K] - [gw::nbti::xi 0.25 $K]) < 1e-12}
} -result 1

test nbti-xi-minimum {xi(1/e) is the minimum, about 0.905} -body {
    set p [expr {exp(-1)}]
    list [expr {abs([gw::nbti::xi $p $K] - exp(-0.27 / exp(1))) < 1e-12}] \
        [expr {[gw::nbti::xi $p $K] < [gw::nbti::xi [expr {$p - 0.01}] $K]}] \
        [expr {[gw::nbti::xi $p $K] < [gw::nbti::xi [expr {$p + 0.01}] $K]}]
} -result {1 1 1}

test nbti-xi-ends {xi(0) is 0 and xi(1) is 1} -body {
    list [gw::nbti::xi 0 $K] [gw::nbti::xi 1 $K]
} -result {0.0 1.0}

test nbti-xi-below-zero {xi(-0.1) fails} -body {
    gw::nbti::xi -0.1 $K
} -returnCodes error -match glob -result {duty cycle p = -0.1 lies outside*}

test nbti-xi-above-one {xi(1.1) fails} -body {
    gw::nbti::xi 1.1 $K
} -returnCodes error -match glob -result {duty cycle p = 1.1 lies outside*}

# eta
test nbti-eta-by-hand {eta matches the formula written out} -body {
    gw::nbti::eta 0.6 0.25 373.15 $K
} -match close -result [hand_eta 0.6 0.25 373.15]

test nbti-eta-just-above-vth {vsg 1e-4 above vth is stressed} -body {
    expr {[gw::nbti::eta 0.2501 0.25 298.15 $K] > 0}
} -result 1

test nbti-eta-at-vth {vsg equal to vth fails} -body {
    gw::nbti::eta 0.25 0.25 298.15 $K
} -returnCodes error -match glob -result {vsg 0.25 V does not exceed vth 0.25 V*}

test nbti-eta-zero-kelvin {a temperature of 0 K fails} -body {
    gw::nbti::eta 0.7 0.25 0 $K
} -returnCodes error -result {temperature 0 K is not positive}

# condition
test nbti-condition-full-margin {vdd - full_margin exactly is full, 1e-4 below is partial} -body {
    set edge [expr {0.7 - [constant full_margin]}]
    list [gw::nbti::condition $edge 0.7 0.25 $K] \
        [gw::nbti::condition [expr {$edge - 1e-4}] 0.7 0.25 $K]
} -result {full partial}

test nbti-condition-vth {vth + 1e-4 is partial, vth exactly is relaxed} -body {
    list [gw::nbti::condition 0.2501 0.7 0.25 $K] \
        [gw::nbti::condition 0.25 0.7 0.25 $K]
} -result {partial relaxed}

test nbti-condition-garbled {a non-numeric vdd fails} -body {
    gw::nbti::condition 0.7 high 0.25 $K
} -returnCodes error -result {vdd is not a number: "high"}

# shift
test nbti-shift-single-full {one full-stress condition is eta_0 * xi(p_s) * t^(1/4)} -body {
    gw::nbti::shift {{0.7 0.4}} 10 298.15 0.25 $K
} -match close -result [expr {[hand_eta 0.7 0.25 298.15] * [hand_xi 0.4]
                                * pow(10 * 3.15576e7, 0.25)}]

test nbti-shift-equal-vsg {two conditions at the same vsg act as one with p_s = 0.7} -body {
    gw::nbti::shift {{0.7 0.3} {0.7 0.4}} 10 298.15 0.25 $K
} -match close -result [expr {[hand_eta 0.7 0.25 298.15] * [hand_xi 0.7]
                                * pow(10 * 3.15576e7, 0.25)}]

test nbti-shift-time-ratio {10 years over 1 year is 10^(1/4)} -body {
    set conditions {{0.7 0.5} {0.5 0.2}}
    set ratio [expr {[gw::nbti::shift $conditions 10 298.15 0.25 $K]
                     / [gw::nbti::shift $conditions 1 298.15 0.25 $K]}]
    expr {abs($ratio - pow(10, 0.25)) < 1e-12}
} -result 1

test nbti-shift-no-stress {p_s = 0 gives exactly 0} -body {
    list [gw::nbti::shift {} 10 298.15 0.25 $K] \
        [gw::nbti::shift {{0.7 0}} 10 298.15 0.25 $K]
} -result {0.0 0.0}

test nbti-shift-two-conditions {a full and a partial condition mix by hand} -body {
    gw::nbti::shift {{0.7 0.3} {0.45 0.5}} 10 373.15 0.28 $K
} -match close -result [expr {
    (0.3 / 0.8) * [hand_eta 0.7 0.28 373.15] * [hand_xi 0.8] * pow(10 * 3.15576e7, 0.25)
  + (0.5 / 0.8) * [hand_eta 0.45 0.28 373.15] * [hand_xi 0.8] * pow(10 * 3.15576e7, 0.25)}]

test nbti-shift-total-one {probabilities adding to 1 + 1e-10 are accepted as 1} -body {
    set nudged [gw::nbti::shift {{0.7 0.6} {0.5 0.4000000001}} 10 298.15 0.25 $K]
    set exact [gw::nbti::shift {{0.7 0.6} {0.5 0.4}} 10 298.15 0.25 $K]
    expr {abs($nudged - $exact) < 1e-9 * $exact}
} -result 1

test nbti-shift-total-at-limit {probabilities adding to exactly 1 + 1e-9 are accepted} -body {
    # one condition of probability 1.000000001 is the same double as 1 + 1e-9
    expr {[gw::nbti::shift {{0.7 1.000000001}} 10 298.15 0.25 $K] > 0}
} -result 1

test nbti-shift-total-past-limit {probabilities adding to 1 + 1.1e-9 fail} -body {
    gw::nbti::shift {{0.7 1.0000000011}} 10 298.15 0.25 $K
} -returnCodes error -match glob -result {condition probabilities add up to 1.0000000011*, more than 1}

test nbti-shift-total-above-one {probabilities adding to 1 + 1e-8 fail} -body {
    gw::nbti::shift {{0.7 0.6} {0.5 0.40000001}} 10 298.15 0.25 $K
} -returnCodes error -match glob -result {condition probabilities add up to 1.00000001*, more than 1}

test nbti-shift-negative-probability {a probability of -1e-12 fails} -body {
    gw::nbti::shift {{0.7 0.5} {0.5 -1e-12}} 10 298.15 0.25 $K
} -returnCodes error -result {condition 1 probability -1e-12 is negative}

test nbti-shift-garbled-vsg {a non-numeric vsg fails} -body {
    gw::nbti::shift {{0.7 0.5} {0.5V 0.2}} 10 298.15 0.25 $K
} -returnCodes error -result {condition 1 vsg is not a number: "0.5V"}

test nbti-shift-relaxed-condition {a condition at or below vth fails} -body {
    gw::nbti::shift {{0.7 0.5} {0.25 0.2}} 10 298.15 0.25 $K
} -returnCodes error -match glob -result {condition 1: vsg 0.25 V does not exceed vth*}

test nbti-shift-negative-years {negative years fail} -body {
    gw::nbti::shift {{0.7 0.5}} -1 298.15 0.25 $K
} -returnCodes error -result {years -1 is negative}

test nbti-shift-calibration-guard {only guards the stated calibration: 10 years at 0.7 V, 25 C, p_s 0.5 gives 10 to 60 mV} -body {
    set shift [gw::nbti::shift {{0.7 0.5}} 10 298.15 0.25 $K]
    expr {$shift > 0.010 && $shift < 0.060}
} -result 1

# traditional
test nbti-traditional-both-orders {the greatest shift wins in either order} -body {
    list [gw::nbti::traditional {0.012 0.027 0.019}] \
        [gw::nbti::traditional {0.027 0.019 0.012}] \
        [gw::nbti::traditional {0.019 0.012 0.027}]
} -result {0.027 0.027 0.027}

test nbti-traditional-empty {an empty list fails} -body {
    gw::nbti::traditional {}
} -returnCodes error -result {no shifts to pick the greatest from}

test nbti-traditional-garbled {a non-numeric shift fails} -body {
    gw::nbti::traditional {0.012 n/a}
} -returnCodes error -result {shift 1 is not a number: "n/a"}

cleanupTests
