package require tcltest 2
namespace import tcltest::*
set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path [file join $root tcl]
package require gatewear

set scratch [file join /tmp gwtest-[pid] deck]
file delete -force $scratch

proc tiny_context {netlist_file} {
    dict create corner tt temp 25 vdd 0.7 netlist_file $netlist_file \
        prepared [dict create cell tiny_cell ports {VSS VDD A B Y}]
}

test deck-init {init stamps decks with the model and OSDI hashes} -body {
    gw::deck::init $scratch tt
    regexp {^\* model sha256 [0-9a-f]{64} osdi sha256 [0-9a-f]{64}$} $gw::deck::stamp
} -result 1

test deck-fill {every placeholder is replaced} -body {
    gw::deck::fill "* {title}\nr1 {a} {b} 1k\n.tran {step} {stop}" \
        {title divider a in b out step 1p stop 10p}
} -result "* divider\nr1 in out 1k\n.tran 1p 10p"

test deck-fill-missing {a placeholder left without a value fails naming it} -body {
    gw::deck::fill "tran {step} {stop}" {step 1p}
} -returnCodes error -result {deck template has no value for {stop}}

test deck-store-path {text is stored under its own sha256} -body {
    set text "* stored deck\n.end\n"
    set path [gw::deck::store decks $text]
    list [expr {$path eq [file join $scratch decks [gw::deck::sha256 $text].sp]}] \
        [expr {[gw::read_text $path] eq $text}]
} -result {1 1}

test deck-store-same {the same text gives the same path} -body {
    set first [gw::deck::store decks "* same\n"]
    set second [gw::deck::store decks "* same\n"]
    list [expr {$first eq $second}] [expr {$first ne [gw::deck::store decks "* other\n"]}]
} -result {1 1}

test deck-head-netlist-key {decks on different netlist texts get different cache keys} -body {
    set one [gw::deck::store netlists "* tiny netlist one\n"]
    set two [gw::deck::store netlists "* tiny netlist two\n"]
    set deck_one [gw::deck::head "tiny head" [tiny_context $one]]
    set deck_two [gw::deck::head "tiny head" [tiny_context $two]]
    list [expr {[gw::deck::sha256 $deck_one] ne [gw::deck::sha256 $deck_two]}] \
        [string match "*.include \"../../netlists/[file tail $one]\"*" $deck_one] \
        [string match "*.include \"../../netlists/[file tail $two]\"*" $deck_two]
} -result {1 1 1}

test deck-head-same-key {the same context gives the same deck} -body {
    set file [gw::deck::store netlists "* tiny netlist one\n"]
    expr {[gw::deck::head "tiny head" [tiny_context $file]] eq [gw::deck::head "tiny head" [tiny_context $file]]}
} -result 1

test deck-sha256-abc {sha256 of abc is the standard digest} -body {
    gw::deck::sha256 abc
} -result ba7816bf8f01cfea414140de5dae2223b00361a396177a9cb410ff61f20015ad

file delete -force $scratch
catch {file delete [file dirname $scratch]}
cleanupTests
