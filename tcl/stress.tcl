# NBTI stress states, operating points and per-PMOS threshold shifts
namespace eval gw::stress {
    # Hold each state for 20 us before reading it. Floating stack nodes take
    # microseconds to leak to their DC level after the last edge; DHLx2's M13
    # drain took about 10 us.
    variable hold_ps 2e7
    variable max_step_ps 10000.0
    variable vth_vds 0.05
}

# text is the -sp value as typed, {PIN P ...}. Pins of the other cells of the
# same command (others) are passed over.
proc gw::stress::parse_probabilities {context text {others {}}} {
    set cell [dict get $context cell]
    if {[catch {llength $text} count] || $count % 2} {
        gw::fail USAGE "-sp must be pin and probability pairs, got '$text'"
    }

    # input pins
    set inputs {}
    dict for {pin spec} [dict get $context spec pins] {
        if {[dict get $spec direction] eq "input"} { lappend inputs $pin }
    }

    # one value from 0 to 1 per input
    set result [dict create]
    foreach {pin value} $text {
        if {$pin ni $inputs && $pin in $others} continue
        if {$pin ni $inputs} { gw::fail USAGE "-sp names $pin, which is not an input of $cell (inputs: $inputs)" }
        if {![gw::is_number $value] || $value < 0 || $value > 1} {
            gw::fail USAGE "-sp gives $pin the probability '$value', which is not a number from 0 to 1"
        }
        if {[dict exists $result $pin]} { gw::fail USAGE "-sp gives $pin twice" }
        dict set result $pin [expr {double($value)}]
    }
    foreach pin $inputs {
        if {![dict exists $result $pin]} { gw::fail USAGE "-sp gives no probability for $pin of $cell" }
    }
    return $result
}

# Every input vector with each stored value it can hold, and its probability.
# Drop states of zero probability here, before any stress condition is formed.
proc gw::stress::states {context probabilities} {
    set spec [dict get $context spec state]
    if {[dict size $spec] == 0} { gw::fail CELL "[dict get $context cell] has no stress state in its template" }

    # every input vector
    set inputs [dict get $spec order]
    set vectors [list [dict create]]
    foreach pin $inputs {
        set next {}
        foreach vector $vectors {
            foreach value {0 1} { lappend next [dict merge $vector [dict create $pin $value]] }
        }
        set vectors $next
    }

    # probability of each state
    set stored [dict get $spec stored]
    set result {}
    foreach vector $vectors {
        set probability 1.0
        dict for {pin value} $vector {
            set p [dict get $probabilities $pin]
            set probability [expr {$probability * ($value ? $p : 1.0 - $p)}]
        }
        # a gate without storage: the input vector is the whole state
        if {$stored eq ""} {
            if {$probability > 0.0} { lappend result [dict create inputs $vector probability $probability] }
            continue
        }
        # the stored value's next-state function, a pin or a condition over pins
        set source [dict get $spec probability]
        foreach q {0 1} {
            if {[transparent $spec $vector]} {
                set pq [expr {$q == [gw::cell::holds $source $vector] ? 1.0 : 0.0}]
            } else {
                set p [gw::cell::probability $source $probabilities]
                set pq [expr {$q ? $p : 1.0 - $p}]
            }
            set total [expr {$probability * $pq}]
            if {$total <= 0.0} continue
            lappend result [dict create inputs $vector $stored $q probability $total]
        }
    }
    return $result
}

proc gw::stress::transparent {spec vector} {
    if {![dict exists $spec transparent]} { return 0 }
    dict for {pin value} [dict get $spec transparent] {
        if {[dict get $vector $pin] != $value} { return 0 }
    }
    return 1
}

# ngspice name of a terminal node
proc gw::stress::node_name {context node} {
    set ports [dict get $context prepared ports]
    if {$node in $ports} { return [string tolower $node] }
    return xdut.[string tolower $node]
}

proc gw::stress::pmos_nodes {context} {
    set nodes {}
    foreach device [gw::netlist::pmos [dict get $context prepared]] {
        foreach terminal {d g s} {
            set node [dict get $context prepared devices $device nodes $terminal]
            if {$node ni $nodes} { lappend nodes $node }
        }
    }
    return $nodes
}

