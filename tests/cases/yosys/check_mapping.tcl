#!/usr/bin/env tclsh
# Yosys mapping check of one set of our merged libraries (see the note "Path
# cells and mapping")

set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname [file dirname $here]]]
lappend auto_path [file join $root tcl]
package require gatewear

set flop DFFHQNx1_ASAP7_75t_R
set gate_cells {INVx1_ASAP7_75t_R NOR2xp33_ASAP7_75t_R BUFx2_ASAP7_75t_R}
set flops 4

# clock-gate design
set clock_gate ICGx2_ASAP7_75t_R
set gated_flops 4
set free_flops 1

# The statetable and GCLK function that ICGx2_ASAP7_75t_R.v models
set clock_gate_statetable {{CLK ENA SE} IQ {{H - - : - : N} {L H H : - : H} {L H L : - : H} {L L H : - : H} {L L L : - : L}}}
set clock_gate_function {CLK & IQ}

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

proc usage {} {
    puts {usage: check_mapping.tcl ?-icg ICG_LIBERTY? FLOP_LIBERTY GATE_LIBERTY}
    exit 2
}

proc cell_names {text} {
    set cells [regexp -all -inline -line {^\s*cell\s*\(\s*"?([A-Za-z0-9_]+)"?\s*\)} $text]
    return [lmap {match name} $cells {set name}]
}

# cells of a library, which must hold the needed ones
proc library_cells {library needed} {
    if {![file readable $library]} { fail $library "cannot read it" }
    set cells [cell_names [gw::read_text $library]]
    foreach cell $needed {
        if {$cell ni $cells} { fail $library "the library has no $cell, which the mapping needs" }
    }
    return $cells
}

# Temporary files go to a folder of this run, and abc reads the Liberty file
# without its SCL cache. By default abc's work folders and that cache sit under
# TMPDIR, shared by every Yosys run on the machine, and a failed rename into the
# cache is a warning. The folder stays under /tmp, because abc hangs with a
# TMPDIR of 45 characters or more when TERM is unset.
proc map {label folder commands} {
    file delete -force $folder
    file mkdir $folder
    set ::env(TMPDIR) [exec mktemp -d /tmp/gwmap.XXXXXX]
    gw::write_text [file join $folder map.ys] [join [list "libcache -scl -disable" {*}$commands] \n]\n
    run $label $folder [list yosys -q -l map.log map.ys]
    set log [gw::read_text [file join $folder map.log]]
    set noise [lsearch -all -inline -regexp [split $log \n] {(?i)warning|error}]
    if {[llength $noise]} { fail $label "Yosys printed:\n[join $noise \n]" }
}

# Instances of a netlist from write_verilog, as type and pin-to-net dictionary
proc instances {netlist} {
    set result {}
    foreach line [split $netlist \n] {
        if {[regexp {^\s+(\S+)\s+\S+\s+\($} $line -> type]} {
            set pins [dict create]
        } elseif {[regexp {^\s+\.(\w+)\((.*)\),?$} $line -> pin net]} {
            dict set pins $pin $net
        } elseif {[regexp {^\s+\);$} $line]} {
            lappend result $type $pins
        }
    }
    return $result
}

proc cell_counts {instances cells label} {
    set used [dict create]
    foreach {type pins} $instances {
        dict incr used $type
    }
    dict for {type count} $used {
        if {$type ni $cells} { fail $label "the mapped netlist holds $count cells of type $type, which the library does not have" }
    }
    return $used
}

proc count {used type} {
    expr {[dict exists $used $type] ? [dict get $used $type] : 0}
}

proc simulate {label folder design sources} {
    run $label $folder [list iverilog -o $design.vvp {*}$sources]
    set simulation [run $label $folder [list vvp -n $design.vvp]]
    if {![regexp {simulated (\d+) cycles, (\d+) mismatches} $simulation -> cycles mismatches]} {
        fail $label "the simulation printed no tally:\n$simulation"
    }
    if {$mismatches} { fail $label "the mapped netlist differs from the RTL in $mismatches of $cycles cycles" }
    return $simulation
}

