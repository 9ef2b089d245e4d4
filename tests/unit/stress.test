package require tcltest 2
namespace import tcltest::*
set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path [file join $root tcl]
package require gatewear

set cases [file join $root tests cases stress]
set scratch [file join /tmp gwtest-[pid] stress]
file delete -force $scratch
file mkdir $scratch

# The context stores the netlist in the deck build folder, so point it at scratch first.
gw::deck::init [file join $scratch build] tt
set latch [gw::char::context DHLx2_ASAP7_75t_R tt]
set flop [gw::char::context DFFHQNx1_ASAP7_75t_R tt]

# {CLK D Q p} per state, p to 12 digits
proc state_rows {states} {
    lmap state $states {
        list [dict get $state inputs CLK] [dict get $state inputs D] [dict get $state Q] \
            [format %.12g [dict get $state probability]]
    }
}

proc row {clk d q p} { list $clk $d $q [format %.12g $p] }

proc total {states} {
    set sum 0.0
    foreach state $states { set sum [expr {$sum + [dict get $state probability]}] }
    format %.12g $sum
}

proc write_file {name text} {
    set path [file join $::scratch $name]
    gw::write_text $path $text
    return $path
}

# parse_probabilities
test stress-sp-good {a probability for every input is read as doubles} -body {
    gw::stress::parse_probabilities $latch {D 0.5 CLK 0.5}
} -result {D 0.5 CLK 0.5}

test stress-sp-limits {0 and 1 exactly are accepted} -body {
    gw::stress::parse_probabilities $latch {D 0 CLK 1}
} -result {D 0.0 CLK 1.0}

test stress-sp-unknown-pin {a pin the cell does not have fails naming it} -body {
    gw::stress::parse_probabilities $latch {D 0.5 CLK 0.5 nokit_pin 0.5}
} -returnCodes error -result {-sp names nokit_pin, which is not an input of DHLx2_ASAP7_75t_R (inputs: CLK D)}

test stress-sp-other-cell {a pin of another cell of the command is passed over, one of none still fails} -body {
    list [gw::stress::parse_probabilities $latch {D 0.5 CLK 0.5 A 0.25} {CLK D A}] \
        [catch {gw::stress::parse_probabilities $latch {D 0.5 CLK 0.5 B 0.25} {CLK D A}} message] $message
} -result {{D 0.5 CLK 0.5} 1 {-sp names B, which is not an input of DHLx2_ASAP7_75t_R (inputs: CLK D)}}

test stress-sp-output-pin {an output pin is not an input} -body {
    gw::stress::parse_probabilities $latch {D 0.5 CLK 0.5 Q 0.5}
} -returnCodes error -match glob -result {-sp names Q, which is not an input of *}

test stress-sp-above-one {1.01 is just past the upper limit} -body {
    gw::stress::parse_probabilities $latch {D 1.01 CLK 0.5}
} -returnCodes error -result {-sp gives D the probability '1.01', which is not a number from 0 to 1}

test stress-sp-below-zero {-0.01 is just past the lower limit} -body {
    gw::stress::parse_probabilities $latch {D 0.5 CLK -0.01}
} -returnCodes error -result {-sp gives CLK the probability '-0.01', which is not a number from 0 to 1}

test stress-sp-not-number {a probability that is not a number fails naming it} -body {
    gw::stress::parse_probabilities $latch {D half CLK 0.5}
} -returnCodes error -result {-sp gives D the probability 'half', which is not a number from 0 to 1}

test stress-sp-nan {a NaN probability is a usage error naming the pin} -body {
    catch {gw::stress::parse_probabilities $latch {D NaN CLK 0.5}} message options
    list [dict get $options -errorcode] $message
} -result {{GATEWEAR USAGE} {-sp gives D the probability 'NaN', which is not a number from 0 to 1}}

test stress-sp-odd-list {a pin without its value fails showing the list} -body {
    gw::stress::parse_probabilities $latch {D 0.5 CLK}
} -returnCodes error -result {-sp must be pin and probability pairs, got 'D 0.5 CLK'}

test stress-sp-bad-list {an unbalanced brace fails showing the text} -body {
    gw::stress::parse_probabilities $latch "D 0.5 \{CLK 0.5"
} -returnCodes error -result "-sp must be pin and probability pairs, got 'D 0.5 \{CLK 0.5'"

test stress-sp-repeated {a pin given twice fails naming it} -body {
    gw::stress::parse_probabilities $latch {D 0.5 CLK 0.5 D 0.25}
} -returnCodes error -result {-sp gives D twice}

test stress-sp-missing-pin {an input left out fails naming it} -body {
    gw::stress::parse_probabilities $latch {D 0.5}
} -returnCodes error -result {-sp gives no probability for CLK of DHLx2_ASAP7_75t_R}

