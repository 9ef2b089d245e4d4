# kit cell netlists made ready for ngspice
namespace eval gw::netlist {
    variable min_resistance 0.05
    variable cache [dict create]
}

proc gw::netlist::kit_file {} {
    return [file join [gw::env_path PDK_ROOT] asap7 netlist asap7sc7p5t_28_R.sp]
}

# Joins continuation lines so that every card is one list element.
proc gw::netlist::cards {text} {
    set result {}
    foreach line [split $text \n] {
        if {[string index $line 0] eq "+"} {
            if {[llength $result] == 0} { gw::fail NETLIST "continuation line with nothing before it" }
            lset result end "[lindex $result end] [string range $line 1 end]"
        } else {
            lappend result $line
        }
    }
    return $result
}

# Picks the cell's subcircuit and its PM_ parasitic subcircuits out of the kit file.
proc gw::netlist::extract {path cell} {
    set text [gw::read_text $path]
    set start [string first "\n.subckt $cell " $text]
    if {$start < 0} { gw::fail NETLIST "no subcircuit $cell in $path" }
    set stop [string first "\n.ends" $text $start+1]
    if {$stop < 0} { gw::fail NETLIST "subcircuit $cell in $path has no .ends" }
    set body [string range $text $start+1 [expr {$stop + 5}]]

    set parasitic {}
    set prefix "\n.subckt PM_${cell}%"
    set from 0
    while {[set at [string first $prefix $text $from]] >= 0} {
        set end [string first "\n.ends" $text $at+1]
        if {$end < 0} { gw::fail NETLIST "parasitic subcircuit at offset $at of $path has no .ends" }
        lappend parasitic [string range $text $at+1 [expr {$end + 5}]]
        set from [expr {$end + 1}]
    }
    return [list $body $parasitic]
}

proc gw::netlist::words {card} {
    return [regexp -all -inline {\S+} $card]
}

proc gw::netlist::prepare_card {card} {
    variable min_resistance
    set first [string tolower [string index $card 0]]
    set words [words $card]
    if {$first eq "m"} {
        set kept {}
        foreach word $words {
            if {![regexp -nocase {^w=} $word]} { lappend kept $word }
        }
        return "N[join $kept { }]"
    }
    if {$first eq "r" && [llength $words] >= 4} {
        set value [lindex $words 3]
        if {[gw::is_number $value] && $value < $min_resistance} {
            lset words 3 $min_resistance
            return [join $words { }]
        }
    }
    return $card
}

# Union-find over the parasitic resistors, giving the electrical net of every node.
proc gw::netlist::find {parentVar node} {
    upvar 1 $parentVar parent
    if {![dict exists $parent $node]} { dict set parent $node $node; return $node }
    set root $node
    while {[dict get $parent $root] ne $root} { set root [dict get $parent $root] }
    while {[dict get $parent $node] ne $root} {
        set next [dict get $parent $node]
        dict set parent $node $root
        set node $next
    }
    return $root
}

proc gw::netlist::union {parentVar a b} {
    upvar 1 $parentVar parent
    set rootA [find parent $a]
    set rootB [find parent $b]
    if {$rootA ne $rootB} { dict set parent $rootB $rootA }
}

proc gw::netlist::prepare {cell {path ""}} {
    variable cache
    if {$path eq ""} { set path [kit_file] }
    if {[dict exists $cache $path $cell]} { return [dict get $cache $path $cell] }
    lassign [extract $path $cell] body parasitic

    # parasitic subcircuit definitions
    set definitions [dict create]
    set out {}
    foreach sub $parasitic {
        set sub_cards [cards $sub]
        set header [lindex $sub_cards 0]
        set name [lindex [words $header] 1]
        set ports [lrange [words $header] 2 end]
        set resistors {}
        lappend out $header
        foreach card [lrange $sub_cards 1 end] {
            if {[string tolower [string index $card 0]] eq "r"} {
                lappend resistors [lrange [words $card] 1 2]
            }
            lappend out [prepare_card $card]
        }
        dict set definitions $name [list $ports $resistors]
        lappend out ""
    }

    # the cell itself
    set body_cards [cards $body]
    set header [lindex $body_cards 0]
    set ports [lrange [words $header] 2 end]
    lappend out $header
    set parent [dict create]
    set devices [dict create]
    foreach card [lrange $body_cards 1 end] {
        set first [string tolower [string index $card 0]]
        if {$first eq "m"} {
            lassign [words $card] name drain gate source bulk model
            set nfin ""
            foreach word [words $card] {
                if {[regexp -nocase {^nfin=(.*)$} $word -> nfin]} break
            }
            set type [expr {[string match -nocase pmos* $model] ? "pmos" : "nmos"}]
            dict set devices $name [dict create type $type model $model nfin $nfin \
                nodes [dict create d $drain g $gate s $source b $bulk]]
        } elseif {$first eq "x"} {
            set subname [lindex [words $card] end]
            if {![dict exists $definitions $subname]} {
                gw::fail NETLIST "$cell instantiates $subname, which the kit file does not define"
            }
            lassign [dict get $definitions $subname] formal resistors
            set actual [lrange [words $card] 1 end-1]
            if {[llength $actual] != [llength $formal]} {
                gw::fail NETLIST "$cell: instance [lindex $card 0] has [llength $actual] nodes, $subname has [llength $formal] ports"
            }
            set instance [lindex [words $card] 0]
            set local [dict create]
            foreach f $formal a $actual { dict set local $f $a }
            foreach pair $resistors {
                set ends {}
                foreach node $pair {
                    if {[dict exists $local $node]} {
                        lappend ends [dict get $local $node]
                    } else {
                        lappend ends $instance/$node
                    }
                }
                union parent {*}$ends
            }
        }
        lappend out [prepare_card $card]
    }

    # name each net after a port where it has one
    set names [dict create]
    foreach port $ports { dict set names [find parent $port] $port }
    set nets [dict create]
    dict for {name device} $devices {
        foreach terminal {d g s b} {
            set node [dict get $device nodes $terminal]
            set root [find parent $node]
            if {[dict exists $names $root]} {
                set net [dict get $names $root]
            } else {
                set net $root
            }
            dict set devices $name nets $terminal $net
        }
    }

    set result [dict create cell $cell ports $ports devices $devices \
        text "* $cell from [file tail $path], prepared by gatewear\n[join $out \n]\n"]
    dict set cache $path $cell $result
    return $result
}