proc describe {used} {
    join [lmap {type count} $used {string cat "$count $type"}] {, }
}

proc check_library {flop_library gate_library} {
    global here root flop gate_cells flops abc_script
    set flop_library [file normalize $flop_library]
    set gate_library [file normalize $gate_library]
    set label "$flop_library, $gate_library"
    set cells [concat [library_cells $flop_library [list $flop]] [library_cells $gate_library $gate_cells]]

    set folder [file join $root build yosys [file tail [file dirname [file dirname $flop_library]]]]
    map $label $folder [list \
        "read_verilog [file join $here pipe.v]" \
        "synth -top pipe -flatten -noabc" \
        "dfflibmap -liberty $flop_library" \
        "abc -liberty $gate_library -script \"$abc_script\"" \
        "opt_clean" \
        "stat -liberty $flop_library -liberty $gate_library" \
        "rename pipe pipe_mapped" \
        "write_verilog -noattr mapped.v" \
        "design -reset" \
        "read_liberty $flop_library" \
        "read_liberty $gate_library" \
        "write_verilog -noattr cells.v"]

    set used [cell_counts [instances [gw::read_text [file join $folder mapped.v]]] $cells $label]
    set mapped_flops [count $used $flop]
    if {$mapped_flops != $flops} { fail $label "$mapped_flops DFFHQNx1 in the mapped netlist, the design has $flops flops" }

    set simulation [simulate $label $folder pipe [list [file join $here pipe_tb.v] [file join $here pipe.v] mapped.v cells.v]]
    regexp {simulated (\d+) cycles} $simulation -> cycles
    puts [format "mapping check: %s: %s, %d cycles equal to the RTL" $label [describe $used] $cycles]
    file delete -force $::env(TMPDIR)
}

