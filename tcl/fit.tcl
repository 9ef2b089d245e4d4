# gate-level delay form of the aged delay (Luo et al., PATMOS 2007, Section 3.2)
package require math::linearalgebra

namespace eval gw::fit {
    variable perturbation 0.030
    variable fit_slews {10 40 160}
    variable fit_loads {1.44 5.76 23.04}
    variable unseen_slews {7 28 113 240}
    variable unseen_loads {1.0 4.1 16.3 35}
    variable low_load 2.0
    variable high_fraction 0.9
    variable bound_pct 5.0
    variable bound_ps 2.0
    variable seeds {1 2}
    variable least_increase 0.5
    variable error_limits {-4 -3 -2 -1 -0.5 0 0.5 1 2 3 4}
    variable overestimate_limits {-50 -25 -10 0 10 25 50 100 200}
}

# rows hold one list of regressors per value
proc gw::fit::least_squares {rows values} {
    if {[llength $rows] != [llength $values]} {
        gw::fail FIT "[llength $rows] rows of regressors for [llength $values] values"
    }
    if {[llength $rows] < [llength [lindex $rows 0]]} {
        gw::fail FIT "[llength $rows] points cannot fix [llength [lindex $rows 0]] coefficients"
    }
    foreach row $rows value $values {
        foreach number [concat $row [list $value]] {
            if {![gw::is_number $number]} { gw::fail FIT "'$number' is not a number" }
        }
    }
    return [math::linearalgebra::leastSquaresSVD $rows $values]
}

# Returns {t0 slew slope} per point of one PMOS and edge, the slope in ps per
# volt of shift. fresh and perturbed map "slew,load" to delays in ps.
proc gw::fit::slopes {fresh perturbed perturbation slews loads what} {
    if {![gw::is_number $perturbation] || $perturbation <= 0} {
        gw::fail FIT "$what: the perturbation '$perturbation' V is not above zero"
    }
    set points {}
    foreach slew $slews {
        foreach load $loads {
            set key [gw::char::key $slew $load]
            foreach {name grid} [list fresh $fresh perturbed $perturbed] {
                if {![dict exists $grid $key]} {
                    gw::fail FIT "$what: no $name run at $slew ps and $load fF"
                }
            }
            set t0 [dict get $fresh $key]
            lappend points [list $t0 $slew [expr {([dict get $perturbed $key] - $t0) / $perturbation}]]
        }
    }
    return $points
}

# Returns the paper's pair {g h} and the form with a slew term {g h k}.
proc gw::fit::pairs {points} {
    set plain {}
    set extended {}
    set slopes {}
    foreach point $points {
        lassign $point t0 slew slope
        lappend plain [list $t0 1.0]
        lappend extended [list $t0 1.0 $slew]
        lappend slopes $slope
    }
    return [list [least_squares $plain $slopes] [least_squares $extended $slopes]]
}

# t0 plus, over the PMOS, (g t0 + h + k s) times the shift. coefficients maps
# PMOS to {g h} or {g h k}; shifts maps PMOS to volts.
proc gw::fit::predict {t0 slew coefficients shifts} {
    set delay $t0
    dict for {device coefficient} $coefficients {
        if {![dict exists $shifts $device]} { gw::fail FIT "no shift for $device" }
        lassign $coefficient g h k
        if {$k eq ""} { set k 0.0 }
        set delay [expr {$delay + ($g * $t0 + $h + $k * $slew) * [dict get $shifts $device]}]
    }
    return $delay
}

# Keep the unseen loads inside the cell's load index. One below the smallest
# moves to low_load, one above the largest to high_fraction of it (20.7 fF
# for the 23.04 fF of INVx1 and NOR2xp33), which lies off the fit loads.
proc gw::fit::unseen_loads {index} {
    variable unseen_loads
    variable low_load
    variable high_fraction
    set smallest [lindex $index 0]
    set largest [lindex $index end]
    lmap load $unseen_loads {
        expr {$load < $smallest ? $low_load : ($load > $largest ? $high_fraction * $largest : $load)}
    }
}

# Draws each PMOS uniform from 0 to twice its shift ({cell {device volts}}).
# Every cell reseeds and draws in device name order, so its set does not
# depend on the other cells of the file.
proc gw::fit::random_set {shifts seed} {
    set drawn [dict create]
    foreach cell [lsort [dict keys $shifts]] {
        expr {srand($seed)}
        foreach device [lsort -dictionary [dict keys [dict get $shifts $cell]]] {
            dict set drawn $cell $device [expr {2.0 * [dict get $shifts $cell $device] * rand()}]
        }
    }
    return $drawn
}

# Returns {cell_rise {slew,load ps ...} cell_fall {...}}.
proc gw::fit::delays {context arc slews loads {kind fit}} {
    set grid [dict create]
    gw::char::run_delay_points $context $arc grid $slews $loads $kind
    set edges [lmap edge [gw::char::arc_edges $arc] {string cat cell_ $edge}]
    set result [dict create]
    foreach edge $edges { dict set result $edge {} }
    dict for {key point} $grid {
        foreach edge $edges { dict set result $edge $key [dict get $point $edge] }
    }
    return $result
}

