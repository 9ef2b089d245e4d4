package require tcltest 2
namespace import tcltest::*
set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path [file join $root tcl]
package require gatewear

# The kit's TT header gives the driver waveform. Only the meas-line test runs
# ngspice, on stand-in sources without the kit's models, so without ngspice it
# fails rather than skips.
set header [gw::kit::read_header [gw::kit::library_file TT]]
set context [dict create header $header vdd 0.7 spec [dict create settle 10 latch_node N_M11_g]]

# verdict exact, margin to 1e-9 of its unit
proc verdictMatch {expected actual} {
    if {[llength $expected] != [llength $actual]} { return 0 }
    foreach {verdict margin} $expected {got_verdict got_margin} $actual {
        if {$verdict ne $got_verdict} { return 0 }
        if {$margin eq "none" || $got_margin eq "none"} {
            if {$margin ne $got_margin} { return 0 }
            continue
        }
        if {abs($margin - $got_margin) > 1e-9} { return 0 }
    }
    return 1
}
customMatch verdict verdictMatch

set setup_pass [gw::char::test_kind gate_pass setup_rising]
set setup_block [gw::char::test_kind gate_block setup_rising]
set hold_pass [gw::char::test_kind gate_pass hold_rising]
set hold_block [gw::char::test_kind gate_block hold_rising]

# a clean GCLK pulse of the ample run: 20 ps late, 400 ps high
set reference {delay 20e-12 width 400e-12 node 0.0}
set clean {vend 0.0 gmax 0.7 dq 20e-12 width 400e-12}

test gate-kind-lead {a clock-gate test leads for a setup and lags for a hold, and watches the latch node only in a hold} -body {
    lmap kind [list $setup_pass $setup_block $hold_pass $hold_block] {list [dict get $kind lead] [dict get $kind hold]}
} -result {{1 0} {1 0} {-1 1} {-1 1}}

test gate-kind-type {a clock-gate test under a timing type that is neither setup nor hold stops} -body {
    gw::char::test_kind gate_pass min_pulse_width
} -returnCodes error -match glob -result {*serves setup and hold only*}

test gate-pass-clean {a clean pulse passes with the smaller of the delay and width margins, in ps} -body {
    list {*}[gw::char::gate_judge $context $setup_pass 1 $clean $reference] \
         {*}[gw::char::gate_judge $context $setup_pass 1 [dict replace $clean dq 10e-12 width 370e-12] $reference]
} -match verdict -result {pass 2.0 pass 10.0}

test gate-pass-late {a pulse 0.01 ps past 1.1 times the reference delay fails by 0.01 ps} -body {
    gw::char::gate_judge $context $setup_pass 1 [dict replace $clean dq 22.01e-12] $reference
} -match verdict -result {fail -0.01}

test gate-pass-short {a pulse 0.01 ps under 0.9 times the reference high time fails by 0.01 ps} -body {
    gw::char::gate_judge $context $setup_pass 1 [dict replace $clean width 359.99e-12] $reference
} -match verdict -result {fail -0.01}

test gate-pass-never {a GCLK that never rises fails with no margin} -body {
    gw::char::gate_judge $context $setup_pass 1 {vend 0.0 gmax 0.002} $reference
} -match verdict -result {fail none}

test gate-pass-half-measured {a run with a delay but no high time, or a high time but no delay, fails with no margin} -body {
    list {*}[gw::char::gate_judge $context $setup_pass 1 [dict remove $clean width] $reference] \
         {*}[gw::char::gate_judge $context $setup_pass 1 [dict remove $clean dq] $reference] \
         {*}[gw::char::gate_judge $context $hold_pass 1 [dict merge [dict remove $clean width] {nmax 0.7 nmin 0.69}] $reference] \
         {*}[gw::char::gate_judge $context $hold_pass 1 [dict merge [dict remove $clean dq] {nmax 0.7 nmin 0.69}] $reference]
} -match verdict -result {fail none fail none fail none fail none}

test gate-pass-runt {a GCLK that starts a pulse and drops before 90 % of VDD fails with no margin} -body {
    list {*}[gw::char::gate_judge $context $setup_pass 1 [dict replace $clean gmax 0.6299] $reference] \
         {*}[gw::char::gate_judge $context $setup_pass 1 [dict replace $clean gmax 0.63] $reference]
} -match verdict -result {fail none pass 2.0}

test gate-pass-stays-high {a GCLK that does not come back low fails with no margin} -body {
    gw::char::gate_judge $context $setup_pass 1 [dict replace $clean vend 0.0701] $reference
} -match verdict -result {fail none}