test stress-sp-usage-code {probability errors are usage errors} -body {
    catch {gw::stress::parse_probabilities $latch {D 2 CLK 0.5}} message options
    dict get $options -errorcode
} -result {GATEWEAR USAGE}

# states of the latch
test stress-latch-even {six states, Q follows D while CLK is high} -body {
    set states [gw::stress::states $latch {D 0.5 CLK 0.5}]
    list [state_rows $states] [total $states]
} -result [list [list \
    [row 0 0 0 [expr {0.5 * 0.5 * 0.5}]] [row 0 0 1 [expr {0.5 * 0.5 * 0.5}]] \
    [row 0 1 0 [expr {0.5 * 0.5 * 0.5}]] [row 0 1 1 [expr {0.5 * 0.5 * 0.5}]] \
    [row 1 0 0 [expr {0.5 * 0.5}]] [row 1 1 1 [expr {0.5 * 0.5}]]] 1]

test stress-latch-uneven {with D at 0.9 the stored value takes D's probability} -body {
    set states [gw::stress::states $latch {D 0.9 CLK 0.5}]
    list [state_rows $states] [total $states]
} -result [list [list \
    [row 0 0 0 [expr {0.5 * 0.1 * 0.1}]] [row 0 0 1 [expr {0.5 * 0.1 * 0.9}]] \
    [row 0 1 0 [expr {0.5 * 0.9 * 0.1}]] [row 0 1 1 [expr {0.5 * 0.9 * 0.9}]] \
    [row 1 0 0 [expr {0.5 * 0.1}]] [row 1 1 1 [expr {0.5 * 0.9}]]] 1]

test stress-latch-d-high {D held at 1 drops every state with D or Q at 0} -body {
    set states [gw::stress::states $latch {D 1 CLK 0.5}]
    list [state_rows $states] [total $states] \
        [llength [lmap state $states {if {[dict get $state probability] > 0.0} continue; set state}]]
} -result [list [list [row 0 1 1 0.5] [row 1 1 1 0.5]] 1 0]

test stress-latch-d-low {D held at 0 keeps only states with D and Q at 0} -body {
    state_rows [gw::stress::states $latch {D 0 CLK 0.5}]
} -result [list [row 0 0 0 0.5] [row 1 0 0 0.5]]

# states of the flop
test stress-flop-even {eight states of 0.125 each} -body {
    set states [gw::stress::states $flop {D 0.5 CLK 0.5}]
    list [llength $states] [lsort -unique [lmap state $states {dict get $state probability}]] [total $states]
} -result {8 0.125 1}

test stress-flop-clock-high {CLK held at 1 leaves only the CLK 1 states} -body {
    set states [gw::stress::states $flop {D 0.9 CLK 1}]
    list [state_rows $states] [total $states]
} -result [list [list \
    [row 1 0 0 [expr {0.1 * 0.1}]] [row 1 0 1 [expr {0.1 * 0.9}]] \
    [row 1 1 0 [expr {0.9 * 0.1}]] [row 1 1 1 [expr {0.9 * 0.9}]]] 1]

test stress-states-no-template {a template without a state entry fails naming the cell} -body {
    gw::stress::states {cell nokit_cell spec {state {}}} {D 0.5 CLK 0.5}
} -returnCodes error -result {nokit_cell has no stress state in its template}

# shift files
test stress-read-good {a shift file reads into cell, device and value} -body {
    gw::stress::read_shifts [file join $cases good_shifts.tcl]
} -result {DHLx2_ASAP7_75t_R {M12 1.250000e-02 M13 3.500000e-03}}

test stress-read-garbled {a garbled line fails naming file and line} -body {
    set path [write_file garbled.tcl "# shifts\nshift DHLx2_ASAP7_75t_R/M12 1.25e-02\nshift DHLx2_ASAP7_75t_R M13 3.5e-03\n"]
    catch {gw::stress::read_shifts $path} message
    string map [list $path PATH] $message
} -result {PATH line 3 cannot be read: 'shift DHLx2_ASAP7_75t_R M13 3.5e-03'}

test stress-read-bad-value {a value that is not a number fails naming the line} -body {
    set path [write_file value.tcl "shift DHLx2_ASAP7_75t_R/M12 small\n"]
    catch {gw::stress::read_shifts $path} message
    string map [list $path PATH] $message
} -result {PATH line 1 cannot be read: 'shift DHLx2_ASAP7_75t_R/M12 small'}

test stress-read-nan {a NaN shift fails naming the line} -body {
    set path [write_file nan.tcl "shift DHLx2_ASAP7_75t_R/M12 NaN\n"]
    catch {gw::stress::read_shifts $path} message
    string map [list $path PATH] $message
} -result {PATH line 1 cannot be read: 'shift DHLx2_ASAP7_75t_R/M12 NaN'}

