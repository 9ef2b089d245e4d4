# ngspice job pool, run folders and result cache
package require Thread

namespace eval gw::pool {
    variable pool ""
    variable build ""
    variable workers 2
    variable waiting [dict create]
    variable coroutines [dict create]
    variable errors {}
    variable counts [dict create done 0 cached 0 retried 0 failed 0]
    variable program ngspice
    variable serial 0
    variable report_every 25
    variable times [dict create]
}

# Give each worker thread a run folder of its own: ngspice reads .spiceinit
# from its working folder, and Tcl threads share one cwd. The process id in
# the folder name keeps two commands on one build folder apart. The program
# is a command prefix, so the tests can run a shell script in place of ngspice.
proc gw::pool::worker_script {build osdi program} {
    return [string map [list @BUILD@ [list $build] @OSDI@ [list $osdi] @PID@ [pid] \
            @PROGRAM@ [list $program]] {
        # run folder and .spiceinit
        set index [tsv::incr gatewear workers]
        set folder [file join @BUILD@ run w$index.@PID@]
        file delete -force $folder
        file mkdir $folder
        set channel [open [file join $folder .spiceinit] w]
        puts $channel "osdi @OSDI@"
        puts $channel "set num_threads=1"
        close $channel

        proc run_deck {deck names optional} {
            global folder

            # write and run the deck
            set path [file join $folder deck.sp]
            set channel [open $path w]
            puts -nonewline $channel $deck
            close $channel
            set started [clock milliseconds]
            set status [catch {
                exec sh -c {cd "$1" && shift && exec "$@" -b deck.sp} sh $folder {*}@PROGRAM@ \
                    >& [file join $folder deck.log]
            } message]
            set seconds [expr {([clock milliseconds] - $started) / 1000.0}]

            # measures, saved state and errors from the log
            set channel [open [file join $folder deck.log] r]
            set log [read $channel]
            close $channel
            set values [dict create]
            set problems {}
            set saving 0
            foreach line [split $log \n] {
                if {$line eq "gwstate begin"} {
                    set saving 1
                    dict set values state {}
                } elseif {$line eq "gwstate end"} {
                    set saving 0
                } elseif {$saving} {
                    # one point prints as "name = value", several as "name = ( v1 v2 ... )"
                    if {![regexp {^(\S+) = \(?\s*([^()]*?)\s*\)?\s*$} $line -> name points]
                            || ![string is double -strict [lindex $points end]]} {
                        lappend problems "unreadable state line: $line"
                    } else {
                        dict set values state $name [lindex $points end]
                    }
                } elseif {[regexp {^gwres (\S+)\s*(\S*)} $line -> name value]} {
                    if {[string is double -strict $value]} { dict set values $name $value }
                } elseif {[regexp -nocase {error|fatal|abort|timestep too small} $line]} {
                    set allowed 0
                    foreach name $optional {
                        if {[regexp "(measure\\s+$name\\s)|(&$name:)" $line]} { set allowed 1 }
                    }
                    if {!$allowed} { lappend problems [string trim $line] }
                }
            }

            # other run failures
            if {$saving} { lappend problems "the saved state has no end line" }
            if {$status} { lappend problems "ngspice exited with an error: [string trim $message]" }
            foreach name $names {
                if {![dict exists $values $name] && $name ni $optional} {
                    lappend problems "measurement $name failed"
                }
            }
            if {[llength $problems]} {
                return [list failed [lrange $problems 0 4] $log $seconds]
            }
            return [list ok $values "" $seconds]
        }
    }]
}

proc gw::pool::start {build_dir {count 2}} {
    variable pool
    variable build
    variable workers
    variable program
    set build [file normalize $build_dir]
    set workers $count
    if {$pool ne ""} return
    if {[auto_execok [lindex $program 0]] eq ""} { gw::fail TOOL "[lindex $program 0] is not on PATH" }
    file mkdir [file join $build cache] [file join $build failed]
    tsv::set gatewear workers 0
    set pool [tpool::create -minworkers $count -maxworkers $count \
        -initcmd [worker_script $build [gw::deck::osdi_file] $program]]
}

proc gw::pool::stop {} {
    variable pool
    variable build
    if {$pool eq ""} return
    tpool::release $pool
    set pool ""
    if {[dict size [times 0]]} { gw::say [time_line [times]] }
    file delete -force {*}[glob -nocomplain -directory [file join $build run] w*.[pid]]
}