test gate-block-glitch {a glitch just under 10 % of VDD passes, one just over fails, margins in V} -body {
    list {*}[gw::char::gate_judge $context $setup_block 0 {vend 0.0 gmax 0.0699} ""] \
         {*}[gw::char::gate_judge $context $setup_block 0 {vend 0.0 gmax 0.0701} ""]
} -match verdict -result {pass 0.0001 fail -0.0001}

test gate-hold-node-low {a hold keeps the latch node within 10 % of its low rail} -body {
    list {*}[gw::char::gate_judge $context $hold_block 0 {vend 0.0 gmax 0.01 nmax 0.0699 nmin 0.0} {node 0.0}] \
         {*}[gw::char::gate_judge $context $hold_block 0 {vend 0.0 gmax 0.01 nmax 0.0701 nmin 0.0} {node 0.0}]
} -match verdict -result {pass 0.0001 fail -0.0001}

test gate-hold-node-high {a hold of an open gate keeps the latch node within 10 % of its high rail, margin in V} -body {
    list {*}[gw::char::gate_judge $context $hold_pass 1 [dict merge $clean {nmax 0.7 nmin 0.6301}] $reference] \
         {*}[gw::char::gate_judge $context $hold_pass 1 [dict merge $clean {nmax 0.7 nmin 0.6299}] $reference]
} -match verdict -result {pass 0.0001 fail -0.0001}

test gate-hold-node-feedthrough {the node may move 10 % of VDD beyond what the clock edge alone couples into it} -body {
    list {*}[gw::char::gate_judge $context $hold_block 0 {vend 0.0 gmax 0.01 nmax 0.1529 nmin 0.0} {node 0.083}] \
         {*}[gw::char::gate_judge $context $hold_block 0 {vend 0.0 gmax 0.01 nmax 0.1531 nmin 0.0} {node 0.083}] \
         {*}[gw::char::gate_judge $context $hold_pass 1 [dict merge $clean {nmax 0.7 nmin 0.6001}] [dict replace $reference node 0.03]] \
         {*}[gw::char::gate_judge $context $hold_pass 1 [dict merge $clean {nmax 0.7 nmin 0.5999}] [dict replace $reference node 0.03]]
} -match verdict -result {pass 0.0001 fail -0.0001 pass 0.0001 fail -0.0001}

test gate-hold-node-overshoot {a reference node beyond its rail does not tighten the rule} -body {
    list {*}[gw::char::gate_judge $context $hold_block 0 {vend 0.0 gmax 0.01 nmax 0.0699 nmin 0.0} {node -0.02}] \
         {*}[gw::char::gate_judge $context $hold_block 0 {vend 0.0 gmax 0.01 nmax 0.0701 nmin 0.0} {node -0.02}]
} -match verdict -result {pass 0.0001 fail -0.0001}

test gate-hold-node-hidden {a clean GCLK does not pass a hold whose latch node left its rail} -body {
    gw::char::gate_judge $context $hold_block 0 {vend 0.0 gmax 0.0 nmax 0.46 nmin 0.0} {node 0.0}
} -match verdict -result {fail -0.39}

test gate-hold-gclk-short {a hold whose node holds but whose GCLK is cut short fails with no margin} -body {
    gw::char::gate_judge $context $hold_pass 1 [dict merge $clean {width 300e-12 nmax 0.7 nmin 0.69}] $reference
} -match verdict -result {fail none}

test gate-hold-worst-of-both {a hold of a closed gate takes the smaller of the GCLK and node margins, in either order} -body {
    list {*}[gw::char::gate_judge $context $hold_block 0 {vend 0.0 gmax 0.05 nmax 0.01 nmin 0.0} {node 0.0}] \
         {*}[gw::char::gate_judge $context $hold_block 0 {vend 0.0 gmax 0.01 nmax 0.05 nmin 0.0} {node 0.0}]
} -match verdict -result {pass 0.02 pass 0.02}

test gate-missing-peak {a run without GCLK's peak cannot be judged} -body {
    gw::char::gate_judge $context $setup_block 0 {vend 0.0} ""
} -returnCodes error -match glob -result {*gmax*}

test gate-garbled-peak {a peak that is not a number cannot be judged} -body {
    gw::char::gate_judge $context $setup_block 0 {vend 0.0 gmax abc} ""
} -returnCodes error -match glob -result {*}

test gate-missing-reference {a hold without the node of its ample run cannot be judged} -body {
    gw::char::gate_judge $context $hold_block 0 {vend 0.0 gmax 0.0 nmax 0.01 nmin 0.0} {}
} -returnCodes error -match glob -result {*node*}

