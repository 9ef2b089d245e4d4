#!/usr/bin/env tclsh
# Path checks on the flop-to-flop design: the OpenSTA arrival at capture/D
# against an ngspice run of the whole path within 10 %, fresh and aged, and
# the derate bound, split so that the 10 % allowance is not charged twice:
# the fresh arrival derated by the SDC is not below the aged OpenSTA arrival,
# and derated over fresh in OpenSTA is at least aged over fresh in ngspice.
#
# tclsh check_paths.tcl ?-fresh DIR? ?-aged DIR? ?-sdc FILE?

set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname [file dirname $here]]]
lappend auto_path [file join $root tcl]
package require gatewear
source [file join $root tests cases hand_deck.tcl]
cd $root

set limit_pct 10.0
set cells {DFFHQNx1_ASAP7_75t_R INVx1_ASAP7_75t_R NOR2xp33_ASAP7_75t_R}
set options [hand_options "path check" [dict create -fresh lib/fresh -aged lib/aged10y -sdc lib/age10y.sdc] $argv]
proc stop {message} { hand_stop "path check" $message }

foreach tool {sta ngspice} {
    if {[auto_execok $tool] eq ""} { stop "$tool is not on PATH" }
}
set folder [file join $root build flop2flop]
file mkdir $folder

# OpenSTA arrival at capture/D, rising and falling, with one library and
# optionally the derate SDC. Any warning or error fails the check.
proc arrivals {name library sdc} {
    global here folder
    foreach path [list $library $sdc] {
        if {$path ne "" && ![file exists $path]} { stop "no file $path" }
    }
    set lines [list "read_liberty [file normalize $library]" "read_verilog [file join $here f2f.v]" \
        "link_design f2f" "read_sdc [file join $here f2f.sdc]"]
    if {$sdc ne ""} { lappend lines "read_sdc [file normalize $sdc]" }
    lappend lines "report_checks -rise_to \[get_pins capture/D\] -path_delay max -fields {slew cap input_pins} -digits 4" \
        "report_checks -fall_to \[get_pins capture/D\] -path_delay max -fields {slew cap input_pins} -digits 4"
    set script [file join $folder $name.tcl]
    gw::write_text $script "[join $lines \n]\n"
    if {[catch {exec sta -no_init -no_splash -exit $script 2>@1} output]} { stop "OpenSTA failed ($name):\n$output" }
    gw::write_text [file join $folder $name.log] $output
    set noise [lsearch -all -inline -regexp [split $output \n] {(?i)warning|error}]
    if {[llength $noise]} { stop "OpenSTA printed ($name):\n[join $noise \n]" }
    set times [regexp -all -inline -line {^\s+([0-9.]+)\s+data arrival time$} $output]
    if {[llength $times] != 4} { stop "OpenSTA gave [expr {[llength $times] / 2}] of 2 arrivals ($name)" }
    return [list [lindex $times 1] [lindex $times 3]]
}

# ngspice arrival at capture/D, rising and falling, with the given netlists.
proc simulated {name netlists} {
    global here root
    set text ""
    foreach path $netlists {
        if {![file exists $path]} { stop "no netlist $path" }
        append text [gw::read_text $path] \n
    }
    set log [hand_deck_run $root DFFHQNx1_ASAP7_75t_R [file join $here f2f.sp] flop2flop_$name \
        [dict create cells.inc $text]]
    if {![regexp {path rise (\S+) fall (\S+) before (\S+) (\S+)} $log -> rise fall low high]
        || ![gw::is_number $rise] || ![gw::is_number $fall]} {
        stop "the path deck gave no arrival ($name):\n[string range $log end-1500 end]"
    }
    if {$low > 0.07 || $high < 0.63} { stop "the path deck did not set up its edges ($name): $low V, $high V" }
    return [list [expr {$rise * 1e12}] [expr {$fall * 1e12}]]
}

set fresh_sta [arrivals fresh [file join [dict get $options -fresh] tt gatewear_tt.lib] ""]
set aged_sta [arrivals aged [file join [dict get $options -aged] tt gatewear_tt.lib] ""]
set derated_sta [arrivals derated [file join [dict get $options -fresh] tt gatewear_tt.lib] [dict get $options -sdc]]

gw::deck::init build tt
set prepared [file join $root build flop2flop prepared.inc]
gw::write_text $prepared [join [lmap cell $cells {dict get [gw::netlist::prepare $cell] text}] \n]
set fresh_spice [simulated fresh [list $prepared]]
set aged_spice [simulated aged [lmap cell $cells {file join build aged tt $cell.sp}]]

set misses 0
foreach edge {rise fall} index {0 1} {
    foreach side {fresh aged} {
        set sta [lindex [set ${side}_sta] $index]
        set spice [lindex [set ${side}_spice] $index]
        set error [expr {100.0 * ($sta - $spice) / $spice}]
        puts [format "path check: %s %s: OpenSTA %.2f ps, ngspice %.2f ps (%+.2f %%, limit %g %%)" \
            $side $edge $sta $spice $error $limit_pct]
        if {abs($error) > $limit_pct} { incr misses }
    }
    set derated [lindex $derated_sta $index]
    set aged [lindex $aged_sta $index]
    puts [format "path check: %s bound: derated fresh %.2f ps against aged %.2f ps in OpenSTA (margin %+.2f ps)" \
        $edge $derated $aged [expr {$derated - $aged}]]
    if {$derated < $aged} { incr misses }
    set sta_ratio [expr {$derated / [lindex $fresh_sta $index]}]
    set spice_ratio [expr {[lindex $aged_spice $index] / [lindex $fresh_spice $index]}]
    puts [format "path check: %s bound: derated over fresh %.4f in OpenSTA against aged over fresh %.4f in ngspice (margin %+.4f)" \
        $edge $sta_ratio $spice_ratio [expr {$sta_ratio - $spice_ratio}]]
    if {$sta_ratio < $spice_ratio} { incr misses }
}
if {$misses} { stop "misses the bound or the path limit ($misses misses)" }
puts "path check: pass"
