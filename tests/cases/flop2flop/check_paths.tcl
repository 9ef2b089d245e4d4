#!/usr/bin/env tclsh
# Path checks on one design: the OpenSTA arrival at capture/D against an
# ngspice run of the whole path, fresh and aged, and the derate bound with the
# derates over whole tables and with those restricted to the design, split so
# that the path allowance is not charged twice: the derated fresh arrival is
# not below the aged OpenSTA arrival, and derated over fresh in OpenSTA is at
# least aged over fresh in ngspice.
#
# tclsh check_paths.tcl ?-design f2f|mixed|chain? ?-fresh DIR? ?-aged DIR? ?-sdc FILE? ?-cells FILE?

set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname [file dirname $here]]]
lappend auto_path [file join $root tcl]
package require gatewear
source [file join $root tests cases hand_deck.tcl]
source [file join $here sta_warnings.tcl]
cd $root

set limit_pct 10.0
set options [hand_options "path check" [dict create -design f2f -fresh lib/fresh -aged lib/aged10y \
    -sdc lib/age10y.sdc -cells cells/sample.txt] $argv]
proc stop {message} { hand_stop "path check" $message }

foreach tool {sta ngspice} {
    if {[auto_execok $tool] eq ""} { stop "$tool is not on PATH" }
}

# designs
# The mixed and chain designs put the kit's gates after our flops, with the
# kit's Liberty read in place, and the netlists of those gates stay fresh in
# the aged run.
set fresh [file join [dict get $options -fresh] tt]
set aged [file join [dict get $options -aged] tt]
set sdc [dict get $options -sdc]
set path_sdc [file rootname $sdc]_path[file extension $sdc]
gw::deck::init build tt
set kit {}
switch -- [dict get $options -design] {
    f2f {
        set cells {DFFHQNx1_ASAP7_75t_R INVx1_ASAP7_75t_R NOR2xp33_ASAP7_75t_R}
        set design [dict create top f2f \
            fresh [list $fresh/gatewear_tt.lib $fresh/gatewear_path_tt.lib] \
            aged [list $aged/gatewear_tt.lib $aged/gatewear_path_tt.lib] \
            sdc [list $sdc $path_sdc] \
            netlists [dict create fresh [dict create cells.inc $cells] \
                aged [dict create cells.inc [lmap cell $cells {file join build aged tt $cell.sp}]]]]
    }
    mixed - chain {
        set families [dict get {mixed INVBUF chain {INVBUF SIMPLE}} [dict get $options -design]]
        set kit [lmap family $families {gw::kit::library_file tt $family}]
        set gates [dict get {mixed {INVx1_ASAP7_75t_R BUFx2_ASAP7_75t_R}
            chain {NAND2xp33_ASAP7_75t_R INVx1_ASAP7_75t_R NOR2xp33_ASAP7_75t_R}} [dict get $options -design]]
        set design [dict create top [dict get $options -design] \
            fresh [concat $fresh/gatewear_tt.lib $kit] \
            aged [concat $aged/gatewear_tt.lib $kit] \
            sdc [list $sdc] \
            netlists [dict create fresh [dict create flops.inc DFFHQNx1_ASAP7_75t_R gates.inc $gates] \
                aged [dict create flops.inc build/aged/tt/DFFHQNx1_ASAP7_75t_R.sp gates.inc $gates]]]
    }
    default { stop "no design [dict get $options -design]: f2f, mixed or chain" }
}
set top [dict get $design top]
set kit_files [lmap path $kit {file normalize $path}]
set folder [file join $root build flop2flop $top]
file delete -force $folder
file mkdir $folder

# OpenSTA run of the design with the given libraries and SDC files, then the
# lines given. Any error fails the check, and so does any warning but those
# that name one of the kit's Liberty files, which are counted by number. The
# kit's SIMPLE library alone gives ten of warning 1212 (timing groups of FAx1
# and HAxp5 from an output port).
proc sta_run {name libraries sdcs lines} {
    global here folder top kit_files
    foreach path [concat $libraries $sdcs] {
        if {![file exists $path]} { stop "no file $path" }
    }
    set script [lmap library $libraries {string cat "read_liberty " [file normalize $library]}]
    lappend script "read_verilog [file join $here $top.v]" "link_design $top" "read_sdc [file join $here $top.sdc]"
    foreach path $sdcs { lappend script "read_sdc [file normalize $path]" }
    set path [file join $folder $name.tcl]
    gw::write_text $path "[join [concat $script $lines] \n]\n"
    if {[catch {exec sta -no_init -no_splash -exit $path 2>@1} output]} { stop "OpenSTA failed ($name):\n$output" }
    gw::write_text [file join $folder $name.log] $output
    lassign [sta_warnings $output $kit_files] noise counts
    if {[llength $noise]} { stop "OpenSTA printed ($name):\n[join $noise \n]" }
    if {[dict size $counts]} {
        puts "path check: $top: OpenSTA ($name) warned on the kit's files: [join [lmap {number count} $counts {string cat "$count of $number"}] {, }]"
    }
    return $output
}

