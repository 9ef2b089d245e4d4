#!/usr/bin/env tclsh
# The hand check of DHLx2's setup point must fail on a table value doubled,
# halved, or taken from the fall table. Each altered copy of the result is
# written to a temporary folder and checked there.

set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname [file dirname $here]]]
set cell DHLx2_ASAP7_75t_R
set source [file join $root lib fresh tt $cell.result]
if {![file exists $source]} { puts "discrimination: no result $source"; exit 1 }
set result [read [set channel [open $source]]][close $channel]

proc altered {result how} {
    set timings {}
    foreach timing [dict get $result timings] {
        if {[dict get $timing timing_type] eq "setup_falling"} {
            set rise [dict get $timing tables rise_constraint]
            set values [dict get $rise values]
            set value [lindex $values 1 4]
            switch -- $how {
                doubled { set value [expr {2.0 * $value}] }
                halved  { set value [expr {0.5 * $value}] }
                edge    { set value [lindex [dict get $timing tables fall_constraint values] 1 4] }
            }
            lset values 1 4 $value
            dict set rise values $values
            dict set timing tables rise_constraint $rise
        }
        lappend timings $timing
    }
    dict set result timings $timings
    return $result
}

set folder [file join $root build hand discrimination]
set missed 0
foreach how {doubled halved edge} {
    file delete -force $folder
    file mkdir [file join $folder tt]
    set channel [open [file join $folder tt $cell.result] w]
    puts $channel [altered $result $how]
    close $channel
    set status [catch {exec tclsh [file join $here compare_dhlx2_setup.tcl] $folder} output]
    puts "discrimination, table $how: [lsearch -inline [split $output \n] {constraint hand check:*}]"
    if {!$status} { incr missed }
}
puts "discrimination: $missed of 3 altered tables passed the hand check"
exit [expr {$missed > 0}]
