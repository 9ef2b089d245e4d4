package require tcltest 2
namespace import tcltest::*
set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path [file join $root tcl]
package require gatewear

# ngspice and the kit are required, so without them these tests fail rather than skip.
set build [file join /tmp gwtest-[pid] pool]
file delete -force $build
set verbose $gw::verbose
set gw::verbose 0

proc approxMatch {expected actual} {
    if {[llength $expected] != [llength $actual]} { return 0 }
    foreach e $expected a $actual {
        if {![string is double -strict $a]} { return 0 }
        if {abs($e - $a) > 1e-6 * max(1.0, abs($e))} { return 0 }
    }
    return 1
}
customMatch approx approxMatch

# RC divider whose v(out) settles at 0.5 V and never reaches 2 V
proc divider {title measures} {
    return "* $title
v1 in 0 1
r1 in out 1k
r2 out 0 1k
c1 out 0 1p
.control
op
let vout = v(out)
echo \"gwres vout \$&vout\"
$measures
.endc
.end
"
}

set never {tran 10p 2n
meas tran tcross when v(out)=2 rise=1
echo "gwres tcross $&tcross"}

proc cache_file {deck} {
    gw::pool::cache_path [gw::deck::sha256 $deck]
}

proc failed_files {deck} {
    set keep [file join $::build failed [gw::deck::sha256 $deck]]
    list [file exists $keep.sp] [file exists $keep.log]
}

test pool-start {the pool starts on a temporary build folder} -body {
    gw::deck::init $build tt
    gw::pool::start $build 2
    list [file isdirectory [file join $build cache]] [file isdirectory [file join $build failed]]
} -result {1 1}

test pool-good {a good run returns its measurements and is cached} -body {
    set deck [divider "good divider" ""]
    set values [gw::pool::simulate $deck {vout}]
    list [dict keys $values] [dict get $values vout] [file exists [cache_file $deck]]
} -match glob -result {vout 0.5* 1}

test pool-cached {the same deck again is answered from the cache} -body {
    set deck [divider "good divider" ""]
    set before [dict get [gw::pool::counts] cached]
    set values [gw::pool::simulate $deck {vout}]
    list [dict get $values vout] [expr {[dict get [gw::pool::counts] cached] - $before}]
} -match approx -result {0.5 1}

test pool-times {a run adds its wall time to its kind, a cached one adds nothing} -body {
    gw::pool::times
    set deck [divider "nokit_cell CLK to QN, slew 40 ps" {tran 1p 2n
meas tran vlate find v(out) at=2n
echo "gwres vlate $&vlate"}]
    set started [clock milliseconds]
    gw::pool::simulate $deck {vout vlate}
    set wall [expr {([clock milliseconds] - $started) / 1000.0}]
    gw::pool::simulate $deck {vout vlate}
    lassign [dict get [gw::pool::times] delay] runs seconds
    list $runs [expr {$seconds > 0.0 && $seconds <= $wall}] [dict size [gw::pool::times]] \
        [string equal {ngspice time by deck kind (3 s): delay 1 runs 2 s, fit 2 runs 0 s} \
            [gw::pool::time_line {fit {2 0.4} delay {1 2.25}}]] \
        [string equal {ngspice time by deck kind (3 s): fit 2 runs 2 s, delay 1 runs 0 s} \
            [gw::pool::time_line {fit {2 2.25} delay {1 0.4}}]]
} -result {1 1 0 1 1}

test pool-failed-measure {a failed measurement raises, keeps deck and log, caches nothing} -body {
    set deck [divider "never crosses" $never]
    set code [catch {gw::pool::simulate $deck {vout tcross}} message options]
    list $code [dict get $options -errorcode] [failed_files $deck] [file exists [cache_file $deck]] \
        [expr {[gw::read_text [file join $build failed [gw::deck::sha256 $deck]].sp] eq $deck}]
} -result {1 {GATEWEAR SIM} {1 1} 0 1}