# one deck per slew of the points
proc gw::fit::point_delays {context arc points} {
    set loads [dict create]
    foreach point $points {
        lassign $point slew load
        dict lappend loads $slew $load
    }
    set result [dict create]
    dict for {slew slew_loads} $loads {
        dict for {edge values} [delays $context $arc [list $slew] $slew_loads unseen] {
            if {![dict exists $result $edge]} { dict set result $edge {} }
            dict set result $edge [dict merge [dict get $result $edge] $values]
        }
    }
    return $result
}

proc gw::fit::arc_label {arc} {
    return [gw::char::table_name delay $arc]
}

# Returns {slew load} pairs. set_points of the context is {set {{related pin
# slew load} ...}}; a set with no points of its own gets nothing back and
# runs on the unseen grid.
proc gw::fit::set_points {context name arc} {
    if {![dict exists $context set_points $name]} { return {} }
    set found {}
    foreach point [dict get $context set_points $name] {
        lassign $point related pin slew load
        if {$related eq [dict get $arc related_pin] && $pin eq [dict get $arc pin]} {
            lappend found [list $slew $load]
        }
    }
    return $found
}

# set points on delay arcs only
proc gw::fit::check_set_points {context} {
    if {![dict exists $context set_points]} return
    set labels [lmap arc [dict get $context spec delays] {arc_label $arc}]
    dict for {name points} [dict get $context set_points] {
        foreach point $points {
            lassign $point related pin slew load
            if {"$related to $pin" ni $labels} {
                gw::fail FIT "shift set $name names a point of [dict get $context cell] on $related to $pin, which is not one of its delay arcs"
            }
        }
    }
}

# Returns {label key script} per chain of runs of the fit and its check.
# sets holds {name shifts} with the cell's own shifts of each check set. A set
# named in set_points runs at its own points, and only on their arcs.
proc gw::fit::jobs {context sets} {
    variable perturbation
    variable fit_slews
    variable fit_loads
    variable unseen_slews
    set cell [dict get $context cell]
    check_set_points $context

    # one netlist per perturbed PMOS
    set devices [gw::netlist::pmos [dict get $context prepared]]
    set zero [dict create]
    foreach device $devices { dict set zero $device 0.0 }
    set perturbed [dict create]
    foreach device $devices {
        dict set perturbed $device [gw::char::aged_context $context [dict replace $zero $device $perturbation]]
    }

    # one netlist per shift set
    set aged [dict create]
    foreach {name shifts} $sets {
        if {[catch {gw::char::aged_context $context $shifts} found]} { gw::fail FIT "shift set $name: $found" }
        dict set aged $name $found
    }

    set jobs {}
    foreach arc [dict get $context spec delays] number [lsearch -all [dict get $context spec delays] *] {
        # unseen loads of the arc
        set label "$cell [arc_label $arc]"
        set when [gw::char::when_of $arc]
        lassign [gw::char::kit_index $context [dict get $arc pin] [dict get $arc related_pin] \
            [dict get $arc type] [lindex [gw::char::arc_quantities $arc] 0] $when] slews loads
        set unseen [unseen_loads $loads]

        # fit runs
        lappend jobs [list "$label fit, fresh" fit,$cell,$number,fresh \
            [list gw::fit::delays $context $arc $fit_slews $fit_loads]]
        foreach device $devices {
            lappend jobs [list "$label fit, $device" fit,$cell,$number,pmos,$device \
                [list gw::fit::delays [dict get $perturbed $device] $arc $fit_slews $fit_loads]]
        }

        # unseen runs
        lappend jobs [list "$label unseen, fresh" unseen,$cell,$number,fresh \
            [list gw::fit::delays $context $arc $unseen_slews $unseen unseen]]
        dict for {name set_context} $aged {
            # sets with points of their own
            if {[dict exists $context set_points $name]} {
                set points [set_points $context $name $arc]
                if {[llength $points] == 0} continue
                lappend jobs [list "$label unseen, fresh at the points of $name" unseen,$cell,$number,fresh,$name \
                    [list gw::fit::point_delays $context $arc $points]]
                lappend jobs [list "$label unseen, $name" unseen,$cell,$number,set,$name \
                    [list gw::fit::point_delays $set_context $arc $points]]
                continue
            }
            lappend jobs [list "$label unseen, $name" unseen,$cell,$number,set,$name \
                [list gw::fit::delays $set_context $arc $unseen_slews $unseen unseen]]
        }
    }
    return $jobs
}