# A cell's text, from its cell line to the next cell or the end
proc cell_text {text cell} {
    if {![regexp -indices -line "^\\s*cell\\s*\\(\\s*\"?$cell\"?\\s*\\)" $text where]} { return "" }
    set body [string range $text [lindex $where 1]+1 end]
    if {[regexp -indices -line {^\s*cell\s*\(} $body next]} {
        set body [string range $body 0 [lindex $next 0]-1]
    }
    return $body
}

proc words {text} {
    string trim [regsub -all {\s+} [string map [list \\\n " "] $text] " "]
}

proc check_clock_gate_model {label text} {
    global clock_gate clock_gate_statetable clock_gate_function
    set body [cell_text $text $clock_gate]
    if {![regexp {statetable\s*\(\s*"([^"]*)"\s*,\s*"([^"]*)"\s*\)\s*\{\s*table\s*:\s*"([^"]*)"} $body -> inputs states table]} {
        fail $label "$clock_gate has no statetable, which ICGx2_ASAP7_75t_R.v models"
    }
    set rows [lsort [lmap row [split $table ,] {words $row}]]
    set statetable [list [words $inputs] [words $states] $rows]
    if {$statetable ne $clock_gate_statetable} {
        fail $label "the statetable of $clock_gate is not the one ICGx2_ASAP7_75t_R.v models:\n$statetable\nagainst\n$clock_gate_statetable"
    }
    set functions [lmap {match function} [regexp -all -inline {state_function\s*:\s*"([^"]*)"} $body] {words $function}]
    if {$functions ne [list $clock_gate_function]} {
        fail $label "the state function of $clock_gate is \"[join $functions {", "}]\", ICGx2_ASAP7_75t_R.v models \"$clock_gate_function\""
    }
}

proc check_clock_gate {icg_library flop_library gate_library} {
    global here root flop gate_cells clock_gate gated_flops free_flops abc_script
    set icg_library [file normalize $icg_library]
    set flop_library [file normalize $flop_library]
    set gate_library [file normalize $gate_library]
    set label "$icg_library, $flop_library, $gate_library"
    set icg_cells [library_cells $icg_library [list $clock_gate]]
    set cells [concat $icg_cells [library_cells $flop_library [list $flop]] [library_cells $gate_library $gate_cells]]
    check_clock_gate_model $icg_library [gw::read_text $icg_library]

    # Yosys cannot model the statetable, so read_liberty skips the ICG cell and
    # ICGx2_ASAP7_75t_R.v stands in for it in the simulation.
    set folder [file join $root build yosys [file tail [file dirname [file dirname $icg_library]]]_icg]
    map $label $folder [list \
        "read_verilog [file join $here gated.v]" \
        "synth -top gated -flatten -noabc" \
        "clockgate -liberty $icg_library" \
        "dfflibmap -liberty $flop_library" \
        "abc -liberty $gate_library -script \"$abc_script\"" \
        "opt_clean" \
        "stat -liberty $icg_library -liberty $flop_library -liberty $gate_library" \
        "rename gated gated_mapped" \
        "write_verilog -noattr mapped.v" \
        "design -reset" \
        "read_liberty -ignore_miss_func $icg_library" \
        "read_liberty $flop_library" \
        "read_liberty $gate_library" \
        "write_verilog -noattr cells.v"]

    # clock gate and flops of the mapped netlist
    set instances [instances [gw::read_text [file join $folder mapped.v]]]
    set used [cell_counts $instances $cells $label]
    set gates {}
    foreach {type pins} $instances {
        if {$type eq $clock_gate} { lappend gates $pins }
    }
    if {[llength $gates] != 1} {
        fail $label "[llength $gates] $clock_gate in the mapped netlist, the design has $gated_flops flops on one clock enable"
    }
    set gate [lindex $gates 0]
    if {![dict exists $gate CLK] || ![dict exists $gate GCLK]} {
        fail $label "$clock_gate in the mapped netlist has pins [dict keys $gate], not CLK and GCLK"
    }
    set gated_clock [dict get $gate GCLK]
    set clock [dict get $gate CLK]
    set on_gated 0
    set on_clock 0
    foreach {type pins} $instances {
        if {$type ne $flop} continue
        if {[dict get $pins CLK] eq $gated_clock} { incr on_gated }
        if {[dict get $pins CLK] eq $clock} { incr on_clock }
    }
    if {$on_gated != $gated_flops || $on_clock != $free_flops || [count $used $flop] != $gated_flops + $free_flops} {
        fail $label "[count $used $flop] $flop in the mapped netlist, $on_gated on the gated clock and $on_clock on $clock; the design has $gated_flops flops on the clock enable and $free_flops without"
    }

    set simulation [simulate $label $folder gated [list [file join $here gated_tb.v] [file join $here gated.v] \
        [file join $here $clock_gate.v] mapped.v cells.v]]
    regexp {simulated (\d+) cycles, \d+ mismatches, enable low in (\d+)} $simulation -> cycles held
    if {$held == 0} { fail $label "the enable never went low in the simulation" }
    puts [format "mapping check: %s: %s, the clock gate clocking %d of %d flops, %d cycles (%d with the enable low) equal to the RTL" \
        $label [describe $used] $on_gated [count $used $flop] $cycles $held]
    file delete -force $::env(TMPDIR)
}

if {[lindex $argv 0] eq "-icg"} {
    if {[llength $argv] != 4} usage
    set check [list check_clock_gate {*}[lrange $argv 1 end]]
} else {
    if {[llength $argv] != 2} usage
    set check [list check_library {*}$argv]
}
foreach tool {yosys iverilog vvp} {
    if {[auto_execok $tool] eq ""} { puts "mapping check: $tool is not on PATH"; exit 1 }
}

{*}$check
puts "mapping check: pass"
