package require tcltest 2
namespace import tcltest::*
set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path [file join $root tcl]
package require gatewear

set scratch [file join /tmp gwtest-[pid] stops]
file delete -force $scratch
file mkdir $scratch
gw::deck::init $scratch tt
set flop [gw::char::context DFFHQNx1_ASAP7_75t_R tt]

test stops-quiet {a quiet test stops once its output crosses half of VDD away from its rail} -body {
    list [gw::char::decided_stops $flop quiet 0 qn 0 0 "" 600] [gw::char::decided_stops $flop quiet 1 qn 0 0 "" 600] \
        [gw::char::decided_stops $flop gate_block 0 gclk 0 0 "" 600]
} -result {{{{stop when v(qn) > 0.35}} {}} {{{stop when v(qn) < 0.35}} {}} {{{stop when v(gclk) > 0.35}} {}}}

test stops-delay {a delay test pauses 2.2 reference delays after its edge has ended and goes on only if its output has crossed} -body {
    # the kit's 40 ps ramp lasts 53.25 ps, so 100 + 53.25 + 2.2 x 50 ps
    list [gw::char::decided_stops $flop delay 1 qn 100 40 50e-12 600] [gw::char::decided_stops $flop gate_pass 0 gclk 100 40 50e-12 600]
} -result {{{{stop when time > 263.25p}} {{if maximum(v(qn)) > 0.35} {  delete all} {  resume} end}} {{{stop when time > 263.25p}} {{if minimum(v(gclk)) < 0.35} {  delete all} {  resume} end}}}

test stops-no-reference {a delay run without a reference, the reference run itself, does not stop} -body {
    gw::char::decided_stops $flop delay 1 qn 100 40 "" 600
} -result {{} {}}

test stops-past-end {a delay run that ends before its limit, or at it, does not stop} -body {
    list [gw::char::decided_stops $flop delay 1 qn 100 40 50e-12 263.25] [llength [lindex [gw::char::decided_stops $flop delay 1 qn 100 40 50e-12 263.26] 0]]
} -result {{{} {}} 1}

test stops-unknown {a pass test without a stop rule fails naming it} -body {
    gw::char::decided_stops $flop nokit 1 qn 100 40 "" 600
} -returnCodes error -result {no decided stop for the pass test nokit}

test stops-judge-stopped {a delay run stopped before its end has no end value and fails with no margin} -body {
    list [gw::char::judge $flop delay 1 {vmax 0.0 dq 300e-12} 50e-12] \
        [gw::char::gate_judge $flop {judge gate_pass hold 0} 1 {gmax 0.7 dq 20e-12 width 300e-12} {delay 20e-12 width 300e-12}]
} -result {{fail none} {fail none}}

# A stand-in output: v(out) from a PWL source, the stop lines of a test and
# the meas lines a probe keeps. Returns the measures and the last time point.
proc stand_in {waveform stops} {
    lassign $stops before after
    set deck [join [list "* decided stops on a stand-in output" "vout out 0 pwl($waveform)" ".control" {*}$before \
        "tran 1p 600p" {*}$after "meas tran vend find v(out) at=599p" "meas tran vmax max v(out) from=0 to=600p" \
        {echo "gwres vend $&vend"} {echo "gwres vmax $&vmax"} "let last = time\[length(time) - 1\]" \
        {echo "gwres last $&last"} ".endc" ".end"] \n]
    gw::write_text [file join $::scratch deck.sp] $deck\n
    set values [dict create]
    foreach line [split [exec ngspice -b [file join $::scratch deck.sp] 2>@1] \n] {
        if {[regexp {^gwres (\S+)\s*(\S*)} $line -> name value] && [string is double -strict $value]} {
            dict set values $name [format %.1f [expr {$name eq "last" ? $value * 1e12 : $value * 1e3}]]
        }
    }
    return $values
}

test stops-quiet-run {the quiet stop ends the run just past the crossing, and a glitch below half runs to the end} -body {
    # the output leaves 0 V at 200 ps and crosses 0.35 V at 235 ps
    set flip [stand_in "0 0 200p 0 270p 0.7" [gw::char::decided_stops $flop quiet 0 out 0 0 "" 600]]
    set glitch [stand_in "0 0 200p 0 210p 0.3 220p 0" [gw::char::decided_stops $flop quiet 0 out 0 0 "" 600]]
    list [dict exists $flip vend] [expr {[dict get $flip last] >= 235 && [dict get $flip last] <= 237}] \
        [expr {[dict get $flip vmax] >= 350 && [dict get $flip vmax] <= 361}] [dict get $glitch last] [dict get $glitch vmax]
} -result {0 1 1 600.0 300.0}

test stops-delay-run {the delay stop ends a run whose output has not crossed by its limit, and not one that has} -body {
    # The limit is 263.25 ps. One output rises at 250 ps and falls back after
    # the limit (it would fail on its end value, but not here), the other
    # rises at 300 ps.
    set stops [gw::char::decided_stops $flop delay 1 out 100 40 50e-12 600]
    set early [stand_in "0 0 240p 0 260p 0.7 400p 0.7 420p 0" $stops]
    set late [stand_in "0 0 290p 0 310p 0.7" $stops]
    list [dict get $early last] [dict get $early vend] [expr {abs([dict get $late last] - 263.25) < 1.5}] [dict exists $late vend]
} -result {600.0 0.0 1 0}

file delete -force $scratch
catch {file delete [file dirname $scratch]}
cleanupTests