test stress-read-repeated {a key given twice fails naming file and line} -body {
    set path [write_file repeated.tcl "shift DHLx2_ASAP7_75t_R/M12 1.25e-02\n\nshift DHLx2_ASAP7_75t_R/M12 3.5e-03\n"]
    catch {gw::stress::read_shifts $path} message
    string map [list $path PATH] $message
} -result {PATH line 3 repeats DHLx2_ASAP7_75t_R/M12}

test stress-read-corner {the corner line of a shift file comes back on its own} -body {
    set path [write_file corner.tcl "corner tt\nshift DHLx2_ASAP7_75t_R/M12 1.25e-02\n"]
    list [gw::stress::read_shifts $path corner] $corner
} -result {{DHLx2_ASAP7_75t_R {M12 1.25e-02}} tt}

test stress-read-two-corners {a second corner line fails naming the line} -body {
    set path [write_file corners.tcl "corner tt\ncorner ss\nshift DHLx2_ASAP7_75t_R/M12 1.25e-02\n"]
    catch {gw::stress::read_shifts $path} message
    string map [list $path PATH] $message
} -result {PATH line 2 gives a second corner}

test stress-read-unknown-corner {a corner the kit does not have fails as an unreadable line} -body {
    set path [write_file nokit_corner.tcl "corner nokit\nshift DHLx2_ASAP7_75t_R/M12 1.25e-02\n"]
    catch {gw::stress::read_shifts $path} message
    string map [list $path PATH] $message
} -result {PATH line 1 cannot be read: 'corner nokit'}

test stress-read-empty {a shift file with no shift line fails} -body {
    set path [write_file empty.tcl "# nothing\ncorner tt\n"]
    catch {gw::stress::read_shifts $path} message
    string map [list $path PATH] $message
} -result {shift file PATH holds no shift}

test stress-read-missing {a missing shift file fails naming it} -body {
    gw::stress::read_shifts [file join $scratch nokit_shifts.tcl]
} -returnCodes error -result "shift file [file join $scratch nokit_shifts.tcl] does not exist"

test stress-read-points {a shift set of the fit's check gives its own points per cell} -body {
    set path [write_file points.tcl "corner tt\nshift DFFLQx4_ASAP7_75t_R/M17 5.0e-02\npoint DFFLQx4_ASAP7_75t_R CLK Q 81.6 117.53\npoint DFFLQx4_ASAP7_75t_R CLK Q 276.2 133.84\n"]
    list [gw::stress::read_shifts $path corner points] $points
} -result {{DFFLQx4_ASAP7_75t_R {M17 5.0e-02}} {DFFLQx4_ASAP7_75t_R {{CLK Q 81.6 117.53} {CLK Q 276.2 133.84}}}}

test stress-read-points-committed {both committed DFFLQx4 sets read, with 17 shifts and one point each} -body {
    lmap name {dfflqx4_uneven1 dfflqx4_uneven2} {
        set shifts [gw::stress::read_shifts [file join $root tests cases fit $name.tcl] corner points]
        list $corner [dict size [dict get $shifts DFFLQx4_ASAP7_75t_R]] [dict get $points DFFLQx4_ASAP7_75t_R]
    }
} -result {{tt 17 {{CLK Q 81.6 117.53}}} {tt 17 {{CLK Q 276.2 133.84}}}}

