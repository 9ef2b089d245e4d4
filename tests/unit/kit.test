package require tcltest 2
namespace import tcltest::*
set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path [file join $root tcl]
package require gatewear

set cases [file join $root tests cases kit]
# The kit is required: without it these tests fail rather than skip.
set tt [gw::kit::library_file TT]
set header [gw::kit::read_header $tt]
set lef [file join $::env(FLOW_HOME) platforms asap7 lef asap7sc7p5t_28_R_1x_220121a.lef]

# Time of a ramp at a normalized voltage, interpolated between its points.
proc kit_at {ramp fraction} {
    foreach pair $ramp {
        lassign $pair t v
        if {$v >= $fraction} {
            if {![info exists t0] || $v == $v0} { return $t }
            return [expr {$t0 + ($t - $t0) * ($fraction - $v0) / ($v - $v0)}]
        }
        lassign $pair t0 v0
    }
}
proc kit_swing {ramp} { format %.6g [expr {[kit_at $ramp 0.9] - [kit_at $ramp 0.1]}] }

# Index_2 (load or related slew) ends of a cell's tables, keyed by table kind.
proc kit_index_ends {cell} {
    set out {}
    foreach t [gw::kit::cell_indexes $::tt $cell] {
        dict set out [dict get $t table] [llength [dict get $t index_1]]x[lindex [dict get $t index_2] end]
    }
    return $out
}

test kit-header-units {TT header units and thresholds} -body {
    lmap key {time_unit capacitive_load_unit voltage_unit input_threshold_pct_rise
        output_threshold_pct_fall slew_lower_threshold_pct_rise slew_upper_threshold_pct_fall} {
        dict get $header $key
    }
} -result {1ps {1 ff} 1V 50 50 10 90}

test kit-header-corners {nominal voltage and temperature at each corner} -body {
    lmap corner {TT ss ff} {
        set h [gw::kit::read_header [gw::kit::library_file $corner]]
        list [dict get $h nom_voltage] [dict get $h nom_temperature]
    }
} -result {{0.7 25} {0.63 100} {0.77 0}}

test kit-header-templates {7x7 templates have 7 points on each index} -body {
    lmap name {constraint_template_7x7 delay_template_7x7} {
        set t [dict get $header templates $name]
        list [llength [dict get $t index_1]] [llength [dict get $t index_2]]
    }
} -result {{7 7} {7 7}}

test kit-header-gz {gzipped INVBUF header reads through zcat} -body {
    dict get [gw::kit::read_header [gw::kit::library_file tt INVBUF]] time_unit
} -result 1ps

test kit-library-file-nokit {unknown corner names it} -body {
    gw::kit::library_file nokit
} -returnCodes error -match glob -result {*'nokit'*}

test kit-fixture-good {hand-made header parses and stops at its cell} -body {
    set h [gw::kit::read_header [file join $cases good_header.lib]]
    list [dict get $h library] [dict get $h voltage_map] [dict get $h operating_conditions] \
        [lmap w [dict get $h driver_waveforms] {dict get $w name}] [lindex [dict get $h groups] 0 end end]
} -result {tiny_lib {{VDD 0.5} {VSS 0}} {typ_0P5V_30C {process 1 temperature 30 voltage 0.5}} {{} tiny:rise} {group normalized_driver_waveform ramp_template {{attr driver_waveform_name {"tiny:rise"}} {complex index_1 {{"10, 20"}}} {complex index_2 {{"0, 0.1, 0.9, 1"}}} {complex values {{"0, 2, 12, 13"} {"0, 4, 24, 26"}}}}}}

test kit-fixture-garbled {garbled header line fails naming file and line} -body {
    gw::kit::read_header [file join $cases garbled_header.lib]
} -returnCodes error -match glob -result {*garbled_header.lib:9: cannot parse line: time_unit "1ps";}

test kit-fixture-unterminated {unterminated group fails naming it} -body {
    gw::kit::read_header [file join $cases unterminated_group.lib]
} -returnCodes error -match glob -result {*unterminated_group.lib:4: group lu_table_template is not closed}

test kit-cell-dhl {DHLx2 loads end at 92.16 and constraints are 7x7} -body {
    kit_index_ends DHLx2_ASAP7_75t_R
} -result {cell_rise 7x92.16 rise_transition 7x92.16 cell_fall 7x92.16 fall_transition 7x92.16 rise_constraint 7x320 fall_constraint 7x320}

test kit-cell-dff {DFFHQNx1 loads end at 46.08} -body {
    dict get [kit_index_ends DFFHQNx1_ASAP7_75t_R] cell_rise
} -result 7x46.08

test kit-cell-pins {DHLx2 pins: clock and output max_capacitance} -body {
    gw::kit::cell_pins $tt DHLx2_ASAP7_75t_R
} -result {Q {direction output clock 0 max_capacitance 92.16} CLK {direction input clock 1 max_capacitance {}} D {direction input clock 0 max_capacitance {}}}

test kit-cell-missing {missing cell fails naming it} -body {
    gw::kit::cell_indexes $tt NOCELLx1_nokit
} -returnCodes error -match glob -result {no cell NOCELLx1_nokit in *}

test kit-lef-area {LEF areas of DFFHQNx1 and DHLx2} -body {
    lmap {cell area} {DFFHQNx1_ASAP7_75t_R 0.2916 DHLx2_ASAP7_75t_R 0.23328} {
        expr {abs([gw::kit::lef_area $lef $cell] - $area) < 1e-9}
    }
} -result {1 1}

test kit-lef-missing {missing macro fails naming it} -body {
    gw::kit::lef_area $lef NOCELLx1_nokit
} -returnCodes error -match glob -result {no macro NOCELLx1_nokit in *}

test kit-ramp-slews {10-90 time of the driver ramp equals the slew} -body {
    lmap slew {5 20 7} { kit_swing [gw::kit::driver_ramp $header $slew rise] }
} -result {5 20 7}

test kit-ramp-edge {edge picks the named waveform, else the default} -body {
    set h [gw::kit::read_header [file join $cases good_header.lib]]
    lmap edge {rise fall} { lindex [gw::kit::driver_ramp $h 15 $edge] 1 }
} -result {{3.0 0.1} {1.5 0.1}}

cleanupTests
