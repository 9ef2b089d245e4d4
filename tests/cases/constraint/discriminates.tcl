#!/usr/bin/env tclsh
# Altered constraint results must fail their cell's hand check

set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname [file dirname $here]]]
source [file join [file dirname $here] hand_deck.tcl]
# -cell names the checked cell, -type the timing type where the cell has more
# than one hand check, -lib the library folder
set options [hand_options discrimination \
    [dict create -cell DHLx2_ASAP7_75t_R -type "" -lib [file join $root lib fresh]] $argv]

# hand checks by cell and timing type: script, and the pin and when of the
# rise table it reads, all at 10 ps data slew and 80 ps clock slew
set checks {
    {DHLx2_ASAP7_75t_R setup_falling}   {compare_dhlx2_setup.tcl D {}}
    {DFFLQx4_ASAP7_75t_R setup_falling} {compare_dfflqx4_setup.tcl D {}}
    {ICGx2_ASAP7_75t_R setup_rising}    {compare_icgx2_setup.tcl ENA !SE}
    {ICGx2_ASAP7_75t_R hold_rising}     {compare_icgx2_hold.tcl ENA !SE}
}
set data_slew 10
set clock_slew 80
set margin 3.0
set cell [dict get $options -cell]
set type [dict get $options -type]
if {$type eq ""} {
    set types {}
    foreach key [dict keys $checks] {
        if {[lindex $key 0] eq $cell} { lappend types [lindex $key 1] }
    }
    if {[llength $types] > 1} { puts "discrimination: $cell has hand checks of [join $types { and }]; name one with -type"; exit 2 }
    set type [lindex $types 0]
}
if {![dict exists $checks [list $cell $type]]} { puts "discrimination: no hand check of $cell $type"; exit 2 }
lassign [dict get $checks [list $cell $type]] script pin when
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

# The rise table the check reads, by type, pin and when. Only that table is
# altered, so a check that read a derived unconditional copy beside a
# conditional table would pass here.
proc checked {timing} {
    set condition [expr {[dict exists $timing when] ? [string trim [dict get $timing when]] : ""}]
    expr {[dict get $timing timing_type] eq $::type && [dict get $timing pin] eq $::pin && $condition eq $::when}
}

# Returns {result original altered}, the entry before and after.
proc altered {result how} {
    set timings {}
    set original ""
    foreach timing [dict get $result timings] {
        if {[checked $timing]} {
            set rise [dict get $timing tables rise_constraint]
            set values [dict get $rise values]
            set at [point $rise]
            set original [lindex $values $at]
            switch -- $how {
                doubled { set value [expr {2.0 * $original}] }
                halved  { set value [expr {0.5 * $original}] }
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
    if {$original eq ""} { puts "discrimination: $::source has no $::type table of $::pin when '$::when'"; exit 1 }
    dict set result timings $timings
    return [list $result $original $value]
}

# Each altered copy, with the entry doubled, halved, or taken from the fall
# table, is written to a temporary folder and checked there. A copy that moves
# the entry by no more than the check's 3 ps offsets cannot fail it, so it is
# reported and not run; this is where halving a hold near zero ends up.
set folder [file join $root build hand discrimination]
set missed 0
set checked 0
foreach how {doubled halved edge} {
    lassign [altered $result $how] copy original value
    if {abs($value - $original) <= $margin} {
        puts [format "discrimination, table %s: the entry moves from %.3f ps to %.3f ps, within the check's %.0f ps offsets, so it cannot fail the check; not run" \
            $how $original $value $margin]
        continue
    }
    file delete -force $folder
    file mkdir [file join $folder tt]
    set channel [open [file join $folder tt $cell.result] w]
    puts $channel $copy
    close $channel
    set status [catch {exec tclsh [file join $here $script] $folder} output]
    puts "discrimination, table $how: [lsearch -inline [split $output \n] {constraint hand check:*}]"
    incr checked
    if {!$status} { incr missed }
}
if {$checked == 0} { puts "discrimination: no altered table moves the entry beyond the check's offsets"; exit 1 }
puts "discrimination: $missed of $checked altered tables passed the hand check"
exit [expr {$missed > 0}]
