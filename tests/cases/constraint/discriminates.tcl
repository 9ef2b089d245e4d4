#!/usr/bin/env tclsh
# Altered setup results must fail their cell's hand check

set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname [file dirname $here]]]
source [file join [file dirname $here] hand_deck.tcl]
# -cell names the checked cell, -lib the library folder
set options [hand_options discrimination \
    [dict create -cell DHLx2_ASAP7_75t_R -lib [file join $root lib fresh]] $argv]

# hand check of each cell, all at D 10 ps and CLK 80 ps
set checks {
    DHLx2_ASAP7_75t_R   compare_dhlx2_setup.tcl
    DFFLQx4_ASAP7_75t_R compare_dfflqx4_setup.tcl
}
set data_slew 10
set clock_slew 80
set cell [dict get $options -cell]
if {![dict exists $checks $cell]} { puts "discrimination: no hand check of $cell"; exit 2 }
set source [file join [dict get $options -lib] tt $cell.result]
if {![file exists $source]} { puts "discrimination: no result $source"; exit 1 }
set result [read [set channel [open $source]]][close $channel]

# entry of a table at the checked point
proc point {table} {
    set row [lsearch -exact -real [dict get $table index_1] $::data_slew]
    set column [lsearch -exact -real [dict get $table index_2] $::clock_slew]
    if {$row < 0 || $column < 0} {
        puts "discrimination: the table has no point at $::data_slew ps, $::clock_slew ps"; exit 1
    }
    return [list $row $column]
}

proc altered {result how} {
    set timings {}
    foreach timing [dict get $result timings] {
        if {[dict get $timing timing_type] eq "setup_falling"} {
            set rise [dict get $timing tables rise_constraint]
            set values [dict get $rise values]
            set at [point $rise]
            set value [lindex $values $at]
            switch -- $how {
                doubled { set value [expr {2.0 * $value}] }
                halved  { set value [expr {0.5 * $value}] }
                edge    {
                    set fall [dict get $timing tables fall_constraint]
                    set value [lindex [dict get $fall values] [point $fall]]
                }
            }
            lset values $at $value
            dict set rise values $values
            dict set timing tables rise_constraint $rise
        }
        lappend timings $timing
    }
    dict set result timings $timings
    return $result
}

# Each altered copy, with the entry doubled, halved, or taken from the fall
# table, is written to a temporary folder and checked there.
set folder [file join $root build hand discrimination]
set missed 0
foreach how {doubled halved edge} {
    file delete -force $folder
    file mkdir [file join $folder tt]
    set channel [open [file join $folder tt $cell.result] w]
    puts $channel [altered $result $how]
    close $channel
    set status [catch {exec tclsh [file join $here [dict get $checks $cell]] $folder} output]
    puts "discrimination, table $how: [lsearch -inline [split $output \n] {constraint hand check:*}]"
    if {!$status} { incr missed }
}
puts "discrimination: $missed of 3 altered tables passed the hand check"
exit [expr {$missed > 0}]
