#!/usr/bin/env tclsh
# Maps tests/cases/yosys/pipe.v onto each Liberty file given, with Yosys
# (dfflibmap, then abc), and checks the result: no error or warning, no Yosys
# cell left, every flop a DFFHQNx1, and the same outputs as the RTL in an
# Icarus simulation with cell models that Yosys reads from the same Liberty.
#
# tclsh check_mapping.tcl LIBERTY ...

set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname [file dirname $here]]]
lappend auto_path [file join $root tcl]
package require gatewear

set needed {DFFHQNx1_ASAP7_75t_R INVx1_ASAP7_75t_R NOR2xp33_ASAP7_75t_R BUFx2_ASAP7_75t_R}
set flops 4

# The flops are mapped before abc, so abc sees only logic, and the sequential
# steps of its default script (scorr, dretime) would only warn about that.
set abc_script "+strash;&get -n;&fraig -x;&put;dc2;strash;&get -n;&dch -f;&nf;&put"

proc fail {library message} {
    if {[info exists ::env(TMPDIR)] && [string match /tmp/gwmap.* $::env(TMPDIR)]} { file delete -force $::env(TMPDIR) }
    puts "mapping check: $library: $message"
    exit 1
}

proc run {library folder command} {
    if {[catch {exec sh -c {cd "$1" && shift && exec "$@"} sh $folder {*}$command 2>@1} output]} {
        fail $library "[lindex $command 0] failed:\n[string range $output end-2000 end]"
    }
    return $output
}

if {[llength $argv] == 0} { puts "usage: check_mapping.tcl LIBERTY ..."; exit 2 }
foreach tool {yosys iverilog vvp} {
    if {[auto_execok $tool] eq ""} { puts "mapping check: $tool is not on PATH"; exit 1 }
}

foreach library $argv {
    if {![file readable $library]} { fail $library "cannot read it" }
    set library [file normalize $library]
    set cells [regexp -all -inline -line {^\s*cell\s*\(\s*"?([A-Za-z0-9_]+)"?\s*\)} [gw::read_text $library]]
    set cells [lmap {match name} $cells {set name}]
    foreach cell $needed {
        if {$cell ni $cells} { fail $library "the library has no $cell, which the mapping needs" }
    }

    set folder [file join $root build yosys [string map {/ _} [file tail [file dirname [file dirname $library]]]]]
    file delete -force $folder
    file mkdir $folder

    # Temporary files go to a folder of this run, and abc reads the Liberty
    # file without its SCL cache. By default abc's work folders and that cache
    # sit under TMPDIR, shared by every Yosys run on the machine, and a failed
    # rename into the cache is a warning. The folder stays under /tmp, because
    # abc hangs with a TMPDIR of 45 characters or more when TERM is unset.
    set ::env(TMPDIR) [exec mktemp -d /tmp/gwmap.XXXXXX]
    gw::write_text [file join $folder map.ys] [join [list \
        "libcache -scl -disable" \
        "read_verilog [file join $here pipe.v]" \
        "synth -top pipe -flatten -noabc" \
        "dfflibmap -liberty $library" \
        "abc -liberty $library -script \"$abc_script\"" \
        "opt_clean" \
        "stat -liberty $library" \
        "rename pipe pipe_mapped" \
        "write_verilog -noattr mapped.v" \
        "design -reset" \
        "read_liberty $library" \
        "write_verilog -noattr cells.v"] \n]\n
    run $library $folder [list yosys -q -l map.log map.ys]
    set log [gw::read_text [file join $folder map.log]]
    set noise [lsearch -all -inline -regexp [split $log \n] {(?i)warning|error}]
    if {[llength $noise]} { fail $library "Yosys printed:\n[join $noise \n]" }

    # cells of the mapped netlist
    set netlist [gw::read_text [file join $folder mapped.v]]
    set used [dict create]
    foreach {match type} [regexp -all -inline -line {^\s+(\S+)\s+\S+\s+\($} $netlist] {
        dict incr used $type
    }
    dict for {type count} $used {
        if {$type ni $cells} { fail $library "the mapped netlist holds $count cells of type $type, which the library does not have" }
    }
    set mapped_flops [expr {[dict exists $used DFFHQNx1_ASAP7_75t_R] ? [dict get $used DFFHQNx1_ASAP7_75t_R] : 0}]
    if {$mapped_flops != $flops} { fail $library "$mapped_flops DFFHQNx1 in the mapped netlist, the design has $flops flops" }

    # the mapped netlist against the RTL
    run $library $folder [list iverilog -o pipe.vvp [file join $here pipe_tb.v] [file join $here pipe.v] mapped.v cells.v]
    set simulation [run $library $folder [list vvp -n pipe.vvp]]
    if {![regexp {simulated (\d+) cycles, (\d+) mismatches} $simulation -> cycles mismatches]} {
        fail $library "the simulation printed no tally:\n$simulation"
    }
    if {$mismatches} { fail $library "the mapped netlist differs from the RTL in $mismatches of $cycles cycles" }
    puts [format "mapping check: %s: %s, %d cycles equal to the RTL" $library \
        [join [lmap {type count} $used {string cat "$count $type"}] {, }] $cycles]
    file delete -force $::env(TMPDIR)
}
puts "mapping check: pass"
