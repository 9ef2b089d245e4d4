# probes that start from the state their prefix wrote
namespace eval gw::char {
    variable restart_lead 5.0
    variable states
    array set states {}
}

# prefix alone, saving its last time point
proc gw::char::prefix_deck {context case output load step} {
    lassign [prefix $context $case $load] events available
    set points [sources $context [dict get $case init] $events]
    set title "[dict get $context cell] prefix [join [lmap item [dict get $case prefix] {join $item =}] { }], state saved at [format %g $available] ps"
    set deck [gw::deck::fill [gw::deck::template prefix] [dict create \
        head [gw::deck::head $title $context] sources [source_lines $points] \
        output [string tolower $output] load [format %.6g [expr {$load * 1e-15}]] \
        step [ps $step] stop [ps $available] start [ps [expr {$available - $step / 2.0}]]]]
    return $deck
}

# Drops what a source drives (inputs, supplies) and names holding # (branch
# currents, nodes inside a device model).
proc gw::char::state_nodes {context state} {
    set driven {vdd vss time}
    dict for {pin spec} [dict get $context spec pins] {
        if {[dict get $spec direction] eq "input"} { lappend driven [string tolower $pin] }
    }
    set nodes [dict create]
    dict for {name value} $state {
        if {$name in $driven || [string first # $name] >= 0} continue
        if {![gw::is_number $value]} {
            gw::fail STATE "the saved state gives node $name the value \"$value\""
        }
        dict set nodes $name $value
    }
    return $nodes
}

# Hold the saved nodes with .ic and no uic, so the operating point is still
# solved and the nodes inside the device models start consistent with them.
# With .nodeset instead, the operating point moved net 13 of DFFHQNx1 (M16 and
# M17), which no input drives, from 0.15 V to 0.67 V, and the setup_rising
# fall entry at 40 ps by 1.75 ps. The file is stored under its own hash.
proc gw::char::state_file {nodes} {
    set lines [lmap name [lsort [dict keys $nodes]] {
        format ".ic v(%s)=%.6g" $name [dict get $nodes $name]
    }]
    return [gw::deck::store states "[join $lines \n]\n"]
}

# state file still matching its hash
proc gw::char::verify_state_file {path what} {
    if {![file exists $path]} { gw::fail STATE "$what: the state file $path is missing" }
    set text [gw::read_text $path]
    if {[gw::deck::sha256 $text] ne [file rootname [file tail $path]]} {
        gw::fail STATE "$what: the state file $path does not hold the state it was written with"
    }
    foreach line [split [string trimright $text \n] \n] {
        if {![regexp {^\.ic v\([^()\s]+\)=(\S+)$} $line -> value] || ![gw::is_number $value]} {
            gw::fail STATE "$what: the state file $path holds the line \"$line\""
        }
    }
}

# Returns a dict of init, rail and file: the input levels the prefix leaves,
# the output's stored rail and the file of .ic lines. The prefix is the same
# for every point of a case, so it runs once per case and netlist.
proc gw::char::written_state {context case output load step what} {
    variable states

    # run the prefix once
    set deck [prefix_deck $context $case $output $load $step]
    set key [gw::deck::sha256 $deck]
    if {[info exists states($key)]} { return $states($key) }

    set values [gw::pool::simulate $deck {state}]
    if {[catch {dict size [dict get $values state]}]} {
        gw::fail STATE "$what: the saved state of the prefix is not a list of nodes and voltages"
    }

    # output on a rail
    set nodes [state_nodes $context [dict get $values state]]
    set output [string tolower $output]
    if {![dict exists $nodes $output]} { gw::fail STATE "$what: the saved state has no output node $output" }
    set vdd [dict get $context vdd]
    set level [dict get $nodes $output]
    set rail [expr {$level > $vdd / 2.0 ? 1 : 0}]
    if {[off_rail $context $level [expr {$rail * $vdd}]]} {
        gw::fail STATE "$what: the prefix leaves $output at [format %.4f $level] V, not at a rail"
    }

    # input levels after the prefix
    set init [dict create]
    dict for {pin value} [dict get $case init] {
        dict set init $pin [level_after [dict get $case init] [dict get $case prefix] $pin]
    }
    set states($key) [dict create init $init rail $rail file [state_file $nodes]]
    return $states($key)
}

# A probe starts at time zero with the full prefix or, where the case has a
# prefix and restart is on, from the saved state with its sources at the
# levels the prefix left. Returns the initial levels, the prefix events, the
# time the probe's edges may start, the extra deck line and the measurement
# that checks the start.
proc gw::char::probe_start {context case output load step what} {
    variable restart_lead
    if {![dict get $context restart] || [llength [dict get $case prefix]] == 0} {
        lassign [prefix $context $case $load] events available
        return [dict create init [dict get $case init] events $events available $available \
            include {} measures {} names {} rail "" what $what]
    }
    set state [written_state $context $case $output $load $step $what]
    set path [dict get $state file]
    verify_state_file $path $what
    set relative [string map [list $::gw::deck::build/ ../../] $path]
    set out [string tolower $output]
    return [dict create init [dict get $state init] events {} available $restart_lead \
        include ".include \"$relative\"" names {v0} \
        measures [list "meas tran v0 find v($out) at=0" {echo "gwres v0 $&v0"}] \
        rail [dict get $state rail] what $what]
}

# built is {deck names optional start}. A probe is the one run the pool
# repeats at half the step after "timestep too small", so it names its case.
proc gw::char::run_probe {context built {kind ""}} {
    lassign $built deck names optional start
    set values [gw::pool::simulate $deck $names $optional [dict get $start what] $kind]
    check_start $context $start $values
    return $values
}

# output on the stored rail
proc gw::char::check_start {context start values} {
    if {[dict get $start rail] eq ""} return
    set vdd [dict get $context vdd]
    set level [dict get $values v0]
    if {[off_rail $context $level [expr {[dict get $start rail] * $vdd}]]} {
        gw::fail STATE "[dict get $start what]: the operating point puts the output at [format %.4f $level] V, not at its stored rail of [expr {[dict get $start rail] * $vdd}] V"
    }
}
