#!/usr/bin/env tclsh
# Compares gatewear stress on DHLx2 with the hand-written deck dhlx2_states.sp:
# each state's V_sg of M12 and M13 within 5 mV, its condition exactly, and its
# probability at SP(D) 0.5 and 0.9.

set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname [file dirname $here]]]
lappend auto_path [file join $root tcl]
package require gatewear

set cell DHLx2_ASAP7_75t_R
set limit_v 0.005
set build [file join $root build]

# hand deck run
source [file join $root tests cases hand_deck.tcl]
set log [hand_deck_run $root $cell [file join $here dhlx2_states.sp] stress_dhlx2]
# state k of the hand deck: its inputs, stored value, and M12, M13 terminal voltages
set hand_states {
    1 {CLK 1 D 0 Q 0}
    2 {CLK 0 D 0 Q 0}
    3 {CLK 0 D 1 Q 0}
    4 {CLK 1 D 1 Q 1}
    5 {CLK 0 D 1 Q 1}
    6 {CLK 0 D 0 Q 1}
}
set hand [dict create]
foreach line [split $log \n] {
    if {[regexp {^state (\d) m12 (\S+) (\S+) (\S+) m13 (\S+) (\S+) (\S+)$} $line -> k d12 g12 s12 d13 g13 s13]} {
        dict set hand $k M12 [expr {max($d12, $s12) - $g12}]
        dict set hand $k M13 [expr {max($d13, $s13) - $g13}]
    }
}
if {[dict size $hand] != 6} {
    puts "stress check: the hand-written deck gave [dict size $hand] of 6 states"
    exit 1
}

# gatewear stress at two signal probabilities of D
set constants [gw::nbti::load_constants [file join $root nbti constants.tcl]]
set margin [dict get $constants full_margin value]
gw::deck::init $build tt
gw::pool::start $build 2
set context [gw::char::context $cell tt]
set vth [gw::stress::threshold $context]
set constants [gw::nbti::calibrate $constants $vth]
set vdd [dict get $context vdd]
set misses 0
set compared 0
foreach sp_d {0.5 0.9} {
    set probabilities [gw::stress::parse_probabilities $context [list D $sp_d CLK 0.5]]
    set result [gw::stress::cell $context $probabilities 10 $constants $vth]
    dict for {k state} $hand_states {
        set found ""
        foreach row [dict get $result states] {
            if {[dict get $row inputs CLK] == [dict get $state CLK] && [dict get $row inputs D] == [dict get $state D]
                && [dict get $row Q] == [dict get $state Q]} { set found $row }
        }
        if {$found eq ""} {
            puts "stress check: SP(D) $sp_d, state $state is missing from gatewear stress"
            incr misses
            continue
        }
        # probability by hand: CLK and D independent; Q follows D while CLK is high
        set p_clk [expr {[dict get $state CLK] ? 0.5 : 0.5}]
        set p_d [expr {[dict get $state D] ? $sp_d : 1.0 - $sp_d}]
        set p_q [expr {[dict get $state CLK] ? 1.0 : ([dict get $state Q] ? $sp_d : 1.0 - $sp_d)}]
        set p_hand [expr {$p_clk * $p_d * $p_q}]
        if {abs([dict get $found probability] - $p_hand) > 1e-12} {
            puts "stress check: SP(D) $sp_d, state $state has probability [dict get $found probability], by hand $p_hand"
            incr misses
        }
        foreach device {M12 M13} {
            set expected [dict get $hand $k $device]
            if {$expected >= $vdd - $margin} {
                set condition full
            } elseif {$expected > $vth} {
                set condition partial
            } else {
                set condition relaxed
            }
            set entry [lsearch -inline -index 0 [dict get $found devices] $device]
            lassign $entry - vsg ours
            incr compared
            if {abs($vsg - $expected) > $limit_v} {
                puts [format "stress check: SP(D) %s, state %s, %s: V_sg %.4f V, hand deck %.4f V" $sp_d $state $device $vsg $expected]
                incr misses
            }
            if {$ours ne $condition} {
                puts "stress check: SP(D) $sp_d, state $state, $device: condition differs, $ours against $condition by hand"
                incr misses
            }
        }
    }
    if {[llength [dict get $result states]] != 6} {
        puts "stress check: SP(D) $sp_d gave [llength [dict get $result states]] states, the hand count is 6"
        incr misses
    }
}
gw::pool::stop
puts "stress check: $compared comparisons, $misses misses"
exit [expr {$misses > 0}]