# Returns {deck names map}, map taking each measure name to its node.
proc gw::stress::state_deck {context state} {
    variable hold_ps

    # write the stored value
    set spec [dict get $context spec state]
    set stored [dict get $spec stored]
    set output [dict get $spec output]
    if {$stored eq ""} {
        set write [dict create init [dict get $state inputs] steps {}]
    } else {
        set write [dict get $spec write [dict get $state $stored]]
    }

    # then set the inputs and hold
    set steps [dict get $write steps]
    if {$stored ne ""} {
        foreach pin [dict get $spec order] {
            lappend steps [list $pin [dict get $state inputs $pin] $output]
        }
    }
    set load [gw::char::small_load $context $output]
    lassign [gw::char::schedule $context $steps 0 $load] events end
    set end [expr {$end + $hold_ps}]
    set points [gw::char::sources $context [dict get $write init] $events]

    # read every PMOS node at the end
    set lines {}
    set names {}
    set index 0
    set map [dict create]
    foreach node [pmos_nodes $context] {
        set name n[incr index]
        dict set map $name $node
        lappend lines "meas tran $name find v([node_name $context $node]) at=[seconds [expr {$end - $::gw::stress::max_step_ps}]]" \
            "echo \"gwres $name \$&$name\""
        lappend names $name
    }

    set title "[dict get $context cell] stress state [state_label $state $stored]"
    set deck [gw::deck::fill [gw::deck::template state] [dict create \
        head [gw::deck::head $title $context] sources [gw::char::source_lines $points] \
        output [string tolower $output] load [format %.6g [expr {$load * 1e-15}]] \
        step [seconds $::gw::char::time_step] stop [seconds $end] \
        max_step [seconds $::gw::stress::max_step_ps] measures [join $lines \n]]]
    return [list $deck $names $map]
}

# Inputs and stored value of a state, as "CLK=1 D=0 Q=0".
proc gw::stress::state_label {state stored} {
    set label [join [lmap {pin value} [dict get $state inputs] {string cat $pin = $value}] { }]
    if {$stored ne ""} { append label " $stored=[dict get $state $stored]" }
    return $label
}

# operating point, node -> volts
proc gw::stress::operating_point {context state} {
    lassign [state_deck $context $state] deck names map
    set values [gw::pool::simulate $deck $names]
    set voltages [dict create]
    dict for {name node} $map { dict set voltages $node [dict get $values $name] }
    return $voltages
}

# Write times in plain seconds: ngspice misreads a scale suffix after an
# exponent (2e+07p).
proc gw::stress::seconds {ps} {
    return [format %.9g [expr {$ps * 1e-12}]]
}

# V_sg of a PMOS: the higher of its drain and source, less its gate.
proc gw::stress::vsg {device voltages} {
    set nodes [dict get $device nodes]
    set high [expr {max([dict get $voltages [dict get $nodes d]], [dict get $voltages [dict get $nodes s]])}]
    return [expr {$high - [dict get $voltages [dict get $nodes g]]}]
}

# W_eff of one pmos_rvt fin
proc gw::stress::fin_width {corner} {
    set text [gw::read_text [gw::deck::model_file $corner]]
    set start [string first ".model pmos_rvt " $text]
    if {$start < 0} { gw::fail KIT "no pmos_rvt model in [gw::deck::model_file $corner]" }
    set stop [string first ".model" $text $start+1]
    if {$stop < 0} { set stop end }
    set card [string range $text $start $stop]
    foreach name {hfin tfin} {
        if {![regexp -nocase "\\m$name\\s*=\\s*(\\S+)" $card -> value] || ![gw::is_number $value]} {
            gw::fail KIT "pmos_rvt has no $name in [gw::deck::model_file $corner]"
        }
        set $name $value
    }
    return [expr {2.0 * $hfin + $tfin}]
}

