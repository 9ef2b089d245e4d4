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

# gatewear stress: shifts of every PMOS of the cells into a shift file and a report
proc gw::stress::command {options command} {
    set corner [gw::corner_name [dict get $options corner]]

    # We stop at SS and FF for now. The temperature term of gw::nbti::eta is
    # still exp(-E_a/(k_B T)), not under the 1/4 power of the predictive model,
    # and from 25 C to 100 C it alone multiplies a shift by 46.
    if {$corner ne "tt"} {
        set deviation [dict get {ss "far too large" ff "far too small"} $corner]
        gw::fail CORNER "shifts at [string toupper $corner] would be $deviation, because the temperature term\
            of the NBTI model is not yet under the 1/4 power of the predictive model (stress runs at TT only)"
    }

    # options and constants
    set years [dict get $options years]
    if {![gw::is_number $years] || $years <= 0} { gw::fail USAGE "-years must be a positive number, not '$years'" }
    if {[dict get $options cell] ne "" && [dict get $options cells] ne ""} {
        gw::fail USAGE "give -cell or -cells, not both"
    }
    if {[dict get $options cell] ne ""} {
        set cells [list [dict get $options cell]]
    } elseif {[dict get $options cells] ne ""} {
        set cells [gw::cell::read_list [dict get $options cells]]
    } else {
        gw::fail USAGE "-cell or -cells is required"
    }
    set constants_file [dict get $options constants]
    if {$constants_file eq ""} { set constants_file [file join $::gw::root nbti constants.tcl] }
    set constants [gw::nbti::load_constants $constants_file]
    gw::deck::init [dict get $options build] $corner

    # every input is read before the first run
    set contexts [lmap cell $cells {gw::char::context $cell $corner}]
    set inputs {}
    foreach context $contexts {
        dict for {pin spec} [dict get $context spec pins] {
            if {[dict get $spec direction] eq "input"} { lappend inputs $pin }
        }
    }
    set work {}
    foreach context $contexts {
        lappend work $context [parse_probabilities $context [dict get $options sp] $inputs]
    }

    # threshold, calibration and states
    gw::pool::start [dict get $options build] [gw::jobs_option [dict get $options jobs]]
    set vth [threshold [lindex $work 0]]
    if {$corner eq "tt"} {
        set vth_tt $vth
    } else {
        set vth_tt [threshold [gw::char::context [dict get [lindex $work 0] cell] TT]]
    }
    set constants [gw::nbti::calibrate $constants $vth_tt]
    set results {}
    foreach {context probabilities} $work {
        lappend results [cell $context $probabilities $years $constants $vth]
    }
    set counts [gw::pool::counts]
    gw::pool::stop

    # shift file and report
    write_shifts [dict get $options out] $results $command $corner
    set report [dict get $options report]
    if {$report eq ""} { set report [file rootname [dict get $options out]]_report.md }
    if {[catch {exec git -C $::gw::root rev-parse --short HEAD} commit]} { set commit "(not a git checkout)" }
    gw::write_text $report [report $results $constants $vth $vth_tt $corner $command $commit]
    set devices 0
    foreach result $results { incr devices [dict size [dict get $result shifts]] }
    gw::say [format "stress %s: %d cells, %d PMOS shifts written to %s, report %s, %d runs done, %d cached" \
        $corner [llength $results] $devices [dict get $options out] $report \
        [dict get $counts done] [dict get $counts cached]]
    return 0
}