# times of a hold run at the ample offset, 320 ps on both pins
proc hold_times {data_slew clock_slew} {
    set offset [gw::char::ample $::context $data_slew $clock_slew]
    set clock_time 500.0
    gw::char::gate_times $::context $data_slew $clock_slew $clock_time [expr {$clock_time + $offset}] 1.44
}

test gate-place-320 {at 320 ps slews a hold data ramp at the ample offset ends before CLK starts to fall} -body {
    set times [hold_times 320 320]
    lassign [gw::char::ramp_parts $context 320] half tail
    set settle [gw::char::settle $context 1.44]
    set high [expr {[dict get $times fall_start] - [dict get $times rise]}]
    list [expr {[dict get $times data_end] < [dict get $times fall_start]}] \
         [expr {abs([dict get $times fall_start] - [dict get $times data_end] - $settle) < 1e-9}] \
         [expr {$high >= [gw::char::ample $context 320 320] + $tail + $settle - 1e-9}]
} -result {1 1 1}

test gate-place-fast-clock {with a 5 ps clock and a 320 ps data ramp the data still ends before CLK falls} -body {
    set times [hold_times 320 5]
    expr {[dict get $times data_end] < [dict get $times fall_start]}
} -result 1

test gate-node-window-320 {the latch-node window ends where CLK's falling ramp starts, not at its 50 % point} -body {
    set times [hold_times 40 320]
    set events [list [list CLK [dict get $times rise] 1 320] [list CLK [dict get $times fall] 0 320]]
    set points [gw::char::wave $context 0 [lmap event $events {lrange $event 1 end}]]
    # CLK is still at VDD where the window ends and at half swing at the falling 50 % point
    proc level {points time} {
        foreach {t v} $points {
            set t [expr {$t * 1e12}]
            if {[info exists last] && $t >= $time} {
                lassign $last t0 v0
                return [expr {$v0 + ($v - $v0) * ($time - $t0) / ($t - $t0)}]
            }
            set last [list $t $v]
        }
    }
    list [format %.4f [level $points [dict get $times node_to]]] [format %.3f [level $points [dict get $times fall]]] \
         [expr {[dict get $times node_from] == [dict get $times rise]}] \
         [expr {[dict get $times fall] - [dict get $times node_to] > 100.0}]
} -result {0.7000 0.350 1 1}

test gate-latch-node-missing {a template whose latch node is not in the netlist stops} -body {
    set spec [gw::cell::load ICGx2_ASAP7_75t_R]
    dict set spec latch_node N_M99_g
    set library [gw::kit::library_file TT]
    gw::char::check_template $spec [gw::kit::cell_pins $library ICGx2_ASAP7_75t_R] \
        [gw::netlist::prepare ICGx2_ASAP7_75t_R]
} -returnCodes error -match glob -result {*latch node N_M99_g is not a node of the prepared netlist*}

test gate-latch-node-present {the template's own latch node passes the same check} -body {
    set spec [gw::cell::load ICGx2_ASAP7_75t_R]
    set library [gw::kit::library_file TT]
    gw::char::check_template $spec [gw::kit::cell_pins $library ICGx2_ASAP7_75t_R] \
        [gw::netlist::prepare ICGx2_ASAP7_75t_R]
} -result {}

test gate-pulse-high {an enabled high pulse must take GCLK to 90 % of VDD and back low in time} -body {
    list {*}[gw::char::gate_pulse_judge $context gate_pulse 0 {vend 0.0 gmax 0.63 gmin 0.0 dq 20e-12} 20e-12] \
         {*}[gw::char::gate_pulse_judge $context gate_pulse 0 {vend 0.0 gmax 0.6299 gmin 0.0 dq 20e-12} 20e-12] \
         {*}[gw::char::gate_pulse_judge $context gate_pulse 0 {vend 0.0 gmax 0.7 gmin 0.0 dq 22.01e-12} 20e-12]
} -match verdict -result {pass 2.0 fail none fail -0.01}

test gate-pulse-low {an enabled low pulse must take GCLK to 10 % of VDD and back high} -body {
    list {*}[gw::char::gate_pulse_judge $context gate_pulse 1 {vend 0.7 gmax 0.7 gmin 0.07 dq 20e-12} 20e-12] \
         {*}[gw::char::gate_pulse_judge $context gate_pulse 1 {vend 0.7 gmax 0.7 gmin 0.0701 dq 20e-12} 20e-12]
} -match verdict -result {pass 2.0 fail none}

