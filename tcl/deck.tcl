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

# stimulus: source waveforms and the placing of input steps in time
namespace eval gw::char {}

# Places a sequence of single-pin steps in time. A step is {PIN VALUE ?OUT ?EDGE??}.
# A step with an output edge is measured and driven at the slew under test, the
# others at the auxiliary slew. A step that names an output waits for it to
# settle under the load. Returns {events end measured}.
proc gw::char::schedule {context steps slew load {start 20.0}} {
    variable aux_slew
    set time $start
    set events {}
    set measured {}
    foreach step $steps {
        lassign $step pin value out edge
        set step_slew [expr {$edge ne "" ? $slew : $aux_slew}]
        set shape [gw::deck::ramp $context $step_slew rise]
        set half [gw::deck::half_time $shape]
        set length [lindex $shape end 0]
        set t50 [expr {$time + $half}]
        lappend events [list $pin $t50 $value $step_slew]
        if {$edge ne ""} {
            lappend measured [list $pin $value $out $edge $time]
        }
        set wait [expr {$out ne "" ? [settle $context $load] : $::gw::char::settle_quiet}]
        set time [expr {$time + $length + $wait}]
    }
    return [list $events $time $measured]
}

# Source point lists, one per input pin, from the initial values and events.
proc gw::char::sources {context init events} {
    set result [dict create]
    dict for {pin initial} $init {
        set mine {}
        foreach event $events {
            lassign $event name t50 value slew
            if {$name eq $pin} { lappend mine [list $t50 $value $slew] }
        }
        dict set result $pin [gw::char::wave $context $initial $mine]
    }
    return $result
}

# Input waveform as a superposition of the kit's driver ramps, so that the two
# edges of a narrow pulse may overlap as they do at a slow slew.
proc gw::char::wave {context initial events} {
    set vdd [dict get $context vdd]
    set level $initial
    set ramps {}
    foreach event [lsort -real -index 0 $events] {
        lassign $event t50 value slew
        if {$value == $level} continue
        set edge [expr {$value ? "rise" : "fall"}]
        set shape [gw::deck::ramp $context $slew $edge]
        set begin [expr {$t50 - [gw::deck::half_time $shape]}]
        lappend ramps [list $begin [expr {$value ? 1 : -1}] $shape]
        set level $value
    }
    set times [list 0.0]
    foreach ramp $ramps {
        lassign $ramp begin sign shape
        foreach point $shape { lappend times [expr {$begin + [lindex $point 0]}] }
    }
    set points {}
    set previous -1.0
    foreach time [lsort -real -unique $times] {
        if {$time - $previous < 1e-4} continue
        set fraction [expr {$initial ? 1.0 : 0.0}]
        foreach ramp $ramps {
            lassign $ramp begin sign shape
            set fraction [expr {$fraction + $sign * [shape_at $shape [expr {$time - $begin}]]}]
        }
        lappend points [format %.7g [expr {$time * 1e-12}]] [format %.6g [expr {$fraction * $vdd}]]
        set previous $time
    }
    return $points
}

proc gw::char::shape_at {shape time} {
    if {$time <= 0} { return 0.0 }
    set last [lindex $shape end]
    if {$time >= [lindex $last 0]} { return [lindex $last 1] }
    set previous [lindex $shape 0]
    foreach point [lrange $shape 1 end] {
        if {$time <= [lindex $point 0]} {
            lassign $previous t0 f0
            lassign $point t1 f1
            return [expr {$f0 + ($f1 - $f0) * ($time - $t0) / ($t1 - $t0)}]
        }
        set previous $point
    }
}

proc gw::char::source_lines {points} {
    set lines {}
    dict for {pin values} $points {
        set name [string tolower $pin]
        lappend lines "v$name $name 0 pwl($values)"
    }
    return [join $lines \n]
}

proc gw::char::alter_lines {points} {
    set lines {}
    dict for {pin values} $points {
        lappend lines "alter @v[string tolower $pin]\[pwl\] = \[ $values \]"
    }
    return [join $lines \n]
}

proc gw::char::ps {value} { return [format %.6gp $value] }

proc gw::char::crossing {context pin value} {
    set edge [expr {$value ? "rise" : "fall"}]
    return [list [threshold $context input_threshold_pct_$edge] $edge]
}

proc gw::char::level_after {init steps pin} {
    set level [dict get $init $pin]
    foreach step $steps {
        if {[lindex $step 0] eq $pin} { set level [lindex $step 1] }
    }
    return $level
}

# Prefix steps are placed as in a delay deck: a step that names the output
# waits for it to settle under the load.
proc gw::char::prefix {context case load} {
    lassign [schedule $context [dict get $case prefix] 0 $load] events end
    return [list $events $end]
}

proc gw::char::ramp_parts {context slew} {
    set shape [gw::deck::ramp $context $slew rise]
    set half [gw::deck::half_time $shape]
    return [list $half [expr {[lindex $shape end 0] - $half}]]
}

# Deck with one transient, from templates/constraint.sp.
proc gw::char::single_run {context title points output load step end lines {include ""} {stops {}} {resume {}}} {
    set sources [source_lines $points]
    if {$include ne ""} { append sources \n$include }
    return [gw::deck::fill [gw::deck::template constraint] [dict create \
        head [gw::deck::head $title $context] sources $sources \
        output $output load [format %.6g [expr {$load * 1e-15}]] \
        stops [join [lmap line $stops {string cat $line \n}] {}] \
        resume [join [lmap line $resume {string cat $line \n}] {}] \
        step [ps $step] stop [ps $end] measures [join $lines \n]]]
}