test pool-failed-measure-message {the error names the failed measurement} -body {
    gw::pool::simulate [divider "never crosses" $never] {vout tcross}
} -returnCodes error -match glob -result {ngspice run failed (*tcross*}

test pool-rejected {a deck ngspice rejects fails the same way} -body {
    set deck "* rejected deck
v1 in 0 1
r1 in out 1k
xbad out 0 nosuch
.control
op
.endc
.end
"
    set code [catch {gw::pool::simulate $deck {vout}} message options]
    list $code [dict get $options -errorcode] [failed_files $deck] [file exists [cache_file $deck]]
} -result {1 {GATEWEAR SIM} {1 1} 0}

test pool-optional {an optional measurement may be missing} -body {
    set values [gw::pool::simulate [divider "optional crossing" $never] {vout tcross} {tcross}]
    list [dict keys $values] [dict get $values vout]
} -match glob -result {vout 0.5*}

# A saved state as the prefix deck prints it, one vector a line
proc state_deck {title lines} {
    divider $title [join [list {echo "gwstate begin"} {*}[lmap line $lines {string cat "echo \"$line\""}]] \n]
}

test pool-state {a saved state takes the last value of each vector} -body {
    set deck [state_deck "state" {"qn = 6.993900e-01" "xdut.n_13_1 = (  1.5e-01\t1.512e-01\t)" "gwstate end"}]
    dict get [gw::pool::simulate $deck {vout state}] state
} -result {qn 6.993900e-01 xdut.n_13_1 1.512e-01}

test pool-state-garbled {a state line that is not a vector and a number fails the run} -body {
    set deck [state_deck "garbled state" {"qn = high" "gwstate end"}]
    list [catch {gw::pool::simulate $deck {vout state}} message] [string match "*unreadable state line: qn = high*" $message]
} -result {1 1}

test pool-state-unended {a state without its end line fails the run} -body {
    set deck [state_deck "unended state" {"qn = 0.7"}]
    list [catch {gw::pool::simulate $deck {vout state}} message] [regexp {unreadable state line|the saved state has no end line} $message]
} -result {1 1}

test pool-state-missing {a deck that saves no state fails when the state is asked for} -body {
    set deck [divider "no state" ""]
    list [catch {gw::pool::simulate $deck {vout state}} message] [string match "*measurement state failed*" $message]
} -result {1 1}

# A probe deck for the stub simulator, with its tran step
proc probe_deck {title step {extra ""}} {
    return "* $title
$extra
v1 in 0 1
r1 in out 1k
.control
tran $step 100p
.endc
.end
"
}

proc count_changes {before} {
    set after [gw::pool::counts]
    lmap key {done retried failed} { expr {[dict get $after $key] - [dict get $before $key]} }
}

test pool-probe-names-case {a probe passes the name of its case to the pool} -setup {
    rename gw::pool::simulate ::saved_simulate
    proc gw::pool::simulate {args} { set ::probe_arguments $args; dict create v0 0.0 }
} -body {
    set start [dict create rail "" what "setup case"]
    gw::char::run_probe {} [list deck {dq} {} $start]
    set ::probe_arguments
} -cleanup {
    rename gw::pool::simulate {}
    rename ::saved_simulate gw::pool::simulate
} -result {deck dq {} {setup case} {}}

test pool-probe-names-kind {a reference run names its kind to the pool} -setup {
    rename gw::pool::simulate ::saved_simulate
    proc gw::pool::simulate {args} { set ::probe_arguments $args; dict create v0 0.0 }
} -body {
    set start [dict create rail "" what "setup case"]
    gw::char::run_probe {} [list deck {dq} {} $start] reference
    lindex $::probe_arguments end
} -cleanup {
    rename gw::pool::simulate {}
    rename ::saved_simulate gw::pool::simulate
} -result reference

test pool-deck-kind {the kind of a deck comes from its title} -body {
    lmap title {
        "nokit_cell prefix D=1 CLK=0, state saved at 200 ps"
        "nokit_cell setup_rising flop_setup, D 40 ps to 1, CLK 40 ps, offset 20.0000 ps"
        "nokit_cell hold_falling latch_hold, D 40 ps to 0, CLK 40 ps, offset -2.0000 ps"
        "nokit_cell min_pulse_width rise when D, CLK 40 ps, width 30.0000 ps"
        "nokit_cell capacitance of D with CLK=0"
        "nokit_cell stress state D=1 Q=1"
        "nokit_cell CLK to QN, slew 40 ps"
        "pmos_rvt threshold at tt"
        "nokit divider"
    } { gw::pool::deck_kind "* $title\n.end\n" }
} -result {prefix flop_setup latch_hold pulse capacitance stress delay threshold other}

# The rest runs the pool on a stub in place of ngspice.
gw::pool::stop
set gw::pool::program [list sh [file join $root tests cases pool ngspice_stub.sh]]
gw::pool::start $build 2

test pool-retry-half-step {a probe that stops with timestep too small passes at half the step} -body {
    set deck [probe_deck "stalls once" 2p]
    set half [string map {"tran 2p" "tran 1p"} $deck]
    set before [gw::pool::counts]
    set values [gw::pool::simulate $deck {step vout} {} "stalling case"]
    list $values [count_changes $before] [file exists [cache_file $half]] [file exists [cache_file $deck]] \
        [failed_files $deck]
} -result {{step 1 vout 0.5} {1 1 0} 1 0 {1 1}}

test pool-retry-fails-again {a probe that stops at half the step too raises an error naming its case} -body {
    set deck [probe_deck "stalls twice" 4p]
    set before [gw::pool::counts]
    set code [catch {gw::pool::simulate $deck {step vout} {} "stalling case"} message options]
    list $code [dict get $options -errorcode] [count_changes $before] \
        [string match "stalling case: timestep too small at a 4p step, and the run at 2p failed*" $message] \
        [failed_files [string map {"tran 4p" "tran 2p"} $deck]]
} -result {1 {GATEWEAR SIM} {0 1 1} 1 {1 1}}

test pool-retry-other-error {a probe that fails for another reason is not run again} -body {
    set deck [probe_deck "other error" 2p "* stub error: singular matrix"]
    set before [gw::pool::counts]
    set code [catch {gw::pool::simulate $deck {step vout} {} "failing case"} message]
    list $code [count_changes $before] [string match "ngspice run failed (Error: singular matrix)*" $message]
} -result {1 {0 0 1} 1}

test pool-retry-no-tran {a probe with no tran line to halve fails} -body {
    set deck [divider "no tran line" ""]
    set before [gw::pool::counts]
    set code [catch {gw::pool::simulate $deck {vout} {} "no tran case"} message options]
    list $code [dict get $options -errorcode] [count_changes $before] \
        [string match "*no single tran step to halve*" $message]
} -result {1 {GATEWEAR SIM} {0 0 1} 1}

test pool-halve-largest {a tran line with its own largest step has both its step and its largest step halved} -body {
    lassign [gw::pool::halve_step "* nokit\n.control\ntran 2p 430p 0 4p\n.endc\n.end\n"] step smaller deck
    list $step $smaller [lindex [split $deck \n] 2]
} -result {4p 2p {tran 1p 430p 0 2p}}

test pool-halve-plain {a tran line of step and stop has its step halved} -body {
    lassign [gw::pool::halve_step "* nokit\n.control\ntran 2p 418.675p\n.endc\n.end\n"] step smaller deck
    list $step $smaller [lindex [split $deck \n] 2]
} -result {2p 1p {tran 1p 418.675p}}

test pool-halve-garbled {a tran line of another shape, or two tran lines, give nothing to halve} -body {
    list [gw::pool::halve_step "* nokit\n.control\ntran 2p 430p 100p\n.endc\n"] \
        [gw::pool::halve_step "* nokit\n.control\ntran 2x 430p\n.endc\n"] \
        [gw::pool::halve_step "* nokit\n.control\ntran 2p 430p\ntran 2p 430p\n.endc\n"]
} -result {{} {} {}}

test pool-retry-not-probe {a deck run without a case is not run again} -body {
    set deck [probe_deck "not a probe" 2p]
    set before [gw::pool::counts]
    list [catch {gw::pool::simulate $deck {step vout}} message] [count_changes $before] \
        [file exists [cache_file [string map {"tran 2p" "tran 1p"} $deck]]]
} -result {1 {0 0 1} 0}

gw::pool::stop
set gw::pool::program ngspice
set gw::verbose $verbose
file delete -force $build
catch {file delete [file dirname $build]}
cleanupTests