test gate-pulse-close {a disabling low pulse passes when GCLK stays low after CLK rises again} -body {
    list {*}[gw::char::gate_pulse_judge $context gate_close 0 {vend 0.0 after_max 0.0699 after_min 0.0} ""] \
         {*}[gw::char::gate_pulse_judge $context gate_close 0 {vend 0.0 after_max 0.0701 after_min 0.0} ""]
} -match verdict -result {pass 0.0001 fail -0.0001}

test gate-pulse-close-high {a disabling high pulse passes when GCLK stays within 10 % of VDD after CLK falls again} -body {
    list {*}[gw::char::gate_pulse_judge $context gate_close 1 {vend 0.7 after_max 0.7 after_min 0.6301} ""] \
         {*}[gw::char::gate_pulse_judge $context gate_close 1 {vend 0.7 after_max 0.7 after_min 0.6299} ""]
} -match verdict -result {pass 0.0001 fail -0.0001}

test gate-pulse-test-unknown {an unknown pulse pass test stops} -body {
    gw::char::pulse_test {test gate_maybe}
} -returnCodes error -match glob -result {*unknown pulse pass test 'gate_maybe'*}

# meas lines on stand-in sources
set scratch [file join /tmp gwtest-[pid] gate]
file delete -force $scratch
file mkdir $scratch
set stand_in_context [dict create vdd 0.7 spec {latch_node N_M11_g} prepared {ports {CLK ENA SE GCLK}} \
    header {input_threshold_pct_rise 50 input_threshold_pct_fall 50 output_threshold_pct_rise 50 output_threshold_pct_fall 50}]
set stand_in_times {begin 80 clock_start 90 node_from 100 node_to 600 end 700}

# CLK rises through 0.35 V at 100 ps. GCLK rises through it at 120 ps and
# falls at 420 ps, after a glitch at 40 ps that the delay and width must skip.
# The latch node sits inside xdut, as in a cell, and moves to 0.71 V and
# 0.62 V inside its window and to 0.3 V and 0.8 V outside it.
proc stand_in_run {lines} {
    set deck [join [list "* gate_measures on stand-in sources" \
        ".subckt stand_in clk gclk" \
        "vnode n_m11_g 0 pwl(0 0.69 40p 0.69 50p 0.3 60p 0.69 140p 0.69 150p 0.71 160p 0.69 250p 0.69 300p 0.62 350p 0.69 640p 0.69 650p 0.8 660p 0.69)" \
        ".ends" \
        "vclk clk 0 pwl(0 0 90p 0 110p 0.7 600p 0.7 620p 0)" \
        "vgclk gclk 0 pwl(0 0 30p 0 35p 0.5 45p 0.5 50p 0 115p 0 125p 0.7 410p 0.7 430p 0)" \
        "xdut clk gclk stand_in" \
        ".control" "tran 1p 700p" {*}$lines ".endc" ".end"] \n]
    set path [file join $::scratch deck.sp]
    gw::write_text $path $deck\n
    set values [dict create]
    foreach line [split [exec ngspice -b $path 2>@1] \n] {
        if {[regexp {^gwres (\S+)\s*(\S*)} $line -> name value] && [string is double -strict $value]} {
            dict set values $name $value
        }
    }
    return $values
}

# each within half a unit (ps or mV)
proc nearMatch {expected actual} {
    if {[llength $expected] != [llength $actual]} { return 0 }
    foreach e $expected a $actual {
        if {![string is double -strict $a] || abs($e - $a) > 0.5} { return 0 }
    }
    return 1
}
customMatch near nearMatch

test gate-measures-stand-in {the meas lines of a hold read GCLK's delay and high time and the latch node over its window} -body {
    lassign [gw::char::gate_measures $stand_in_context $hold_pass CLK GCLK $stand_in_times] lines names optional
    set values [stand_in_run $lines]
    list {*}[lmap name {vend gmax nmax nmin} {expr {[dict get $values $name] * 1e3}}] \
         {*}[lmap name {dq width} {expr {[dict get $values $name] * 1e12}}]
} -match near -result {0 700 710 620 20 300}

test gate-measures-width-edges {the width runs from GCLK's rising to its falling half-swing crossing, both after the CLK ramp starts} -body {
    lassign [gw::char::gate_measures $stand_in_context $setup_pass CLK GCLK $stand_in_times] lines names optional
    list [lsearch -all -inline -regexp $lines {^meas tran width trig v\(gclk\) val=0\.35 td=90p rise=1 targ v\(gclk\) val=0\.35 td=90p fall=1$}] \
         $names $optional
} -result {{{meas tran width trig v(gclk) val=0.35 td=90p rise=1 targ v(gclk) val=0.35 td=90p fall=1}} {vend gmax dq width} {dq width}}

file delete -force $scratch
catch {file delete [file dirname $scratch]}
cleanupTests