# |V_th| of pmos_rvt from our own DC sweep of one fin: the |V_gs| at which
# |I_d| reaches 100 nA times W_eff / L at a |V_ds| of 50 mV, with
# W_eff = 2 hfin + tfin of the model card.
proc gw::stress::threshold {context} {
    variable vth_vds
    set corner [dict get $context corner]
    set vdd [dict get $context vdd]
    set length 2e-08
    set current [expr {100e-9 * [fin_width $corner] / $length}]
    set lines [list \
        "* pmos_rvt threshold at $corner" $::gw::deck::stamp \
        ".include \"[gw::deck::model_file $corner]\"" ".temp [dict get $context temp]" \
        "nmp d g 0 0 pmos_rvt l=$length nfin=1" "vd d 0 -$vth_vds" "vg g 0 0" \
        ".control" "dc vg 0 -$vdd -0.001" "let id = abs(i(vd))" \
        "meas dc vth find v(g) when id=[format %.6g $current]" {echo "gwres vth $&vth"} \
        ".endc" ".end"]
    set values [gw::pool::simulate "[join $lines \n]\n" {vth}]
    return [expr {abs([dict get $values vth])}]
}

proc gw::stress::cell {context probabilities years constants vth} {
    set prepared [dict get $context prepared]
    set vdd [dict get $context vdd]
    set temperature [gw::nbti::temperature [dict get $context corner] $constants]
    set rows {}
    set conditions [dict create]

    # V_sg and condition per state
    foreach state [states $context $probabilities] {
        set voltages [operating_point $context $state]
        set devices {}
        foreach name [gw::netlist::pmos $prepared] {
            set device [dict get $prepared devices $name]
            set v [vsg $device $voltages]
            set condition [gw::nbti::condition $v $vdd $vth $constants]
            if {$condition ne "relaxed"} {
                dict lappend conditions $name [list $v [dict get $state probability]]
            }
            lappend devices [list $name $v $condition]
        }
        lappend rows [dict merge $state [dict create devices $devices]]
    }

    # shift per PMOS
    set shifts [dict create]
    foreach name [gw::netlist::pmos $prepared] {
        set mine [expr {[dict exists $conditions $name] ? [dict get $conditions $name] : {}}]
        dict set shifts $name [gw::nbti::shift $mine $years $temperature $vth $constants]
    }
    return [dict create cell [dict get $context cell] states $rows shifts $shifts \
        stacked [gw::netlist::stacked_pmos $prepared] vth $vth years $years probabilities $probabilities \
        stored [dict get $context spec state stored]]
}

# Shift file: the corner the shifts were computed at, then one line
# "shift CELL/DEVICE VOLTS" per PMOS.
proc gw::stress::write_shifts {path results command corner} {
    set text "# Generated by: $command\n# NBTI threshold shift of every PMOS in volts, keyed by full cell name and device.\n"
    append text "corner [gw::corner_name $corner]\n"
    foreach result $results {
        dict for {device value} [dict get $result shifts] {
            append text [format "shift %s/%s %.6e\n" [dict get $result cell] $device $value]
        }
    }
    gw::write_text $path $text
}

# Returns {cell {device volts ...} ...}. The corner line goes to cornerVar,
# empty when there is none. A shift set of the fit's check may name its own
# unseen points as `point CELL RELATED PIN SLEW LOAD` (ps and fF); they go to
# pointsVar as {cell {{related pin slew load} ...}}, and without pointsVar
# they stop the read.
proc gw::stress::read_shifts {path {cornerVar ""} {pointsVar ""}} {
    if {$cornerVar ne ""} { upvar 1 $cornerVar corner }
    if {$pointsVar ne ""} { upvar 1 $pointsVar points }
    set corner ""
    set points [dict create]
    if {![file exists $path]} { gw::fail FILE "shift file $path does not exist" }
    set shifts [dict create]
    set number 0
    foreach line [split [gw::read_text $path] \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue

        # corner line
        if {[regexp {^corner\s+(tt|ss|ff)$} $line -> name]} {
            if {$corner ne ""} { gw::fail FILE "$path line $number gives a second corner" }
            set corner $name
            continue
        }

        # point line of a check set
        if {[regexp {^point\s+([A-Za-z0-9_]+)\s+([A-Za-z0-9_]+)\s+([A-Za-z0-9_]+)\s+(\S+)\s+(\S+)$} $line \
                -> cell related pin slew load]} {
            if {$pointsVar eq ""} { gw::fail FILE "$path line $number: a point line belongs in a shift set of the fit's check" }
            if {![gw::is_number $slew] || ![gw::is_number $load] || $slew <= 0 || $load <= 0} {
                gw::fail FILE "$path line $number: the slew and load of a point must be positive numbers: '$line'"
            }
            dict lappend points $cell [list $related $pin $slew $load]
            continue
        }

        # shift line
        if {![regexp {^shift\s+([A-Za-z0-9_]+)/([A-Za-z0-9_]+)\s+(\S+)$} $line -> cell device value]
            || ![gw::is_number $value]} {
            gw::fail FILE "$path line $number cannot be read: '$line'"
        }
        if {[dict exists $shifts $cell $device]} { gw::fail FILE "$path line $number repeats $cell/$device" }
        dict set shifts $cell $device $value
    }

    if {[dict size $shifts] == 0} { gw::fail FILE "shift file $path holds no shift" }
    foreach cell [dict keys $points] {
        if {![dict exists $shifts $cell]} { gw::fail FILE "$path names points of $cell but gives it no shift" }
    }
    return $shifts
}

