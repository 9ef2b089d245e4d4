#!/usr/bin/env tclsh
# The mapping check must fail, naming the cell, on a library that lacks a cell
# the design needs: the fresh cell libraries merged without NOR2xp33.

set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname [file dirname $here]]]
lappend auto_path [file join $root tcl]
package require gatewear

set paths [lsearch -all -inline -not [lsort [glob -directory [file join $root lib fresh tt] *_ASAP7_75t_R.lib]] *NOR2xp33*]
set library [file join $root build yosys without_nor2 tt gatewear_tt.lib]
gw::write_text $library [gw::liberty::merge gatewear_tt $paths]
set status [catch {exec tclsh [file join $here check_mapping.tcl] $library} output]
puts "discrimination, no NOR2xp33: $output"
if {!$status || ![string match "*has no NOR2xp33_ASAP7_75t_R, which the mapping needs*" $output]} {
    puts "discrimination: the mapping check did not fail on the missing NOR2xp33"
    exit 1
}
puts "discrimination: the mapping check failed on the missing NOR2xp33"
