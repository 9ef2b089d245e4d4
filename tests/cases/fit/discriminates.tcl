#!/usr/bin/env tclsh
# The hand check of one g, h pair must fail when the fit's pair is doubled and
# when the fit is read from the wrong edge, and the check of the traditional
# estimate must fail when the estimated increase is doubled.

set here [file dirname [file normalize [info script]]]
source [file join [file dirname $here] hand_deck.tcl]
hand_altered $here {
    doubled     compare_pair.tcl {-pair doubled}
    edge        compare_pair.tcl {-edge cell_fall}
    traditional traditional.tcl  {-estimate doubled}
} "altered comparisons of the fit checks"
