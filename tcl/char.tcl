# characterisation: the cell context, kit indexes and the chains of runs of a cell
namespace eval gw::char {
    variable aux_slew 10.0
    variable settle_quiet 40.0
    variable settle_output 120.0
}

# 1 when a cell template has a constraint or pulse table.
proc gw::char::has_cases {spec} {
    expr {[llength [dict get $spec constraints]] + [llength [dict get $spec pulses]] > 0}
}

# With shifts (PMOS name to volts) every deck of the context runs on the aged
# netlist instead of the prepared kit netlist.
proc gw::char::context {cell corner {shifts {}} {part {}}} {
    set spec [gw::cell::load $cell]
    if {[llength $part]} { set spec [part_spec $spec $part] }
    set library [gw::kit::library_file $corner [dict get $spec family]]
    set header [gw::kit::read_header $library]
    set prepared [gw::netlist::prepare $cell]
    set file [gw::deck::store netlists [dict get $prepared text]]
    set vdd [dict get $header nom_voltage]
    set temp [dict get $header nom_temperature]
    set tables [gw::kit::cell_indexes $library $cell]
    set lef [file join [gw::env_path FLOW_HOME] platforms asap7 lef asap7sc7p5t_28_R_1x_220121a.lef]
    check_template $spec [gw::kit::cell_pins $library $cell] $prepared
    set context [dict create cell $cell corner [gw::corner_name $corner] spec $spec \
        library $library header $header prepared $prepared netlist_file $file \
        vdd $vdd temp $temp tables $tables area [gw::kit::lef_area $lef $cell] shifts {} restart 1 \
        part $part]
    if {[dict size $shifts]} { set context [aged_context $context $shifts] }
    return $context
}

# Side state of a template arc, constraint or pulse, empty when it has none.
proc gw::char::when_of {spec} {
    expr {[dict exists $spec when] ? [dict get $spec when] : ""}
}

# Name of a template table as a cell list names it in a part.
proc gw::char::table_name {kind spec {edge ""}} {
    switch -- $kind {
        delay {
            set name "[dict get $spec related_pin] to [dict get $spec pin]"
            if {[when_of $spec] ne ""} { append name " when [when_of $spec]" }
            return $name
        }
        constraint {
            set name "[dict get $spec type] $edge"
            if {[when_of $spec] ne ""} { append name " when [when_of $spec]" }
            return $name
        }
        pulse { return "min_pulse_width $edge when [dict get $spec when]" }
    }
}

# The template cut down to the tables of a part. Input capacitance stays,
# because every input pin needs it.
proc gw::char::part_spec {spec part} {
    set kept {}
    set delays {}
    foreach arc [dict get $spec delays] {
        set name [table_name delay $arc]
        if {$name in $part} { lappend delays $arc; lappend kept $name }
    }
    foreach kind {constraint pulse} {
        set entries {}
        foreach entry [dict get $spec ${kind}s] {
            foreach edge {rise fall} {
                if {![dict exists $entry $edge]} continue
                set name [table_name $kind $entry $edge]
                if {$name in $part} { lappend kept $name } else { dict unset entry $edge }
            }
            if {[dict exists $entry rise] || [dict exists $entry fall]} { lappend entries $entry }
        }
        dict set spec ${kind}s $entries
    }
    dict set spec delays $delays
    foreach name $part {
        if {$name ni $kept} { gw::fail CELL "[dict get $spec name]: the part names the table '$name', which the template does not have" }
    }
    return $spec
}

# The same cell on its aged netlist, with shifts mapping every PMOS to volts.
proc gw::char::aged_context {context shifts} {
    set text [gw::netlist::aged [dict get $context prepared] $shifts]
    dict set context netlist_file [gw::deck::store netlists $text]
    dict set context shifts $shifts
    return $context
}

# The template must name the same pins as the kit's Liberty and netlist.
proc gw::char::check_template {spec kit_pins prepared} {
    set ours [lsort [dict keys [dict get $spec pins]]]
    set theirs [lsort [dict keys $kit_pins]]
    if {$ours ne $theirs} {
        gw::fail CELL "[dict get $spec name]: template pins $ours, kit Liberty pins $theirs"
    }
    set ports [lsort [lsearch -all -inline -not -regexp [dict get $prepared ports] {^(VDD|VSS)$}]]
    set external {}
    foreach pin $ours {
        if {[dict get $spec pins $pin direction] ne "internal"} { lappend external $pin }
    }
    if {$external ne $ports} {
        gw::fail CELL "[dict get $spec name]: template pins $external, netlist ports $ports"
    }
    set node [dict get $spec latch_node]
    if {$node ne "" && $node ni [device_nodes $prepared]} {
        gw::fail CELL "[dict get $spec name]: the latch node $node is not a node of the prepared netlist"
    }
}

# Every device terminal node of the prepared cell, as the netlist names it.
proc gw::char::device_nodes {prepared} {
    set nodes {}
    dict for {name device} [dict get $prepared devices] {
        lappend nodes {*}[dict values [dict get $device nodes]]
    }
    return [lsort -unique $nodes]
}

proc gw::char::threshold {context name} {
    return [format %.6g [expr {[dict get $context header $name] / 100.0 * [dict get $context vdd]}]]
}

