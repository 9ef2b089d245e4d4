# Sorts the warning and error lines of an OpenSTA log, as {noise counts}:
# noise holds every error and every warning that does not name one of the
# kit's files given, counts maps the number of each kit warning to how many
# times it was printed.
proc sta_warnings {output kit_files} {
    set noise {}
    set counts [dict create]
    foreach line [lsearch -all -inline -regexp [split $output \n] {(?i)warning|error}] {
        if {[regexp {^Warning (\d+): (\S+) line \d+, } $line -> number file] && $file in $kit_files} {
            dict incr counts $number
        } else {
            lappend noise $line
        }
    }
    list $noise $counts
}
