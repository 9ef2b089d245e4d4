package require tcltest 2
namespace import tcltest::*
set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path [file join $root tcl]
package require gatewear

set cases [file join $root tests cases liberty]

proc lines {args} { return "[join $args \n]\n" }

proc count {text pattern} {
    llength [lsearch -all -regexp [split $text \n] $pattern]
}

test liberty-table-2d {2-D table writes both indexes and one row per index_1 point} -body {
    gw::liberty::table cell_rise delay_template_2x3 \
        {index_1 {5 10.123456789} index_2 {1 2 4} values {{1.5 2.25 3} {3.0000001 4 1234567.8}}} 1
} -result [lines \
    "  cell_rise (delay_template_2x3) \{" \
    "    index_1 (\"5, 10.1235\");" \
    "    index_2 (\"1, 2, 4\");" \
    "    values ( \\" \
    "      \"1.5, 2.25, 3\", \\" \
    "      \"3, 4, 1.23457e+06\" \\" \
    "    );" \
    "  \}"]

test liberty-table-1d {1-D table writes one values row} -body {
    gw::liberty::table rise_constraint width_template_3 {index_1 {5 10 20} values {12.5 14 17.25}} 0
} -result [lines \
    "rise_constraint (width_template_3) \{" \
    "  index_1 (\"5, 10, 20\");" \
    "  values ( \\" \
    "    \"12.5, 14, 17.25\" \\" \
    "  );" \
    "\}"]

test liberty-merge-header {merge keeps the first header once under the new name} -body {
    set text [gw::liberty::merge gatewear_tt [list [file join $cases first.lib] [file join $cases second.lib]]]
    list [lindex [split $text \n] 0] [count $text {^library }] [count $text {delay_model}] \
        [count $text {nom_voltage : 0.5;}] [count $text {nom_voltage : 0.6;}]
} -result [list "library (gatewear_tt) \{" 1 1 1 0]

test liberty-merge-cells {merge holds each cell group once and ends with one brace} -body {
    set text [gw::liberty::merge gatewear_tt [list [file join $cases first.lib] [file join $cases second.lib]]]
    list [count $text {^  cell \(tiny_one\) \{$}] [count $text {^  cell \(tiny_two\) \{$}] \
        [count $text {^\}$}] [string range $text end-5 end]
} -result [list 1 1 1 "  \}\n\}\n"]

test liberty-merge-order {cell groups follow the order of the files} -body {
    set text [gw::liberty::merge gatewear_tt [list [file join $cases second.lib] [file join $cases first.lib]]]
    expr {[string first "cell (tiny_two)" $text] < [string first "cell (tiny_one)" $text]}
} -result 1

test liberty-merge-nocell {a file with no cell group fails naming it} -body {
    gw::liberty::merge gatewear_tt [list [file join $cases first.lib] [file join $cases nocell.lib]]
} -returnCodes error -result "[file join $cases nocell.lib] holds no cell group"

test liberty-merge-templates {a template only a later file has is added once, before the cells} -body {
    set text [gw::liberty::merge gatewear_tt [list [file join $cases tpl_seq.lib] [file join $cases tpl_inv.lib]]]
    list [count $text {^  lu_table_template \(delay_template_7x7\) \{$}] \
        [count $text {^  lu_table_template \(delay_template_7x7_x1\) \{$}] \
        [expr {[string first delay_template_7x7_x1 $text] < [string first "cell (tiny_flop)" $text]}]
} -result {1 1 1}

test liberty-merge-template-clash {one template name with two bodies fails naming the file} -body {
    gw::liberty::merge gatewear_tt [list [file join $cases tpl_seq.lib] [file join $cases tpl_clash.lib]]
} -returnCodes error -result "[file join $cases tpl_clash.lib] defines the template delay_template_7x7 differently from the libraries before it"

cleanupTests
