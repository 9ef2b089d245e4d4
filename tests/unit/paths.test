package require tcltest 2
namespace import tcltest::*
set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root tests cases flop2flop sta_warnings.tcl]

set kit {/nokit/SIMPLE_TT.lib.gz /nokit/INVBUF_TT.lib.gz}

test paths-kit-warnings {warnings that name a kit file are counted by number} -body {
    sta_warnings [join {
        "Warning 1212: /nokit/SIMPLE_TT.lib.gz line 13178, timing group from output port."
        "Warning 1212: /nokit/SIMPLE_TT.lib.gz line 13211, timing group from output port."
        "Warning 1110: /nokit/INVBUF_TT.lib.gz line 20, nokit."
        "Startpoint: launch (rising edge-triggered flip-flop clocked by clk)"
    } \n] $kit
} -result {{} {1212 2 1110 1}}

test paths-own-warnings {a warning that names one of our files or no file, and any error, are kept} -body {
    lindex [sta_warnings [join {
        "Warning 1212: /work/lib/fresh/tt/gatewear_tt.lib line 20, timing group from output port."
        "Warning: chain.sdc line 3, port 'zero' not found."
        "Error: /nokit/SIMPLE_TT.lib.gz line 5, syntax error"
        "Warning 1212: /nokit/SIMPLE_TT.lib line 9, timing group from output port."
    } \n] $kit] 0
} -result {{Warning 1212: /work/lib/fresh/tt/gatewear_tt.lib line 20, timing group from output port.} {Warning: chain.sdc line 3, port 'zero' not found.} {Error: /nokit/SIMPLE_TT.lib.gz line 5, syntax error} {Warning 1212: /nokit/SIMPLE_TT.lib line 9, timing group from output port.}}

test paths-quiet {a log without warnings gives nothing} -body {
    sta_warnings "data arrival time\n" $kit
} -result {{} {}}

cleanupTests
