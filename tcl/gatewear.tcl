# gatewear package loader
package require Tcl 8.6
namespace eval gw {
    variable root [file dirname [file dirname [file normalize [info script]]]]
}
foreach module {util kit netlist table search deck pool cell char liberty check nbti stress age fit derate} {
    set path [file join [file dirname [info script]] $module.tcl]
    if {[file exists $path]} { source $path }
}
package provide gatewear 0.1