proc gw::stress::letter {condition} {
    return [dict get {full F partial P relaxed R} $condition]
}

# Markdown report of one stress command
proc gw::stress::report {results constants vth vth_tt corner command commit} {
    set text "# NBTI stress at [string toupper $corner]\n\n"
    append text "Made by `$command` at commit $commit. "
    append text "Each state was simulated once in ngspice and every PMOS terminal read at the end of the hold.\n\n"

    # assumptions
    append text "## Assumptions\n\n"
    append text "The constants of the predictive term are the project's assumptions, not measured values.\n\n"
    append text "| name | value | unit | note |\n|---|---|---|---|\n"
    dict for {name entry} $constants {
        set cells [lmap key {value unit note} {string map {| \\|} [dict get $entry $key]}]
        append text "| $name | [join $cells { | }] |\n"
    }
    append text [format "| V_th (pmos_rvt) | %.4f | V | our own DC sweep of one fin at a drain-source voltage of 50 mV: the gate-source voltage at which the drain current reaches 100 nA x W_eff / L |\n\n" $vth]

    # shift at the calibration point
    set vsg [dict get $constants calibration_vsg value]
    set years [dict get $constants calibration_years value]
    set temperature [dict get $constants T_TT value]
    set full [gw::nbti::shift [list [list $vsg 1.0]] $years $temperature $vth_tt $constants]
    append text [format "With A solved at TT (|V_th| %.4f V), a PMOS under full DC stress at %g V and %g K shifts by %.3f mV after %g years.\n\n" \
        $vth_tt $vsg $temperature [expr {1000.0 * $full}] $years]

    foreach result $results {
        # state table
        set cell [dict get $result cell]
        set stacked [dict get $result stacked]
        set devices [dict keys [dict get $result shifts]]
        append text "## $cell\n\n"
        append text "Signal probabilities: [dict get $result probabilities]. Years: [dict get $result years]. "
        append text "Stacked PMOS are marked with a star. Each entry is V_sg in volts and the condition "
        append text "(F full, P partial, R relaxed).\n\n"
        set header "| state | p |"
        set rule "|---|---|"
        foreach device $devices {
            append header " $device[expr {$device in $stacked ? "*" : ""}] |"
            append rule "---|"
        }
        append text "$header\n$rule\n"
        foreach state [dict get $result states] {
            set line "| [state_label $state [dict get $result stored]] | [format %.4g [dict get $state probability]] |"
            foreach entry [dict get $state devices] {
                lassign $entry device v condition
                append line [format " %.3f %s |" $v [letter $condition]]
            }
            append text "$line\n"
        }

        # duty cycle and shift per PMOS
        append text "\n| PMOS | stacked | duty cycle p_s | shift (mV) |\n|---|---|---|---|\n"
        foreach device $devices {
            set duty 0.0
            foreach state [dict get $result states] {
                foreach entry [dict get $state devices] {
                    lassign $entry name v condition
                    if {$name eq $device && $condition ne "relaxed"} {
                        set duty [expr {$duty + [dict get $state probability]}]
                    }
                }
            }
            append text [format "| %s | %s | %.4g | %.3f |\n" $device \
                [expr {$device in $stacked ? "yes" : "no"}] $duty [expr {1000.0 * [dict get $result shifts $device]}]]
        }
        append text "\n"
    }
    return $text
}
