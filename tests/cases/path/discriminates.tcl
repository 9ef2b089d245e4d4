#!/usr/bin/env tclsh
# The hand check of the NOR2xp33 table point must fail when the entry is
# doubled and when it is taken from the other input.

set here [file dirname [file normalize [info script]]]
source [file join [file dirname $here] hand_deck.tcl]
hand_altered $here {
    doubled compare_nor2.tcl {-table doubled}
    swapped compare_nor2.tcl {-table swapped}
} "altered entries of the path cell hand check"
