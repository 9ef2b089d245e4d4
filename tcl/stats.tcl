# run counts of the searches that char wrote into the results
namespace eval gw::stats {}

# gatewear stats: runs a search per table of every listed cell as a reST
# table, with the first rows, the later rows and the pulses summed over every
# cell. Returns 1 when the average is above the budget.
proc gw::stats::command {options} {
    set corner [gw::corner_name [dict get $options corner]]
    set budget [dict get $options max]
    if {$budget ne "" && (![gw::is_number $budget] || $budget <= 0)} {
        gw::fail USAGE "-max must be a positive number of runs a search, not '$budget'"
    }

    # one row per table
    set rule "=========================== ================================ ======== ====== ====== ====== ====== =========="
    set lines [list $rule [format "%-27s %-32s %8s %6s %6s %6s %6s %10s" cell table searches runs \
        first later pulse "reference"] $rule]
    array set total {first_searches 0 first_runs 0 later_searches 0 later_runs 0
        pulse_searches 0 pulse_runs 0 references 0}
    set grids {}
    foreach cell [gw::cell::read_list [dict get $options cells]] {
        set path [file join [dict get $options lib] $corner $cell.result]
        set result [gw::char::read_result $path $cell]
        if {[catch {dict get $result stats constraint} constraint] || [catch {dict get $result stats pulse} pulse]
                || [catch {dict get $result stats delay} delay]} {
            gw::fail FORMAT "$path has no run counts (stats) for delays, constraints and pulses"
        }
        foreach row $constraint {
            if {[llength $row] != 6} { gw::fail FORMAT "$path: garbled run count row: $row" }
            lassign $row name first_searches first_runs later_searches later_runs reference_runs
            lappend lines [format "%-27s %-32s %8d %6d %6s %6s %6s %10d" $cell $name \
                [expr {$first_searches + $later_searches}] [expr {$first_runs + $later_runs}] \
                [per $first_runs $first_searches] [per $later_runs $later_searches] - $reference_runs]
            foreach name {first_searches first_runs later_searches later_runs} { incr total($name) [set $name] }
            incr total(references) $reference_runs
        }
        foreach row $pulse {
            if {[llength $row] != 4} { gw::fail FORMAT "$path: garbled run count row: $row" }
            lassign $row name searches runs reference_runs
            lappend lines [format "%-27s %-32s %8d %6d %6s %6s %6s %10d" $cell $name $searches $runs \
                - - [per $runs $searches] $reference_runs]
            incr total(pulse_searches) $searches
            incr total(pulse_runs) $runs
            incr total(references) $reference_runs
        }
        foreach row $delay {
            lassign $row name points added
            lappend grids [format "%-27s %-32s %8d" $cell "$name (grid points run)" $points]
        }
    }

    # totals and budget
    set searches [expr {$total(first_searches) + $total(later_searches) + $total(pulse_searches)}]
    set runs [expr {$total(first_runs) + $total(later_runs) + $total(pulse_runs)}]
    lappend lines $rule [format "%-27s %-32s %8d %6d %6s %6s %6s %10d" all "runs a search: [per $runs $searches]" \
        $searches $runs [per $total(first_runs) $total(first_searches)] \
        [per $total(later_runs) $total(later_searches)] [per $total(pulse_runs) $total(pulse_searches)] \
        $total(references)] $rule {*}$grids
    puts [join $lines \n]
    if {$searches == 0} { gw::fail FORMAT "the results hold no constraint or pulse search" }
    set average [expr {double($runs) / $searches}]
    if {$budget ne "" && $average > $budget} {
        gw::say [format "stats %s: %.2f runs a search, more than the budget of %s" $corner $average $budget]
        return 1
    }
    return 0
}

proc gw::stats::per {runs searches} {
    if {$searches == 0} { return - }
    return [format %.2f [expr {double($runs) / $searches}]]
}