# Returns {arc {cell_rise {paper {device {g h}} extended {device {g h k}}}
# cell_fall ...}}.
proc gw::fit::coefficients {context} {
    variable perturbation
    variable fit_slews
    variable fit_loads
    set cell [dict get $context cell]
    set result [dict create]
    foreach arc [dict get $context spec delays] number [lsearch -all [dict get $context spec delays] *] {
        set fresh [gw::char::result fit,$cell,$number,fresh]
        foreach device [gw::netlist::pmos [dict get $context prepared]] {
            set perturbed [gw::char::result fit,$cell,$number,pmos,$device]
            foreach edge [lmap edge [gw::char::arc_edges $arc] {string cat cell_ $edge}] {
                set points [slopes [dict get $fresh $edge] [dict get $perturbed $edge] $perturbation \
                    $fit_slews $fit_loads "$cell [arc_label $arc] $edge $device"]
                lassign [pairs $points] paper extended
                dict set result [arc_label $arc] $edge paper $device $paper
                dict set result [arc_label $arc] $edge extended $device $extended
            }
        }
    }
    return $result
}

# One row per unseen point, shift set and edge: {arc edge set slew load t0
# fresh direct paper extended traditional}. t0 is read from the fresh table;
# fresh and direct are runs without and with the set's shifts; traditional
# is the paper's form with the set's worst shift on every PMOS.
proc gw::fit::points {context fresh_result fit sets} {
    set cell [dict get $context cell]
    set rows {}
    foreach arc [dict get $context spec delays] number [lsearch -all [dict get $context spec delays] *] {
        set label [arc_label $arc]
        if {![dict exists $fit $label]} continue
        set when [gw::char::when_of $arc]
        set timing [gw::age::fresh_timing $fresh_result [dict get $arc pin] [dict get $arc related_pin] \
            [dict get $arc type] $when]
        foreach {name shifts} $sets {
            # runs without and with the shifts
            if {[dict exists $context set_points $name]} {
                if {[llength [set_points $context $name $arc]] == 0} continue
                set fresh [gw::char::result unseen,$cell,$number,fresh,$name]
            } else {
                set fresh [gw::char::result unseen,$cell,$number,fresh]
            }
            set direct [gw::char::result unseen,$cell,$number,set,$name]

            # worst shift on every PMOS
            set worst [tcl::mathfunc::max {*}[dict values $shifts]]
            set traditional [dict create]
            foreach device [dict keys $shifts] { dict set traditional $device $worst }

            # one row per point
            foreach edge {cell_rise cell_fall} {
                if {![dict exists $fit $label $edge]} continue
                set table [dict get $timing tables $edge]
                dict for {key value} [dict get $direct $edge] {
                    lassign [split $key ,] slew load
                    set t0 [gw::table::lookup $table $slew $load]
                    set paper [predict $t0 $slew [dict get $fit $label $edge paper] $shifts]
                    set extended [predict $t0 $slew [dict get $fit $label $edge extended] $shifts]
                    set worst_case [predict $t0 $slew [dict get $fit $label $edge paper] $traditional]
                    lappend rows [list $label $edge $name $slew $load $t0 \
                        [dict get $fresh $edge $key] $value $paper $extended $worst_case]
                }
            }
        }
    }
    return $rows
}

# Returns {fits rows summaries misses}. fits keeps the arcs and edges that
# pass on every unseen point in both forms; misses names the others with
# their worst error. work holds {context fresh_result sets} per cell.
proc gw::fit::analyse {work} {
    set fits [dict create]
    set rows {}
    set summaries {}
    set misses {}
    foreach {context fresh sets} $work {
        set cell [dict get $context cell]
        set fit [coefficients $context]
        set cell_rows [points $context $fresh $fit $sets]

        # keep what passes in both forms
        set kept [dict create]
        foreach summary [summary $cell $cell_rows] {
            lassign $summary cell arc edge misses_paper misses_extended error_paper error_extended
            lappend summaries $summary
            if {$misses_paper == 0 && $misses_extended == 0} {
                dict set kept $arc $edge [dict get $fit $arc $edge]
            } else {
                lappend misses [format "%s %s %s: %d and %d unseen points beyond the bound, worst %+.2f %% and %+.2f %% (paper's form, slew term)" \
                    $cell $arc $edge $misses_paper $misses_extended $error_paper $error_extended]
            }
        }
        dict set fits $cell $kept
        foreach row $cell_rows { lappend rows [linsert $row 0 $cell] }
    }
    return [list $fits $rows $summaries $misses]
}

# Returns a line for every point of the check where a written fit table
# lies beyond the bound in either form.
proc gw::fit::recheck {table work} {
    variable bound_pct
    variable bound_ps
    set beyond {}
    foreach {context fresh sets} $work {
        set cell [dict get $context cell]
        if {![dict exists $table $cell]} continue
        foreach row [points $context $fresh [dict get $table $cell] $sets] {
            lassign $row arc edge name slew load t0 fresh_delay direct paper extended
            foreach form {paper extended} {
                if {[gw::table::exceeds [set $form] $direct $bound_pct $bound_ps]} {
                    lappend beyond [format "%s %s %s, %s at %g ps and %g fF: %.2f ps predicted (%s), %.2f ps direct" \
                        $cell $arc $edge $name $slew $load [set $form] $form $direct]
                }
            }
        }
    }
    return $beyond
}
