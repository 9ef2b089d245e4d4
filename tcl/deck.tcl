# deck templates, stimulus and content-addressed files
package require sha256

namespace eval gw::deck {
    variable build ""
    variable stamp ""
}

proc gw::deck::sha256 {text} {
    return [sha2::sha256 -hex -- $text]
}

proc gw::deck::sha256_file {path} {
    if {![file readable $path]} { gw::fail FILE "cannot read $path" }
    return [lindex [exec sha256sum $path] 0]
}

proc gw::deck::init {build_dir corner} {
    variable build
    variable stamp
    set build [file normalize $build_dir]
    set model [model_file $corner]
    set osdi [osdi_file]
    set stamp "* model sha256 [sha256_file $model] osdi sha256 [sha256_file $osdi]"
}

proc gw::deck::model_file {corner} {
    set name 7nm_[string toupper [gw::corner_name $corner]].pm
    return [file join [gw::env_path PDK_ROOT] asap7 models ngspice $name]
}

proc gw::deck::osdi_file {} {
    return [file join [gw::env_path PDK_ROOT] asap7 models osdi bsimcmg.osdi]
}

# Stores text under its own hash, so a deck that includes it names its content.
proc gw::deck::store {kind text {suffix .sp}} {
    variable build
    set path [file join $build $kind [sha256 $text]$suffix]
    if {![file exists $path]} { gw::write_text $path $text }
    return $path
}

proc gw::deck::template {name} {
    return [gw::read_text [file join $::gw::root templates $name.sp]]
}

# Fills {name} placeholders. A placeholder left without a value is an error.
proc gw::deck::fill {text values} {
    set map {}
    dict for {key value} $values { lappend map "\{$key\}" $value }
    set filled [string map $map $text]
    if {[regexp {\{([a-z_][a-z0-9_]*)\}} $filled -> missing]} {
        gw::fail DECK "deck template has no value for \{$missing\}"
    }
    return $filled
}

# Deck head shared by every analysis: title, hashes, models, supplies and the cell.
proc gw::deck::head {title context} {
    variable stamp
    variable build
    set netlist [dict get $context netlist_file]
    set relative [string map [list $build/ ../../] $netlist]
    set prepared [dict get $context prepared]
    set ports [string tolower [dict get $prepared ports]]
    return [fill [template head] [dict create \
        title $title stamp $stamp model [model_file [dict get $context corner]] \
        netlist $relative temp [dict get $context temp] vdd [dict get $context vdd] \
        ports $ports cell [dict get $prepared cell]]]
}

# Ramp shape of the kit's driver waveform for one edge, as {time fraction} pairs.
proc gw::deck::ramp {context slew edge} {
    return [gw::kit::driver_ramp [dict get $context header] $slew $edge]
}

proc gw::deck::half_time {ramp} {
    foreach {point} $ramp {
        lassign $point time fraction
        if {[info exists last] && $fraction >= 0.5} {
            lassign $last t0 f0
            return [expr {$t0 + ($time - $t0) * (0.5 - $f0) / ($fraction - $f0)}]
        }
        set last $point
    }
    gw::fail DECK "driver waveform never reaches half swing"
}

proc gw::deck::ramp_length {context slew} {
    return [lindex [ramp $context $slew rise] end 0]
}