proc gw::pool::cache_path {key} {
    variable build
    return [file join $build cache [string range $key 0 1] $key]
}

# Returns the measurements of one deck as a dict. Inside a coroutine the
# caller yields while the job runs; outside it waits. A failed run raises an
# error, keeps its deck and log, and is never cached. Given its case (what),
# a probe that stops with "timestep too small" runs once more at half the
# step: a probe close to its threshold stalled at a 0.5 ps step and converged
# at 0.25 ps. kind names the deck's kind in the split of ngspice time, taken
# from the deck's title when it is not given.
proc gw::pool::simulate {deck names {optional {}} {what ""} {kind ""}} {
    variable counts
    if {$kind eq ""} { set kind [deck_kind $deck] }
    lassign [attempt $deck $names $optional $kind] status values keep
    if {$status eq "ok"} { return $values }
    set first [lindex $values 0]
    set stalled [expr {[lsearch -regexp -nocase $values {timestep too small}] >= 0}]
    if {$what eq "" || !$stalled} {
        give_up $keep $values "ngspice run failed ($first); deck and log kept as $keep.sp and .log"
    }

    # one retry at half the step
    set half [halve_step $deck]
    if {$half eq ""} {
        give_up $keep $values "ngspice run failed ($first) and the deck has no single tran step\
            to halve; deck and log kept as $keep.sp and .log"
    }
    lassign $half step smaller retry
    dict incr counts retried
    gw::say "$what: timestep too small at a $step step, running again at $smaller (first deck $keep.sp)"
    lassign [attempt $retry $names $optional $kind] status values second
    if {$status eq "ok"} { return $values }
    give_up $second $values "$what: timestep too small at a $step step, and the run at $smaller\
        failed too ([lindex $values 0]); decks and logs kept as $keep.sp and .log (at $step)\
        and $second.sp and .log (at $smaller)"
}

proc gw::pool::give_up {keep problems message} {
    variable counts
    dict incr counts failed
    gw::say "failed run $keep.sp: [join $problems {; }]"
    gw::fail SIM $message
}

# One run of a deck, or its cached result. Returns {ok values ""}, or
# {failed problems keep} with the deck and log kept under keep.sp and .log.
proc gw::pool::attempt {deck names optional {kind other}} {
    variable pool
    variable waiting
    variable counts
    variable build
    variable times

    # cached result
    set key [gw::deck::sha256 $deck]
    set path [cache_path $key]
    if {[file exists $path]} {
        set values [gw::read_text $path]
        foreach name $names {
            if {![dict exists $values $name] && $name ni $optional} {
                gw::fail SIM "cached result $path lacks the measurement $name"
            }
        }
        dict incr counts cached
        return [list ok $values ""]
    }

    # run, yielding inside a coroutine
    set job [tpool::post $pool [list run_deck $deck $names $optional]]
    set me [info coroutine]
    if {$me ne ""} {
        dict set waiting $job $me
        set result [yield]
    } else {
        while {1} {
            set finished [tpool::wait $pool [list $job]]
            if {$job in $finished} break
        }
        set result [tpool::get $pool $job]
    }

    # keep a failure, cache a success
    lassign $result status values log seconds
    if {[gw::is_number $seconds]} {
        dict set times $kind [lmap total [expr {[dict exists $times $kind] ? [dict get $times $kind] : {0 0.0}}] \
            add [list 1 $seconds] {expr {$total + $add}}]
    }
    if {$status ne "ok"} {
        set keep [file join $build failed $key]
        gw::write_text $keep.sp $deck
        gw::write_text $keep.log $log
        return [list failed $values $keep]
    }
    dict incr counts done
    progress
    gw::write_text $path $values
    return [list ok $values ""]
}

