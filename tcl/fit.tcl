# gate-level delay form of the aged delay (Luo et al., PATMOS 2007, Section 3.2)
package require math::linearalgebra
package require math::statistics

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

# Least squares of rows (one list of regressors each) against values.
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

# Points of one PMOS and one edge: {t0 slew slope}, the slope being the delay
# change per volt of shift (ps/V). fresh and perturbed map "slew,load" to
# delays in ps; a point missing from either stops the fit.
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

# The paper's pair {g h} and the form with a slew term {g h k}, from the
# points of one PMOS.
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

# Aged delay of one edge: t0 plus, over the PMOS, (g t0 + h + k s) times the
# shift. coefficients maps PMOS to {g h} or {g h k}; shifts maps PMOS to volts.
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

# Unseen loads of a cell, inside its own load index: one below the smallest
# load of the index is taken at low_load, and one above the largest at
# high_fraction of the largest (20.7 fF for the 23.04 fF of INVx1 and
# NOR2xp33), which lies off the fit loads.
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

# A shift set drawn with a fixed seed from a whole shift file ({cell {device
# volts}}): each PMOS uniform from 0 to twice its shift. Each cell draws from
# the seed afresh, in the order of its device names, so its set does not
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

# Delays of one arc on a grid: {cell_rise {slew,load ps ...} cell_fall {...}}.
proc gw::fit::delays {context arc slews loads} {
    set grid [dict create]
    gw::char::run_delay_points $context $arc grid $slews $loads
    set result [dict create cell_rise {} cell_fall {}]
    dict for {key point} $grid {
        foreach edge {cell_rise cell_fall} { dict set result $edge $key [dict get $point $edge] }
    }
    return $result
}

proc gw::fit::arc_label {arc} {
    return "[dict get $arc related_pin] to [dict get $arc pin]"
}

# Every chain of runs of the fit and of its check on unseen points for one
# cell, as {label key script}. sets holds {name shifts} pairs with the cell's
# own shifts of each shift set of the check.
proc gw::fit::jobs {context sets} {
    variable perturbation
    variable fit_slews
    variable fit_loads
    variable unseen_slews
    set cell [dict get $context cell]
    set devices [gw::netlist::pmos [dict get $context prepared]]
    set zero [dict create]
    foreach device $devices { dict set zero $device 0.0 }
    set perturbed [dict create]
    foreach device $devices {
        dict set perturbed $device [gw::char::aged_context $context [dict replace $zero $device $perturbation]]
    }
    set aged [dict create]
    foreach {name shifts} $sets {
        if {[catch {gw::char::aged_context $context $shifts} found]} { gw::fail FIT "shift set $name: $found" }
        dict set aged $name $found
    }
    set jobs {}
    foreach arc [dict get $context spec delays] number [lsearch -all [dict get $context spec delays] *] {
        set label "$cell [arc_label $arc]"
        set when [expr {[dict exists $arc when] ? [dict get $arc when] : ""}]
        lassign [gw::char::kit_index $context [dict get $arc pin] [dict get $arc related_pin] \
            [dict get $arc type] cell_rise $when] slews loads
        set unseen [unseen_loads $loads]
        lappend jobs [list "$label fit, fresh" fit,$cell,$number,fresh \
            [list gw::fit::delays $context $arc $fit_slews $fit_loads]]
        foreach device $devices {
            lappend jobs [list "$label fit, $device" fit,$cell,$number,pmos,$device \
                [list gw::fit::delays [dict get $perturbed $device] $arc $fit_slews $fit_loads]]
        }
        lappend jobs [list "$label unseen, fresh" unseen,$cell,$number,fresh \
            [list gw::fit::delays $context $arc $unseen_slews $unseen]]
        dict for {name set_context} $aged {
            lappend jobs [list "$label unseen, $name" unseen,$cell,$number,set,$name \
                [list gw::fit::delays $set_context $arc $unseen_slews $unseen]]
        }
    }
    return $jobs
}