# arrival at capture/D, rising and falling
proc arrivals {name libraries sdcs} {
    set output [sta_run $name $libraries $sdcs [list \
        "report_checks -rise_to \[get_pins capture/D\] -path_delay max -fields {slew cap input_pins} -digits 4" \
        "report_checks -fall_to \[get_pins capture/D\] -path_delay max -fields {slew cap input_pins} -digits 4"]]
    set times [regexp -all -inline -line {^\s+([0-9.]+)\s+data arrival time$} $output]
    if {[llength $times] != 4} { stop "OpenSTA gave [expr {[llength $times] / 2}] of 2 arrivals ($name)" }
    return [list [lindex $times 1] [lindex $times 3]]
}

# ngspice arrival at capture/D, rising and falling. Each include file holds
# cells, prepared from the kit, or netlist files.
proc simulated {name includes} {
    global here root top
    set extra [dict create]
    dict for {file sources} $includes {
        set text ""
        foreach source $sources {
            if {[string match *.sp $source]} {
                if {![file exists $source]} { stop "no netlist $source" }
                append text [gw::read_text $source] \n
            } else {
                append text [dict get [gw::netlist::prepare $source] text] \n
            }
        }
        dict set extra $file $text
    }
    set log [hand_deck_run $root DFFHQNx1_ASAP7_75t_R [file join $here $top.sp] flop2flop_${top}_$name $extra]
    if {![regexp {path rise (\S+) fall (\S+) before (\S+) (\S+)} $log -> rise fall low high]
        || ![gw::is_number $rise] || ![gw::is_number $fall]} {
        stop "the path deck gave no arrival ($name):\n[string range $log end-1500 end]"
    }
    if {$low > 0.07 || $high < 0.63} { stop "the path deck did not set up its edges ($name): $low V, $high V" }
    return [list [expr {$rise * 1e12}] [expr {$fall * 1e12}]]
}

# OpenSTA runs
set fresh_sta [arrivals fresh [dict get $design fresh] {}]
set aged_sta [arrivals aged [dict get $design aged] {}]
set whole_sta [arrivals derated [dict get $design fresh] [dict get $design sdc]]

# derates restricted to the design
set report [file join $folder arcs.txt]
sta_run arcs [dict get $design fresh] {} [list "set report_arcs_file [file normalize $report]" \
    "source [file join $root sta report_arcs.tcl]"]
set design_sdc [file join $folder age10y.sdc]
if {[catch {exec tclsh [file join $root bin gatewear] derate -fresh [dict get $options -fresh] \
        -aged [dict get $options -aged] -cells [dict get $options -cells] -design $report -sdc $design_sdc 2>@1} output]} {
    stop "gatewear derate -design failed:\n$output"
}
foreach line [lsearch -all -inline [split $output \n] "derate: *"] { puts "path check: $top: $line" }
set design_sdcs [list $design_sdc]
if {[llength [dict get $design sdc]] > 1} { lappend design_sdcs [file rootname $design_sdc]_path.sdc }
set restricted_sta [arrivals restricted [dict get $design fresh] $design_sdcs]

# ngspice runs
set fresh_spice [simulated fresh [dict get $design netlists fresh]]
set aged_spice [simulated aged [dict get $design netlists aged]]

# checks
set misses 0
foreach edge {rise fall} index {0 1} {
    foreach side {fresh aged} {
        set sta [lindex [set ${side}_sta] $index]
        set spice [lindex [set ${side}_spice] $index]
        set error [expr {100.0 * ($sta - $spice) / $spice}]
        puts [format "path check: %s %s %s: OpenSTA %.2f ps, ngspice %.2f ps (%+.2f %%, limit %g %%)" \
            $top $side $edge $sta $spice $error $limit_pct]
        if {abs($error) > $limit_pct} { incr misses }
    }
    set aged [lindex $aged_sta $index]
    set spice_ratio [expr {[lindex $aged_spice $index] / [lindex $fresh_spice $index]}]
    foreach kind {whole restricted} label {"whole tables" "the design's points"} {
        set derated [lindex [set ${kind}_sta] $index]
        puts [format "path check: %s %s bound, %s: derated fresh %.2f ps against aged %.2f ps in OpenSTA (margin %+.2f ps, pessimism %+.2f %%)" \
            $top $edge $label $derated $aged [expr {$derated - $aged}] [expr {100.0 * ($derated / $aged - 1.0)}]]
        if {$derated < $aged} { incr misses }
        set sta_ratio [expr {$derated / [lindex $fresh_sta $index]}]
        puts [format "path check: %s %s bound, %s: derated over fresh %.4f in OpenSTA against aged over fresh %.4f in ngspice (margin %+.4f)" \
            $top $edge $label $sta_ratio $spice_ratio [expr {$sta_ratio - $spice_ratio}]]
        if {$sta_ratio < $spice_ratio} { incr misses }
    }
}
if {$misses} { stop "$top misses the bound or the path limit ($misses misses)" }
puts "path check: $top: pass"