# Returns {step half deck} with the step of the one tran line of the .control
# block halved, or "" when there is no such line with a step in ps.
proc gw::pool::halve_step {deck} {
    # the one tran line of .control
    set lines [split $deck \n]
    set control 0
    set found {}
    set index 0
    foreach line $lines {
        if {[regexp -nocase {^\s*\.control\s*$} $line]} {
            set control 1
        } elseif {[regexp -nocase {^\s*\.endc\s*$} $line]} {
            set control 0
        } elseif {$control && [regexp -nocase {^\s*tran\s} $line]} {
            lappend found $index
        }
        incr index
    }
    if {[llength $found] != 1} { return "" }

    # Halve its step, and its largest step where it has one, because ngspice
    # takes its smallest step from the largest.
    set index [lindex $found 0]
    set number {([0-9]*\.?[0-9]+(?:e[-+]?[0-9]+)?)p}
    set line [lindex $lines $index]
    if {[regexp -nocase "^(\\s*tran\\s+)${number}(\\s+\\S+\\s+\\S+\\s+)${number}\\s*\$" $line -> head step middle largest]} {
        set smaller [format %.6gp [expr {$largest / 2.0}]]
        lset lines $index "$head[format %.6gp [expr {$step / 2.0}]]$middle$smaller"
        return [list ${largest}p $smaller [join $lines \n]]
    }
    if {![regexp -nocase "^(\\s*tran\\s+)${number}(\\s+\\S+\\s*)\$" $line -> head step tail]} { return "" }
    set smaller [format %.6gp [expr {$step / 2.0}]]
    lset lines $index $head$smaller$tail
    return [list ${step}p $smaller [join $lines \n]]
}

proc gw::pool::progress {{final 0}} {
    variable counts
    variable waiting
    variable report_every
    set done [dict get $counts done]
    if {$final || $done % $report_every == 0} {
        gw::say [format "runs: done %d, cached %d, retried %d, failed %d, left %d" $done \
            [dict get $counts cached] [dict get $counts retried] [dict get $counts failed] \
            [dict size $waiting]]
    }
}

# one coroutine per chain of runs
proc gw::pool::spawn {label script} {
    variable coroutines
    variable serial
    set name ::gw::pool::co[incr serial]
    dict set coroutines $name $label
    coroutine $name ::gw::pool::body $name $script
}

proc gw::pool::body {name script} {
    variable errors
    variable coroutines
    if {[catch {uplevel #0 $script} message options]} {
        lappend errors [list [dict get $coroutines $name] $message [dict get $options -errorcode]]
    }
    dict unset coroutines $name
}

# Resumes waiting coroutines as their jobs finish, until none is left.
# Returns the failed chains as {label message errorcode} triples.
proc gw::pool::drain {} {
    variable pool
    variable waiting
    variable errors
    while {[dict size $waiting] > 0} {
        set finished [tpool::wait $pool [dict keys $waiting]]
        foreach job $finished {
            set coroutine [dict get $waiting $job]
            dict unset waiting $job
            set result [tpool::get $pool $job]
            $coroutine $result
        }
    }
    set result $errors
    set errors {}
    return $result
}

proc gw::pool::counts {} {
    variable counts
    return $counts
}

# Kind of a deck from its title line, for the split of ngspice time: the
# pass test of a probe, or prefix, pulse, capacitance, stress or delay.
proc gw::pool::deck_kind {deck} {
    set title [lindex [split $deck \n] 0]
    switch -regexp -matchvar match -- $title {
        {^\* \S+ prefix } { return prefix }
        {^\* \S+ stress state } { return stress }
        {^\* \S+ capacitance of } { return capacitance }
        {^\* \S+ min_pulse_width } { return pulse }
        {^\* \S+ (setup|hold|recovery|removal|non_seq)\w* (\w+), } { return [lindex $match 2] }
        {^\* \S+ \S+ to \S+, slew } { return delay }
        {^\* pmos_rvt threshold } { return threshold }
    }
    return other
}

# Runs and ngspice wall seconds by deck kind since the last call, as a dict
# kind -> {runs seconds}, and a line of them, largest first.
proc gw::pool::times {{reset 1}} {
    variable times
    set result $times
    if {$reset} { set times [dict create] }
    return $result
}

proc gw::pool::time_line {times} {
    set parts {}
    set total 0.0
    foreach pair [lsort -real -decreasing -index 1 [lmap {kind entry} $times {list $kind [lindex $entry 1]}]] {
        lassign [dict get $times [lindex $pair 0]] runs seconds
        lappend parts [format "%s %d runs %.0f s" [lindex $pair 0] $runs $seconds]
        set total [expr {$total + $seconds}]
    }
    return [format "ngspice time by deck kind (%.0f s): %s" $total [join $parts {, }]]
}