proc gw::netlist::supply_nets {prepared} {
    set ports [dict get $prepared ports]
    set power [lsearch -inline -nocase $ports VDD]
    set ground [lsearch -inline -nocase $ports VSS]
    if {$power eq "" || $ground eq ""} {
        gw::fail NETLIST "[dict get $prepared cell] has no VDD or VSS port"
    }
    return [list $power $ground]
}

# A PMOS is stacked when neither channel net is VDD and no NMOS joins the same
# two nets. The kit writes drain and source in no fixed order, and a PMOS whose
# channel nets an NMOS also joins is one half of a transmission gate.
proc gw::netlist::stacked_pmos {prepared} {
    lassign [supply_nets $prepared] power
    set devices [dict get $prepared devices]
    set nmos_pairs {}
    dict for {name device} $devices {
        if {[dict get $device type] eq "nmos"} {
            lappend nmos_pairs [lsort [list [dict get $device nets d] [dict get $device nets s]]]
        }
    }
    set stacked {}
    dict for {name device} $devices {
        if {[dict get $device type] ne "pmos"} continue
        set pair [lsort [list [dict get $device nets d] [dict get $device nets s]]]
        if {$power in $pair} continue
        if {$pair in $nmos_pairs} continue
        lappend stacked $name
    }
    return [lsort -dictionary $stacked]
}

proc gw::netlist::pmos {prepared} {
    set names {}
    dict for {name device} [dict get $prepared devices] {
        if {[dict get $device type] eq "pmos"} { lappend names $name }
    }
    return [lsort -dictionary $names]
}

# Aged netlist text: each PMOS gate moves to a node of its own, and a source
# in series from the old gate net raises that node by the device's shift, so
# the PMOS sees a |V_th| larger by exactly that much. NMOS lines are left as
# they are. shifts maps device name to volts and must name every PMOS.
proc gw::netlist::aged {prepared shifts} {
    set cell [dict get $prepared cell]
    set devices [dict get $prepared devices]
    set missing {}
    foreach name [pmos $prepared] {
        if {![dict exists $shifts $name]} { lappend missing $name }
    }
    if {[llength $missing]} { gw::fail NETLIST "$cell: no shift for PMOS [join $missing {, }]" }
    dict for {name value} $shifts {
        if {![dict exists $devices $name] || [dict get $devices $name type] ne "pmos"} {
            gw::fail NETLIST "$cell has no PMOS $name, but a shift is given for it"
        }
        if {![gw::is_number $value] || $value < 0} {
            gw::fail NETLIST "$cell/$name: the shift '$value' is not a number of volts at or above zero"
        }
    }

    set targets [pmos $prepared]
    set out {}
    set placed {}
    foreach line [split [dict get $prepared text] \n] {
        set words [words $line]
        set name [string range [lindex $words 0] 1 end]
        set index [lsearch -exact $targets $name]
        if {[string index $line 0] ne "N" || $index < 0} {
            lappend out $line
            continue
        }
        set value [dict get $shifts $name]
        set gate [lindex $words 2]
        lset words 2 ${name}_gate_aged
        lappend out [join $words { }] [format "Vnbti_%s %s_gate_aged %s DC %.6e" $name $name $gate $value]
        lappend placed $name
    }
    if {[llength $placed] != [dict size $shifts]} {
        gw::fail NETLIST "$cell: [llength $placed] gate sources placed for [dict size $shifts] shifts"
    }
    set text [join $out \n]
    return "* $cell with an NBTI gate source on every PMOS, aged by gatewear\n$text"
}
