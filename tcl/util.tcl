# shared helpers
namespace eval gw {
    variable verbose 1
}

proc gw::fail {code message} {
    return -code error -level 2 -errorcode [list GATEWEAR $code] $message
}

# Same as gw::fail for a module with its own error codes: the alias
# gw::MODULE::Fail adds the module name (GATEWEAR TABLE ORDER).
proc gw::fail_module {module code message} {
    return -code error -level 2 -errorcode [list GATEWEAR $module $code] $message
}

proc gw::say {message} {
    variable verbose
    if {$verbose} { puts stdout $message; flush stdout }
}

proc gw::read_text {path} {
    if {![file readable $path]} { gw::fail FILE "cannot read $path" }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Writes through a temporary name so a crash never leaves half a file behind.
proc gw::write_text {path text} {
    file mkdir [file dirname $path]
    set temporary $path.partial[pid]
    set channel [open $temporary w]
    puts -nonewline $channel $text
    close $channel
    file rename -force $temporary $path
}

# A finite number. Tcl reads NaN and Inf as doubles, and neither may pass.
proc gw::is_number {value} {
    if {![string is double -strict $value]} { return 0 }
    if {[catch {expr {double($value)}} number]} { return 0 }
    return [expr {$number == $number && abs($number) < 1e300}]
}

proc gw::env_path {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        gw::fail ENV "environment variable $name is not set"
    }
    return $::env($name)
}

proc gw::corner_name {corner} {
    set upper [string toupper $corner]
    if {$upper ni {TT SS FF}} {
        gw::fail CORNER "unknown corner '$corner' (the kit has TT, SS and FF)"
    }
    return [string tolower $upper]
}

proc gw::jobs_option {value} {
    if {![string is integer -strict $value] || $value < 1 || $value > 2} {
        gw::fail USAGE "-jobs takes 1 or 2, not '$value'"
    }
    return $value
}
