# gatewear package loader
package require Tcl 8.6
namespace eval gw {
    variable root [file dirname [file dirname [file normalize [info script]]]]
}
foreach module {util kit netlist table search deck pool cell char delay constraint gate pulse restart result
        library liberty check nbti stress shifts stress_report age age_report fit fit_report dcalc derate derate_sdc stats compare} {
    source [file join [file dirname [info script]] $module.tcl]
}
package provide gatewear 0.1