# Kit index of one table of the cell, found by pin, related pin, type and when.
proc gw::char::kit_index {context pin related type table {when ""}} {
    foreach entry [dict get $context tables] {
        if {[dict get $entry pin] eq $pin && [dict get $entry related_pin] eq $related
            && [dict get $entry timing_type] eq $type && [dict get $entry table] eq $table
            && [gw::cell::same_condition [string map {"\"" ""} [dict get $entry when]] $when]} {
            return [list [dict get $entry index_1] [dict get $entry index_2]]
        }
    }
    gw::fail KIT "[dict get $context cell]: the kit has no $table table for $pin from $related ($type[expr {$when ne "" ? ", when $when" : ""}])"
}

# Smallest load of the output's delay tables, used for constraint and capacitance runs.
proc gw::char::small_load {context output} {
    foreach entry [dict get $context tables] {
        if {[dict get $entry pin] eq $output && [dict get $entry table] eq "cell_rise"} {
            return [lindex [dict get $entry index_2] 0]
        }
    }
    gw::fail KIT "[dict get $context cell]: the kit has no delay table for $output"
}

proc gw::char::settle {context load} {
    variable settle_output
    return [expr {$settle_output + [dict get $context spec settle] * $load}]
}

# Every independent chain of runs of one cell, as dicts with the kind, the
# key its result is stored under, a label, and what the chain needs.
proc gw::char::parts {context} {
    set cell [dict get $context cell]
    set parts {}
    set number -1
    foreach arc [dict get $context spec delays] {
        incr number
        lappend parts [dict create kind delay key $cell,delay,$number arc $arc label [table_name delay $arc]]
    }
    set number -1
    foreach spec [dict get $context spec constraints] {
        incr number
        foreach edge {rise fall} {
            if {![dict exists $spec $edge]} continue
            lassign [kit_index $context [dict get $spec pin] [dict get $spec related_pin] \
                [dict get $spec type] ${edge}_constraint [when_of $spec]] data_slews clock_slews
            set index -1
            foreach case [dict get $spec $edge] {
                incr index
                lappend parts [dict create kind constraint key $cell,constraint,$number,$edge,$index \
                    label "[table_name constraint $spec $edge] [dict get $case test]" spec $spec edge $edge \
                    case $case data_slews $data_slews clock_slews $clock_slews]
            }
        }
    }
    set number -1
    foreach spec [dict get $context spec pulses] {
        incr number
        foreach edge {rise fall} {
            if {![dict exists $spec $edge]} continue
            set pin [dict get $spec pin]
            lassign [kit_index $context $pin $pin min_pulse_width ${edge}_constraint [dict get $spec when]] slews
            lappend parts [dict create kind pulse key $cell,pulse,$number,$edge spec $spec edge $edge \
                slews $slews label [table_name pulse $spec $edge]]
        }
    }
    foreach pin [dict keys [dict get $context spec capacitance]] {
        lappend parts [dict create kind capacitance key $cell,capacitance,$pin pin $pin label "capacitance of $pin"]
    }
    return $parts
}

# Spawns every chain of runs of one cell. Results land in
# ::gw::char::results, keyed by cell and part.
proc gw::char::spawn_cell {context} {
    foreach part [parts $context] {
        dict with part {
            switch -- $kind {
                delay { set script [list gw::char::delay_arc $context $arc] }
                constraint {
                    set script [list gw::char::constraint_table $context $spec $edge $case $data_slews $clock_slews]
                }
                pulse { set script [list gw::char::pulse_table $context $spec $edge $slews] }
                capacitance { set script [list gw::char::capacitance $context $pin] }
            }
        }
        gw::pool::spawn "[dict get $context cell] [dict get $part label]" \
            [list gw::char::store results [dict get $part key] $script]
    }
}

proc gw::char::store {arrayName key command} {
    set value [uplevel #0 $command]
    set ::gw::char::${arrayName}($key) $value
}

# gatewear char: every cell of the list at one corner into OUT/CORNER, one
# Liberty file a cell and the merged libraries of the cells written
proc gw::char::command {options command} {
    set corner [gw::corner_name [dict get $options corner]]
    set cells [gw::cell::read_parts [dict get $options cells]]
    set folder [file join [dict get $options out] $corner]
    gw::deck::init [dict get $options build] $corner

    # every input is read before the first run
    set contexts {}
    dict for {cell part} $cells {
        set context [context $cell $corner {} $part]
        gw::say "$cell: kit header and table indexes from [dict get $context library]"
        lappend contexts $context
    }

    # runs
    gw::pool::start [dict get $options build] [gw::jobs_option [dict get $options jobs]]
    set started [clock seconds]
    foreach context $contexts { spawn_cell $context }
    set errors [gw::pool::drain]
    gw::pool::progress 1

    # cell files and merged libraries
    set written {}
    set failed {}
    foreach context $contexts {
        set cell [dict get $context cell]
        set mine [lsearch -all -inline -index 0 -glob $errors "$cell *"]
        if {[llength $mine]} {
            foreach error $mine { gw::say "failed: [lindex $error 0]: [lindex $error 1]" }
            lappend failed $cell
            continue
        }
        write_cell $folder $context [assemble $context] gatewear_${corner}_$cell $command
        lappend written $cell
    }
    if {[llength $written]} { merge $folder $corner gatewear_$corner $written }
    set counts [gw::pool::counts]
    gw::pool::stop
    gw::say [format "char %s: %d of %d cells written to %s, %d runs done, %d cached, %d failed, %d s" \
        $corner [llength $written] [dict size $cells] $folder [dict get $counts done] \
        [dict get $counts cached] [dict get $counts failed] [expr {[clock seconds] - $started}]]
    return [expr {[llength $failed] ? 1 : 0}]
}