# Fit of every arc and edge of one cell from the finished runs:
# {arc {cell_rise {paper {device {g h}} extended {device {g h k}}} cell_fall ...}}.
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
            foreach edge {cell_rise cell_fall} {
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

# One row per unseen point, shift set and edge:
# {arc edge set slew load t0 fresh direct paper extended traditional}, where
# t0 is read from the fresh table, fresh and direct are runs without and with
# the set's shifts, and traditional is the paper's form with the worst shift
# of the set on every PMOS. Arcs and edges the fit does not hold are skipped.
proc gw::fit::points {context fresh_result fit sets} {
    set cell [dict get $context cell]
    set rows {}
    foreach arc [dict get $context spec delays] number [lsearch -all [dict get $context spec delays] *] {
        set label [arc_label $arc]
        if {![dict exists $fit $label]} continue
        set when [expr {[dict exists $arc when] ? [dict get $arc when] : ""}]
        set timing [gw::age::fresh_timing $fresh_result [dict get $arc pin] [dict get $arc related_pin] \
            [dict get $arc type] $when]
        set fresh [gw::char::result unseen,$cell,$number,fresh]
        foreach {name shifts} $sets {
            set direct [gw::char::result unseen,$cell,$number,set,$name]
            set worst [tcl::mathfunc::max {*}[dict values $shifts]]
            set traditional [dict create]
            foreach device [dict keys $shifts] { dict set traditional $device $worst }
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

# Relative error in percent of a predicted over a direct value.
proc gw::fit::percent {predicted direct} {
    if {$direct == 0} { gw::fail FIT "a direct value of zero has no relative error" }
    return [expr {100.0 * ($predicted - $direct) / abs($direct)}]
}

# The entry of largest magnitude of a list, with its sign.
proc gw::fit::largest {values} {
    if {[llength $values] == 0} { return "" }
    return [lindex [gw::table::worst [lmap value $values {list x $value}]] 1]
}

# Per cell, arc and edge, from the rows of gw::fit::points:
# {cell arc edge misses_paper misses_extended worst_paper worst_extended
#  increase_paper increase_extended}, errors in percent (the worst by
# magnitude, with its sign). A direct increase under least_increase (ps) has
# no relative error, because a ratio of two small differences says nothing.
proc gw::fit::summary {cell rows} {
    variable bound_pct
    variable bound_ps
    variable least_increase
    set groups [dict create]
    foreach row $rows {
        lassign $row arc edge set slew load t0 fresh direct paper extended
        dict lappend groups [list $arc $edge] $row
    }
    set result {}
    dict for {group members} $groups {
        lassign $group arc edge
        set misses {paper 0 extended 0}
        set errors {paper {} extended {}}
        set increases {paper {} extended {}}
        foreach row $members {
            lassign $row arc edge set slew load t0 fresh direct paper extended
            foreach form {paper extended} {
                set predicted [set $form]
                if {[gw::table::exceeds $predicted $direct $bound_pct $bound_ps]} { dict incr misses $form }
                dict lappend errors $form [percent $predicted $direct]
                set increase [expr {$direct - $fresh}]
                if {$increase >= $least_increase} {
                    dict lappend increases $form [percent [expr {$predicted - $t0}] $increase]
                }
            }
        }
        lappend result [list $cell $arc $edge [dict get $misses paper] [dict get $misses extended] \
            [largest [dict get $errors paper]] [largest [dict get $errors extended]] \
            [largest [dict get $increases paper]] [largest [dict get $increases extended]]]
    }
    return $result
}

# Traditional overestimate of the increase in percent, per row of one shift
# set: {arc edge against_model against_direct}. The traditional estimate puts
# the worst shift on every PMOS (paper's form). It is compared with the same
# form at each PMOS's own shift, as the paper's Table 2 does, and with the
# direct run. Rows whose increase is under least_increase are left out.
proc gw::fit::overestimates {rows set} {
    variable least_increase
    set result {}
    foreach row $rows {
        lassign $row arc edge name slew load t0 fresh direct paper extended traditional
        if {$name ne $set} continue
        set increase [expr {$direct - $fresh}]
        set modelled [expr {$paper - $t0}]
        if {$increase < $least_increase || $modelled < $least_increase} continue
        set estimate [expr {$traditional - $t0}]
        lappend result [list $arc $edge [percent $estimate $modelled] [percent $estimate $increase]]
    }
    return $result
}

# A shift set whose PMOS do not all carry the same shift, within 0.1 %.
proc gw::fit::uneven {shifts} {
    set values [dict values $shifts]
    return [expr {[tcl::mathfunc::max {*}$values] > 1.001 * [tcl::mathfunc::min {*}$values]}]
}

# Fit table: one line per cell, arc, edge and PMOS, as a Tcl list
# {cell arc edge device g h g_extended h_extended k_extended}.
proc gw::fit::write_table {path cell_fits command} {
    variable perturbation
    set lines [list "# Generated by `$command`" \
        "# Gate-level delay form per PMOS from single-PMOS perturbations of [format %g [expr {1000.0 * $perturbation}]] mV" \
        "# cell arc edge pmos g (1/V) h (ps/V), then the form with a slew term: g (1/V) h (ps/V) k (1/V)"]
    foreach {cell arcs} $cell_fits {
        foreach {arc edges} $arcs {
            foreach {edge forms} $edges {
                dict for {device paper} [dict get $forms paper] {
                    set extended [dict get $forms extended $device]
                    lappend lines [list $cell $arc $edge $device \
                        {*}[lmap value [concat $paper $extended] {format %.6g $value}]]
                }
            }
        }
    }
    gw::write_text $path "[join $lines \n]\n"
}

# {cell {arc {edge {paper {device {g h}} extended {device {g h k}}}}}}
proc gw::fit::read_table {path} {
    if {![file exists $path]} { gw::fail FILE "no fit table $path" }
    set result [dict create]
    set number 0
    foreach line [split [gw::read_text $path] \n] {
        incr number
        if {[string trim $line] eq "" || [string index [string trim $line] 0] eq "#"} continue
        if {[catch {llength $line} count] || $count != 9} {
            gw::fail FORMAT "$path line $number: not a fit row of nine fields"
        }
        lassign $line cell arc edge device g h g2 h2 k2
        foreach value [list $g $h $g2 $h2 $k2] {
            if {![gw::is_number $value]} { gw::fail FORMAT "$path line $number: '$value' is not a number" }
        }
        if {$edge ni {cell_rise cell_fall}} { gw::fail FORMAT "$path line $number: unknown edge '$edge'" }
        dict set result $cell $arc $edge paper $device [list $g $h]
        dict set result $cell $arc $edge extended $device [list $g2 $h2 $k2]
    }
    if {[dict size $result] == 0} { gw::fail FORMAT "$path holds no fit row" }
    return $result
}

# A percentage with its sign, or a dash where there is none (no increase of
# at least least_increase).
proc gw::fit::signed_percent {value} {
    if {$value eq ""} { return - }
    return [format "%+.1f %%" $value]
}

# Bin names of math::statistics::histogram, whose bins end at each limit.
proc gw::fit::bin_labels {limits} {
    set labels [list "[lindex $limits 0] or less"]
    foreach low [lrange $limits 0 end-1] high [lrange $limits 1 end] { lappend labels "$low to $high" }
    lappend labels "above [lindex $limits end]"
    return $labels
}

# Fit report: the error of both forms on unseen points per arc and edge, the
# traditional overestimate per shift set, and the histograms of both.
# summaries come from gw::fit::summary, rows from gw::fit::points (with the
# cell put in front), sets names each shift set and says where it came from,
# and uneven holds {cell {set 1}} for the sets whose shifts differ in a cell.
proc gw::fit::report {summaries rows sets uneven command commit} {
    variable least_increase
    variable perturbation
    variable fit_slews
    variable fit_loads
    variable unseen_slews
    variable bound_pct
    variable bound_ps
    variable error_limits
    variable overestimate_limits
    set text "# Gate-level fit of the aged delay\n\n"
    append text "Made by `$command` at commit $commit. Each PMOS was shifted alone by "
    append text "[format %g [expr {1000.0 * $perturbation}]] mV at slews [join $fit_slews {, }] ps and loads "
    append text "[join $fit_loads {, }] fF, and g and h (and k of the form with a slew term) are least squares "
    append text "over those nine points. The check runs at slews [join $unseen_slews {, }] ps and four loads "
    append text "of each cell, with t0 read from the fresh table. A prediction passes within $bound_pct % or "
    append text "$bound_ps ps, whichever is larger, of a direct run with the same shifts.\n\n"
    append text "| shift set | from |\n|---|---|\n"
    foreach {name source} $sets { append text "| $name | $source |\n" }

    append text "\n## Error on unseen points\n\n"
    append text "Errors are the worst over every point and shift set, in percent of the direct run, with their sign. "
    append text "The increase error compares the predicted increase over t0 with the direct aged run less the "
    append text "direct fresh run, at the points where that is at least $least_increase ps.\n\n"
    append text "| cell | arc | edge | misses | worst error | worst increase error | misses, slew term | worst error, slew term | worst increase error, slew term | better form |\n"
    append text "|---|---|---|---|---|---|---|---|---|---|\n"
    set worst {paper {} extended {}}
    foreach summary $summaries {
        lassign $summary cell arc edge misses_paper misses_extended error_paper error_extended increase_paper increase_extended
        set better [expr {abs($error_extended) < abs($error_paper) ? "slew term" : "paper"}]
        append text [format "| %s | %s | %s | %d | %+.2f %% | %s | %d | %+.2f %% | %s | %s |\n" \
            [string map {_ASAP7_75t_R ""} $cell] $arc $edge $misses_paper $error_paper \
            [signed_percent $increase_paper] $misses_extended $error_extended \
            [signed_percent $increase_extended] $better]
        dict lappend worst paper $error_paper
        dict lappend worst extended $error_extended
    }
    append text [format "\nWorst error over every point: %+.2f %% for the paper's form, %+.2f %% with the slew term.\n" \
        [largest [dict get $worst paper]] [largest [dict get $worst extended]]]

    append text "\n## Traditional overestimate\n\n"
    append text "The traditional estimate puts the worst shift of the cell on every PMOS, in the paper's form. "
    append text "Its increase is compared with the same form at each PMOS's own shift (the paper's Table 2 "
    append text "compares the same way) and with the direct run at each PMOS's own shift, which also holds the "
    append text "form's own error. Shift sets in which every PMOS of the cell carries the same shift are left out, "
    append text "because there the two estimates are the same. Points whose increase is under $least_increase ps are left out.\n\n"
    append text "| cell | arc | edge | shift set | median against the form | greatest against the form | median against the direct run | greatest against the direct run |\n"
    append text "|---|---|---|---|---|---|---|---|\n"
    set overestimates {}
    foreach {name source} $sets {
        set groups [dict create]
        foreach row $rows {
            set cell [lindex $row 0]
            if {![dict exists $uneven $cell $name]} continue
            foreach entry [overestimates [list [lrange $row 1 end]] $name] {
                lassign $entry arc edge model direct
                dict lappend groups [list $cell $arc $edge] [list $model $direct]
                lappend overestimates $model
            }
        }
        dict for {group values} $groups {
            lassign $group cell arc edge
            set model [lmap pair $values {lindex $pair 0}]
            set direct [lmap pair $values {lindex $pair 1}]
            append text [format "| %s | %s | %s | %s | %+.1f %% | %+.1f %% | %+.1f %% | %+.1f %% |\n" \
                [string map {_ASAP7_75t_R ""} $cell] $arc $edge $name \
                [math::statistics::median $model] [tcl::mathfunc::max {*}$model] \
                [math::statistics::median $direct] [tcl::mathfunc::max {*}$direct]]
        }
    }

    append text "\n## Histograms\n\n"
    set errors {paper {} extended {}}
    foreach row $rows {
        lassign $row cell arc edge name slew load t0 fresh direct paper extended
        dict lappend errors paper [percent $paper $direct]
        dict lappend errors extended [percent $extended $direct]
    }
    set paper_counts [math::statistics::histogram $error_limits [dict get $errors paper]]
    set extended_counts [math::statistics::histogram $error_limits [dict get $errors extended]]
    append text "| error on unseen points (%) | paper's form | slew term |\n|---|---|---|\n"
    foreach label [bin_labels $error_limits] first $paper_counts second $extended_counts {
        append text "| $label | $first | $second |\n"
    }
    set counts [math::statistics::histogram $overestimate_limits $overestimates]
    append text "\n| traditional overestimate against the form (%) | points |\n|---|---|\n"
    foreach label [bin_labels $overestimate_limits] count $counts {
        append text "| $label | $count |\n"
    }
    return [list $text [histogram_data $error_limits $paper_counts $extended_counts] \
        [histogram_data $overestimate_limits $counts]]
}

# Columns for gnuplot: bin number, label, then one count column per list.
proc gw::fit::histogram_data {limits args} {
    set lines {}
    foreach label [bin_labels $limits] index [lsearch -all [bin_labels $limits] *] {
        set line [list $index "\"$label\""]
        foreach counts $args { lappend line [lindex $counts $index] }
        lappend lines [join $line { }]
    }
    return "[join $lines \n]\n"
}

# The fit and its check for every cell after the runs: returns {fits rows
# summaries misses}. fits holds the arcs and edges that pass on every unseen
# point in both forms; misses names the others with their worst error.
# work holds {context fresh_result sets} per cell.
proc gw::fit::analyse {work} {
    set fits [dict create]
    set rows {}
    set summaries {}
    set misses {}
    foreach {context fresh sets} $work {
        set cell [dict get $context cell]
        set fit [coefficients $context]
        set cell_rows [points $context $fresh $fit $sets]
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

# Checks a written fit table on the runs of the check: every point of every
# arc and edge it holds must lie within the bound, in both forms. Returns the
# lines of the points that do not.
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
