# stress report of the constants, states and shifts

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
