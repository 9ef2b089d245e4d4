# library folders: their corner, the cells a command takes and shifts made for them

# The corner folder of a library: the one given, or the only one it holds.
proc gw::library_corner {folder given} {
    if {![file isdirectory $folder]} { gw::fail FILE "no library folder $folder" }
    if {$given ne ""} {
        set corner [gw::corner_name $given]
        if {![file isdirectory [file join $folder $corner]]} { gw::fail FILE "$folder has no corner folder $corner" }
        return $corner
    }
    set corners {}
    foreach path [lsort [glob -nocomplain -types d -directory $folder *]] {
        if {[llength [glob -nocomplain -directory $path *.result]]} { lappend corners [file tail $path] }
    }
    if {[llength $corners] == 0} { gw::fail FILE "$folder holds no characterised corner" }
    if {[llength $corners] > 1} { gw::fail USAGE "$folder holds the corners $corners; give -corner" }
    return [gw::corner_name [lindex $corners 0]]
}

# Whole cells of a cell list, each of which must have a result in the
# folder, or every cell of the folder when no list is given.
proc gw::listed_cells {path present folder} {
    if {$path eq ""} { return $present }
    set cells [gw::cell::read_parts $path]
    dict for {cell part} $cells {
        if {[llength $part]} { gw::fail USAGE "$path names a part of $cell; give whole cells" }
        if {$cell ni $present} { gw::fail FILE "$cell of $path has no characterisation result in $folder" }
    }
    return [dict keys $cells]
}

# Shifts of a shift file made at the library's corner (or with no corner
# line). Only a shift set of the fit's check may name points (pointsVar).
proc gw::corner_shifts {path corner {pointsVar ""}} {
    if {$pointsVar eq ""} {
        set shifts [gw::stress::read_shifts $path shift_corner]
    } else {
        upvar 1 $pointsVar points
        set shifts [gw::stress::read_shifts $path shift_corner points]
    }
    if {$shift_corner ne "" && $shift_corner ne $corner} {
        gw::fail FILE "$path holds shifts for corner $shift_corner, the library is at $corner"
    }
    return $shifts
}
