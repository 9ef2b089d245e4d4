package require tcltest 2
namespace import tcltest::*
set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path [file join $root tcl]
package require gatewear

set scratch [file join /tmp gwtest-[pid] capacitance]
file delete -force $scratch
file mkdir $scratch

# The context stores the netlist in the deck build folder, so point it at scratch first.
gw::deck::init [file join $scratch build] tt
set nor2 NOR2xp33_ASAP7_75t_R
set context [gw::char::context $nor2 tt]
set real_runner [list [info args gw::pool::simulate] [info body gw::pool::simulate]]

# Stand-in for the ngspice runs. It answers each capacitance deck with the
# charges scripted for the state named in the deck's title, and records the
# state and the measurement names of every run.
proc with_charges {charges body} {
    rename gw::pool::simulate real_simulate
    set ::charges $charges
    set ::asked {}
    proc gw::pool::simulate {deck names args} {
        if {![regexp {capacitance of \S+ with ([^\n]*)} $deck -> state]} {
            error "stand-in run: no capacitance title in the deck"
        }
        lappend ::asked [list $state $names]
        return [dict get $::charges $state]
    }
    catch {uplevel 1 $body} answer options
    rename gw::pool::simulate {}
    rename real_simulate gw::pool::simulate
    return -options $options $answer
}

proc rounded {values} { lmap value $values { format %.6f $value } }

# The charges below are C * 0.7 V. The rise charge is negative, because the
# source's current counts positive into its plus terminal and charging the pin
# draws current out of it.
test capacitance-vdd {the charges below assume the kit's 0.7 V} -body {
    dict get $context vdd
} -result 0.7

test capacitance-hand {rise and fall from the charge of one swing each} -body {
    # rise 0.6 fF * 0.7 V = 0.42 fC, fall 0.45 fF * 0.7 V = 0.315 fC
    set states {"B 0" {qr -4.2e-16 qf 3.15e-16} "B 1" {qr -4.2e-16 qf 3.15e-16}}
    rounded [with_charges $states { gw::char::capacitance $context A }]
} -result {0.600000 0.450000}

test capacitance-runs {one run per stated state, in the cell's order, measuring qr and qf} -body {
    set states {"B 0" {qr -4.2e-16 qf 3.15e-16} "B 1" {qr -4.2e-16 qf 3.15e-16}}
    with_charges $states { gw::char::capacitance $context A }
    set asked
} -result {{{B 0} {qr qf}} {{B 1} {qr qf}}}

test capacitance-largest-second {the largest of two states is taken when the second is larger} -body {
    # B 0: rise 0.5 fF, fall 0.3 fF; B 1: rise 0.4 fF, fall 0.6 fF
    set states {"B 0" {qr -3.5e-16 qf 2.1e-16} "B 1" {qr -2.8e-16 qf 4.2e-16}}
    rounded [with_charges $states { gw::char::capacitance $context A }]
} -result {0.500000 0.600000}

test capacitance-largest-first {the largest of two states is taken when the first is larger} -body {
    set states {"B 0" {qr -2.8e-16 qf 4.2e-16} "B 1" {qr -3.5e-16 qf 2.1e-16}}
    rounded [with_charges $states { gw::char::capacitance $context A }]
} -result {0.500000 0.600000}

test capacitance-zero-rise {a zero rise charge fails naming the cell and the pin} -body {
    set states {"B 0" {qr 0.0 qf 3.15e-16} "B 1" {qr -4.2e-16 qf 3.15e-16}}
    with_charges $states { gw::char::capacitance $context A }
} -returnCodes error -errorCode {GATEWEAR CHAR} -match glob \
    -result "$nor2: capacitance of A came out as *0.0 fF"

test capacitance-zero-fall {a zero fall charge fails naming the pin} -body {
    set states {"A 0" {qr -4.2e-16 qf 3.15e-16} "A 1" {qr -4.2e-16 qf 0.0}}
    with_charges $states { gw::char::capacitance $context B }
} -returnCodes error -errorCode {GATEWEAR CHAR} -match glob \
    -result "$nor2: capacitance of B came out as *0.0 fF"

test capacitance-tiny {a charge just above zero passes} -body {
    # 1e-9 fF * 0.7 V
    set states {"B 0" {qr -7e-25 qf 7e-25} "B 1" {qr -7e-25 qf 7e-25}}
    lassign [with_charges $states { gw::char::capacitance $context A }] rise fall
    list [expr {abs($rise - 1e-9) < 1e-15}] [expr {abs($fall - 1e-9) < 1e-15}]
} -result {1 1}

test capacitance-negative-rise {a rise charge of the wrong sign fails} -body {
    set states {"B 0" {qr 7e-17 qf 3.15e-16} "B 1" {qr -4.2e-16 qf 3.15e-16}}
    with_charges $states { gw::char::capacitance $context A }
} -returnCodes error -errorCode {GATEWEAR CHAR} -match glob \
    -result "$nor2: capacitance of A came out as -* fF"

test capacitance-negative-fall {a fall charge of the wrong sign fails} -body {
    set states {"B 0" {qr -4.2e-16 qf 3.15e-16} "B 1" {qr -4.2e-16 qf -7e-17}}
    with_charges $states { gw::char::capacitance $context A }
} -returnCodes error -errorCode {GATEWEAR CHAR} -match glob \
    -result "$nor2: capacitance of A came out as -* fF"

test capacitance-missing-measurement {an answer without the fall charge fails} -body {
    set states {"B 0" {qr -4.2e-16} "B 1" {qr -4.2e-16 qf 3.15e-16}}
    with_charges $states { gw::char::capacitance $context A }
} -returnCodes error -match glob -result {*qf*}

# The next two fail inside capacitance, not in the stand-in.
test capacitance-garbled-value {an answer whose charge is not a number fails} -body {
    set states {"B 0" {qr -4.2e-16 qf 3.15e-16} "B 1" {qr garbled qf 3.15e-16}}
    set code [catch { with_charges $states { gw::char::capacitance $context A } } message]
    list $code [string match "stand-in run*" $message] [llength $asked]
} -result {1 0 2}

test capacitance-garbled-answer {an answer that is no list of names and values fails} -body {
    set states {"B 0" {qr -4.2e-16 qf} "B 1" {qr -4.2e-16 qf 3.15e-16}}
    set code [catch { with_charges $states { gw::char::capacitance $context A } } message]
    list $code [string match "stand-in run*" $message] [llength $asked]
} -result {1 0 1}

test capacitance-restored {the real runner is back after the failing tests} -body {
    list [llength [info commands real_simulate]] \
        [expr {[list [info args gw::pool::simulate] [info body gw::pool::simulate]] eq $real_runner}]
} -result {0 1}

file delete -force $scratch
catch {file delete [file dirname $scratch]}
cleanupTests
