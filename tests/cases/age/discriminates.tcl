#!/usr/bin/env tclsh
# The hand check of the aged DFFHQNx1 arc must fail when the hand deck's
# shifts are doubled, when they sit on the NMOS instead of the PMOS, and when
# the table's rise and fall entries are swapped.

set here [file dirname [file normalize [info script]]]
source [file join [file dirname $here] hand_deck.tcl]
hand_altered $here {
    doubled compare_dffhqnx1.tcl {-hand doubled}
    nmos    compare_dffhqnx1.tcl {-hand nmos}
    swapped compare_dffhqnx1.tcl {-table swapped}
} "altered comparisons of the aged hand check"
