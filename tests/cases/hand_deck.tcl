# Runs a hand-written deck in its own folder under build/hand, beside the
# prepared cell netlist (prepared.sp), the corner's models (model.pm) and a
# .spiceinit that loads the OSDI models. Extra files are written there first.
# Returns what ngspice printed.
proc hand_deck_run {root cell deck name {extra {}}} {
    set folder [file join $root build hand $name]
    file delete -force $folder
    file mkdir $folder
    gw::write_text [file join $folder prepared.sp] [dict get [gw::netlist::prepare $cell] text]
    file link -symbolic [file join $folder model.pm] [gw::deck::model_file tt]
    gw::write_text [file join $folder .spiceinit] "osdi [gw::deck::osdi_file]\nset num_threads=1\n"
    dict for {file text} $extra { gw::write_text [file join $folder $file] $text }
    file copy $deck $folder
    catch {exec sh -c {cd "$1" && ngspice -b "$2" 2>&1} sh $folder [file tail $deck]} log
    return $log
}

# Options of a check script as a dict, from its defaults and argv. An unknown
# option stops the script with exit code 2.
proc hand_options {prefix defaults arguments} {
    set options $defaults
    foreach {name value} $arguments {
        if {![dict exists $options $name]} { puts "$prefix: unknown option $name"; exit 2 }
        dict set options $name $value
    }
    return $options
}

# Ends a check script with a failure line.
proc hand_stop {prefix message} {
    puts "$prefix: $message"
    exit 1
}

# Runs each altered variant {name script arguments} of a check, which must
# fail, prints what it said, and exits 1 when any variant passed.
proc hand_altered {folder variants what} {
    set missed 0
    foreach {name script arguments} $variants {
        set status [catch {exec tclsh [file join $folder $script] {*}$arguments} output]
        foreach line [split $output \n] { puts "discrimination, $name: $line" }
        if {!$status} { incr missed }
    }
    puts "discrimination: $missed of [expr {[llength $variants] / 3}] $what passed"
    exit [expr {$missed > 0}]
}

# Entry of one constraint table of a characterisation result at a point of
# its grid. The timing is picked by type, by pin where one is named, and by
# its when, so that an empty when takes the unconditional table even where a
# derived copy of a conditional one sits beside it. A missing result, table or
# point, or two timings that fit, end the script with a failure line under
# prefix.
proc hand_table_entry {prefix lib cell timing_type table data_slew clock_slew {pin ""} {when ""}} {
    set path [file join $lib tt $cell.result]
    if {[catch {gw::char::read_result $path $cell} result]} { hand_stop $prefix $result }
    set what "$timing_type $table table[expr {$pin ne "" ? " of $pin" : ""}][expr {$when ne "" ? " when $when" : ""}]"
    set found {}
    foreach timing [dict get $result timings] {
        if {[dict get $timing timing_type] ne $timing_type || ![dict exists $timing tables $table]} continue
        if {$pin ne "" && [dict get $timing pin] ne $pin} continue
        set condition [expr {[dict exists $timing when] ? [string trim [dict get $timing when]] : ""}]
        if {$condition ne [string trim $when]} continue
        lappend found [dict get $timing tables $table]
    }
    if {[llength $found] == 0} { hand_stop $prefix "$path has no $what" }
    if {[llength $found] > 1} { hand_stop $prefix "$path has [llength $found] timings with a $what" }
    set found [lindex $found 0]
    set row [lsearch -exact -real [dict get $found index_1] $data_slew]
    set column [lsearch -exact -real [dict get $found index_2] $clock_slew]
    if {$row < 0 || $column < 0} { hand_stop $prefix "the table has no point at $data_slew ps, $clock_slew ps" }
    return [lindex [dict get $found values] $row $column]
}
