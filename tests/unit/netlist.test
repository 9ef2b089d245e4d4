package require tcltest 2
namespace import tcltest::*
set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path [file join $root tcl]
package require gatewear

set tiny [file join $root tests cases netlist tiny.sp]

# device names of one subcircuit, read straight from the file
proc subckt_devices {path cell} {
    set inside 0
    set names {}
    foreach line [split [gw::read_text $path] \n] {
        if {[string match ".subckt $cell *" $line]} { set inside 1; continue }
        if {!$inside} continue
        if {[string match .ends* $line]} break
        if {[regexp {^[Mm](\S+)} $line -> name]} { lappend names M$name }
    }
    return [lsort -dictionary $names]
}

# r cards whose value is not a number of at least 0.05 ohm
proc low_resistors {text} {
    set bad {}
    foreach line [split $text \n] {
        if {![string match -nocase r* $line]} continue
        set value [lindex [regexp -all -inline {\S+} $line] 3]
        if {![string is double -strict $value] || $value < 0.05} { lappend bad $line }
    }
    return $bad
}

test netlist-dhl-stacked {DHLx2 stacked PMOS are M12 and M13} -body {
    gw::netlist::stacked_pmos [gw::netlist::prepare DHLx2_ASAP7_75t_R]
} -result {M12 M13}

test netlist-dff-pmos-count {DFFHQNx1 has 12 PMOS} -body {
    llength [gw::netlist::pmos [gw::netlist::prepare DFFHQNx1_ASAP7_75t_R]]
} -result 12

test netlist-dff-transmission-gate {DFFHQNx1 M19 shares its channel nets with an NMOS and is not stacked} -body {
    set prepared [gw::netlist::prepare DFFHQNx1_ASAP7_75t_R]
    set nets [dict get $prepared devices M19 nets]
    set pair [lsort [list [dict get $nets d] [dict get $nets s]]]
    set partners {}
    dict for {name device} [dict get $prepared devices] {
        if {[dict get $device type] eq "nmos"
                && [lsort [list [dict get $device nets d] [dict get $device nets s]]] eq $pair} {
            lappend partners $name
        }
    }
    list [expr {[llength $partners] > 0}] [expr {"M19" in [gw::netlist::stacked_pmos $prepared]}]
} -result {1 0}

foreach cell {DHLx2_ASAP7_75t_R DFFHQNx1_ASAP7_75t_R} {
    test netlist-text-devices-$cell "$cell device lines start with N and carry no W=" -body {
        set text [dict get [gw::netlist::prepare $cell] text]
        set found {}
        foreach line [split $text \n] {
            if {[regexp {^[Mm]} $line]} { lappend found "unrenamed: $line" }
            if {[regexp -nocase {(^|\s)w=} $line]} { lappend found "width: $line" }
        }
        set found
    } -result {}

    test netlist-text-resistors-$cell "$cell has no resistor below 0.05 ohm" -body {
        low_resistors [dict get [gw::netlist::prepare $cell] text]
    } -result {}

    test netlist-all-devices-$cell "$cell keeps every M device of the kit subcircuit" -body {
        set prepared [gw::netlist::prepare $cell]
        set expected [subckt_devices [gw::netlist::kit_file] $cell]
        set renamed {}
        foreach line [split [dict get $prepared text] \n] {
            if {[regexp {^N(M\S+)} $line -> name]} { lappend renamed $name }
        }
        list [expr {[llength $expected] > 0}] \
            [expr {[lsort -dictionary [dict keys [dict get $prepared devices]]] eq $expected}] \
            [expr {[lsort -dictionary $renamed] eq $expected}]
    } -result {1 1 1}
}

test netlist-missing-kit {a cell the kit netlist lacks fails naming it} -body {
    gw::netlist::prepare nokit_cell
} -returnCodes error -match glob -result {*nokit_cell*}

test netlist-missing-tiny {a cell the fixture lacks fails naming it} -body {
    gw::netlist::prepare nokit_cell $tiny
} -returnCodes error -match glob -result "no subcircuit nokit_cell in $tiny"

test netlist-tiny-resistor {1e-5 ohm resistor is raised to 0.05 ohm} -body {
    set text [dict get [gw::netlist::prepare tiny_cell $tiny] text]
    list [llength [low_resistors $text]] [lsearch -inline -all -glob [split $text \n] "r1 1 4 *"]
} -result {0 {{r1 1 4 0.05 $w=1.3e-08 $l=1e-09 $layer=M1}}}

test netlist-tiny-device-lines {tiny device lines are renamed and lose W=} -body {
    set text [dict get [gw::netlist::prepare tiny_cell $tiny] text]
    lsearch -inline -all -regexp [split $text \n] {^N}
} -result {{NM0 N_M0_d N_M0_g VSS VSS nmos_rvt L=2e-08 nfin=1 $X=0.071 $Y=0.027} {NM1 N_M1_d B VSS VSS nmos_rvt L=2e-08 nfin=1 $X=0.125 $Y=0.027} {NM2 mid N_M2_g VDD VDD pmos_rvt L=2e-08 nfin=1 $X=0.071 $Y=0.216} {NM3 N_M3_d B mid VDD pmos_rvt L=2e-08 nfin=1 $X=0.125 $Y=0.216}}

test netlist-tiny-nets {device nodes joined through parasitics take the port name} -body {
    set devices [dict get [gw::netlist::prepare tiny_cell $tiny] devices]
    lmap name {M0 M1 M2 M3} { dict get $devices $name nets }
} -result {{d Y g A s VSS b VSS} {d Y g B s VSS b VSS} {d mid g A s VDD b VDD} {d Y g B s mid b VDD}}

test netlist-tiny-stacked {tiny NOR has one stacked PMOS} -body {
    set prepared [gw::netlist::prepare tiny_cell $tiny]
    list [gw::netlist::pmos $prepared] [gw::netlist::stacked_pmos $prepared]
} -result {{M2 M3} M3}

test netlist-undefined-parasitic {an undefined PM_ subcircuit fails naming it} -body {
    gw::netlist::prepare broken_cell $tiny
} -returnCodes error -result {broken_cell instantiates PM_broken_cell%A, which the kit file does not define}

cleanupTests
