#!/usr/bin/env tclsh
# The clock-gate mapping check must fail when the library's ICG cell has lost
# its clock_gating_integrated_cell attribute, as clockgate then gates nothing.
#
# tclsh discriminates_icg.tcl ?ICG_LIBERTY FLOP_LIBERTY GATE_LIBERTY?

set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname [file dirname $here]]]
lappend auto_path [file join $root tcl]
package require gatewear

if {[llength $argv] == 3} {
    lassign $argv icg_library flop_library gate_library
} elseif {[llength $argv] == 0} {
    set icg_library [file join $root lib fresh tt gatewear_icg_tt.lib]
    set flop_library [file join $root lib fresh tt gatewear_tt.lib]
    set gate_library [file join $root lib fresh tt gatewear_path_tt.lib]
} else {
    puts {usage: discriminates_icg.tcl ?ICG_LIBERTY FLOP_LIBERTY GATE_LIBERTY?}
    exit 2
}

foreach path [list $icg_library $flop_library $gate_library] {
    if {![file readable $path]} { puts "discrimination: cannot read $path"; exit 1 }
}

set text [gw::read_text $icg_library]
set removed [regsub -all -line {^\s*clock_gating_integrated_cell\s*:[^\n]*\n} $text "" altered]
if {$removed != 1} {
    puts "discrimination: $icg_library holds $removed clock_gating_integrated_cell attributes, not one"
    exit 1
}
set altered_library [file join $root build yosys no_gating_attribute tt [file tail $icg_library]]
gw::write_text $altered_library $altered
set status [catch {exec tclsh [file join $here check_mapping.tcl] -icg $altered_library $flop_library $gate_library} output]
puts "discrimination, no clock_gating_integrated_cell: $output"
if {!$status || ![string match "*: 0 ICGx2_ASAP7_75t_R in the mapped netlist*" $output]} {
    puts "discrimination: the mapping check did not fail on the ICG without its attribute"
    exit 1
}
puts "discrimination: the mapping check failed on the ICG without its attribute"