test stress-read-points-in-library-shifts {a point line in a library's own shift file fails naming the line} -body {
    set path [write_file library_points.tcl "shift DFFLQx4_ASAP7_75t_R/M17 5.0e-02\npoint DFFLQx4_ASAP7_75t_R CLK Q 81.6 117.53\n"]
    catch {gw::stress::read_shifts $path} message
    string map [list $path PATH] $message
} -result {PATH line 2: a point line belongs in a shift set of the fit's check}

test stress-read-points-garbled {a point whose load is not a positive number fails naming the line} -body {
    set path [write_file garbled_points.tcl "shift DFFLQx4_ASAP7_75t_R/M17 5.0e-02\npoint DFFLQx4_ASAP7_75t_R CLK Q 81.6 0\n"]
    catch {gw::stress::read_shifts $path corner points} message
    string map [list $path PATH] $message
} -result {PATH line 2: the slew and load of a point must be positive numbers: 'point DFFLQx4_ASAP7_75t_R CLK Q 81.6 0'}

test stress-read-points-short {a point line missing its load cannot be read} -body {
    set path [write_file short_points.tcl "shift DFFLQx4_ASAP7_75t_R/M17 5.0e-02\npoint DFFLQx4_ASAP7_75t_R CLK Q 81.6\n"]
    catch {gw::stress::read_shifts $path corner points} message
    string map [list $path PATH] $message
} -result {PATH line 2 cannot be read: 'point DFFLQx4_ASAP7_75t_R CLK Q 81.6'}

test stress-read-points-no-shift {points of a cell that the set gives no shift fail naming the cell} -body {
    set path [write_file other_points.tcl "shift DFFLQx4_ASAP7_75t_R/M17 5.0e-02\npoint DHLx2_ASAP7_75t_R CLK Q 81.6 117.53\n"]
    catch {gw::stress::read_shifts $path corner points} message
    string map [list $path PATH] $message
} -result {PATH names points of DHLx2_ASAP7_75t_R but gives it no shift}

test stress-round-trip {written shifts read back to the same values} -body {
    set results {
        {cell DHLx2_ASAP7_75t_R shifts {M12 0.0125 M13 0.0035}}
        {cell DFFHQNx1_ASAP7_75t_R shifts {M5 2.25e-05 M7 0.0}}
    }
    set path [file join $scratch trip shifts.tcl]
    gw::stress::write_shifts $path $results "gatewear stress -cell DHLx2_ASAP7_75t_R" TT
    set back [gw::stress::read_shifts $path]
    set out {}
    foreach result $results {
        dict for {device value} [dict get $result shifts] {
            lappend out [expr {[dict get $back [dict get $result cell] $device] == $value}]
        }
    }
    list [lsort [dict keys $back]] $out
} -result {{DFFHQNx1_ASAP7_75t_R DHLx2_ASAP7_75t_R} {1 1 1 1}}

# node names and V_sg
test stress-node-port {a port is a top-level net} -body {
    gw::stress::node_name $latch VDD
} -result vdd

test stress-node-internal {an internal node sits inside the cell instance} -body {
    gw::stress::node_name $latch N_M12_s
} -result xdut.n_m12_s

set pmos {nodes {d N_d g N_g s N_s b VDD}}

test stress-vsg-drain-high {a higher drain counts as the source} -body {
    gw::stress::vsg $pmos {N_d 0.75 N_g 0.125 N_s 0.25}
} -result 0.625

test stress-vsg-source-high {a higher source counts} -body {
    gw::stress::vsg $pmos {N_d 0.25 N_g 0.125 N_s 0.75}
} -result 0.625

test stress-vsg-missing-gate {a gate without a voltage fails naming the node} -body {
    gw::stress::vsg $pmos {N_d 0.25 N_s 0.75}
} -returnCodes error -match glob -result {*N_g*}

# fin width from the model card
test stress-fin-width {W_eff is 2 hfin + tfin of pmos_rvt} -body {
    set text [gw::read_text [file join $env(PDK_ROOT) asap7 models ngspice 7nm_TT.pm]]
    regexp {\.model\s+pmos_rvt\s.*?(?=\.model|$)} $text card
    regexp -nocase {\mhfin\s*=\s*(\S+)} $card -> hfin
    regexp -nocase {\mtfin\s*=\s*(\S+)} $card -> tfin
    expr {[gw::stress::fin_width tt] == 2.0 * $hfin + $tfin}
} -result 1

test stress-fin-no-hfin {a pmos_rvt card without hfin fails naming the file} -setup {
    set saved $env(PDK_ROOT)
    set env(PDK_ROOT) [file join $scratch pdk]
    set model [file join $scratch pdk asap7 models ngspice 7nm_TT.pm]
    gw::write_text $model ".model nmos_rvt bsimcmg_va type = 1\n+hfin = 3.2e-008 tfin = 6.5e-009\n.model pmos_rvt bsimcmg_va type = -1\n+tfin = 6.5e-009\n"
} -body {
    gw::stress::fin_width tt
} -cleanup {
    set env(PDK_ROOT) $saved
} -returnCodes error -result "pmos_rvt has no hfin in [file join $scratch pdk asap7 models ngspice 7nm_TT.pm]"

test stress-fin-no-card {a model file without pmos_rvt fails naming the file} -setup {
    set saved $env(PDK_ROOT)
    set env(PDK_ROOT) [file join $scratch pdk]
    set model [file join $scratch pdk asap7 models ngspice 7nm_TT.pm]
    gw::write_text $model ".model nmos_rvt bsimcmg_va type = 1\n+hfin = 3.2e-008 tfin = 6.5e-009\n"
} -body {
    gw::stress::fin_width tt
} -cleanup {
    set env(PDK_ROOT) $saved
} -returnCodes error -result "no pmos_rvt model in [file join $scratch pdk asap7 models ngspice 7nm_TT.pm]"

file delete -force $scratch
catch {file delete [file dirname $scratch]}
cleanupTests
