#!/usr/bin/env tclsh
# The mapping check must fail, naming the cell, on a gate library that lacks a
# cell the design needs: the fresh gate libraries merged without NOR2xp33.
#
# tclsh discriminates.tcl ?FOLDER?

set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname [file dirname $here]]]
lappend auto_path [file join $root tcl]
package require gatewear

if {[llength $argv] > 1} {
    puts {usage: discriminates.tcl ?FOLDER?}
    exit 2
}
set folder [expr {[llength $argv] ? [lindex $argv 0] : [file join $root lib fresh tt]}]

# gates of the folder but NOR2xp33
set paths {}
foreach cell [gw::char::library_cells $folder] {
    set result [gw::char::read_result [file join $folder $cell.result] $cell]
    if {[gw::char::merged_file $result tt] eq "gatewear_path_tt.lib" && $cell ne "NOR2xp33_ASAP7_75t_R"} {
        lappend paths [file join $folder $cell.lib]
    }
}
set library [file join $root build yosys without_nor2 tt gatewear_path_tt.lib]
gw::write_text $library [gw::liberty::merge gatewear_path_tt $paths]

set status [catch {exec tclsh [file join $here check_mapping.tcl] [file join $folder gatewear_tt.lib] $library} output]
puts "discrimination, no NOR2xp33: $output"
if {!$status || ![string match "*has no NOR2xp33_ASAP7_75t_R, which the mapping needs*" $output]} {
    puts "discrimination: the mapping check did not fail on the missing NOR2xp33"
    exit 1
}
puts "discrimination: the mapping check failed on the missing NOR2xp33"
