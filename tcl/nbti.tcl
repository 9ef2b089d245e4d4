# NBTI threshold shift of one PMOS (Luo et al., PATMOS 2007, Section 2)

namespace eval gw::nbti {
    namespace export load_constants calibrate temperature xi eta condition shift traditional
    variable required {
        T_ox C_ox E_0 E_a k_B T_TT T_SS T_FF overdrive_exponent time_exponent
        duty_coefficient full_margin seconds_per_year calibration_shift
        calibration_vsg calibration_years
    }
}

interp alias {} ::gw::nbti::Fail {} ::gw::fail_module NBTI

interp alias {} ::gw::nbti::IsNumber {} ::gw::is_number

proc gw::nbti::CheckNumber {what v} {
    if {![IsNumber $v]} {
        Fail NUMBER "$what is not a number: \"$v\""
    }
}

proc gw::nbti::Value {constants key} {
    if {[catch {dict exists $constants $key value} found] || !$found} {
        Fail KEY "constants have no value for $key"
    }
    set v [dict get $constants $key value]
    CheckNumber "constant $key" $v
    return $v
}

proc gw::nbti::load_constants {path} {
    variable required
    if {![file readable $path]} {
        Fail FILE "constants file $path does not exist or cannot be read"
    }
    set text [gw::read_text $path]

    # The file is evaluated in a safe child so it can only set variables.
    set child [interp create -safe]
    set failed [catch {
        $child eval $text
        $child eval {set constants}
    } constants]
    interp delete $child
    if {$failed} {
        Fail FILE "constants file $path: $constants"
    }

    if {[catch {dict size $constants}]} {
        Fail FORMAT "constants file $path: constants is not a dict"
    }
    if {[dict exists $constants A]} {
        Fail KEY "constants file $path sets A, which is solved from the calibration entries"
    }
    foreach key $required {
        if {![dict exists $constants $key]} {
            Fail KEY "constants file $path has no $key"
        }
        set entry [dict get $constants $key]
        foreach field {value unit note} {
            if {[catch {dict exists $entry $field} found] || !$found} {
                Fail FORMAT "constants file $path: $key has no $field"
            }
        }
        set v [dict get $entry value]
        if {![IsNumber $v]} {
            Fail NUMBER "constants file $path: $key value is not a number: \"$v\""
        }
    }
    return $constants
}

# Solves A so that one PMOS under full DC stress at calibration_vsg and the TT
# temperature shifts by calibration_shift after calibration_years, with vth
# our own |V_th| of pmos_rvt at TT. The shift is linear in A.
proc gw::nbti::calibrate {constants vth} {
    CheckNumber vth $vth
    set vsg [Value $constants calibration_vsg]
    set target [Value $constants calibration_shift]
    set years [Value $constants calibration_years]
    set temperature [Value $constants T_TT]
    if {$target <= 0} { Fail RANGE "calibration_shift $target V is not positive" }
    set trial [dict merge $constants [dict create A [dict create value 1.0 unit "" note ""]]]
    set unit [shift [list [list $vsg 1.0]] $years $temperature $vth $trial]
    set A [expr {$target / $unit}]
    dict set constants A [dict create value $A unit {V nm^-1 (C/cm^2)^-0.5 s^-0.25} \
        note [format "Solved so that full DC stress at %g V and %g K gives %g mV after %g years, with our own |V_th| of %.4f V at TT" \
            $vsg $temperature [expr {1000.0 * $target}] $years $vth]]
    return $constants
}

proc gw::nbti::temperature {corner constants} {
    Value $constants T_[string toupper [gw::corner_name $corner]]
}

# xi(0) is taken as 0 rather than the limit 1, so an unstressed PMOS does not age.
proc gw::nbti::xi {p constants} {
    CheckNumber "duty cycle p" $p
    if {$p < 0 || $p > 1} {
        Fail RANGE "duty cycle p = $p lies outside \[0, 1\]"
    }
    set c [Value $constants duty_coefficient]
    if {$p == 0} { return 0.0 }
    expr {pow($p, $c * $p)}
}

proc gw::nbti::eta {vsg vth temperature constants} {
    CheckNumber vsg $vsg
    CheckNumber vth $vth
    CheckNumber temperature $temperature
    if {$vsg <= $vth} {
        Fail STRESS "vsg $vsg V does not exceed vth $vth V, so there is no stress"
    }
    if {$temperature <= 0} {
        Fail RANGE "temperature $temperature K is not positive"
    }
    foreach key {A T_ox C_ox E_0 E_a k_B overdrive_exponent} {
        set $key [Value $constants $key]
    }

    set overdrive [expr {$vsg - $vth}]
    set field [expr {$overdrive / $T_ox}]
    expr {$A * $T_ox * pow($C_ox * $overdrive, $overdrive_exponent)
          * exp($field / $E_0) * exp(-$E_a / ($k_B * $temperature))}
}

proc gw::nbti::condition {vsg vdd vth constants} {
    CheckNumber vsg $vsg
    CheckNumber vdd $vdd
    CheckNumber vth $vth
    set margin [Value $constants full_margin]
    if {$vsg <= $vth} { return relaxed }
    if {$vsg >= $vdd - $margin} { return full }
    return partial
}

proc gw::nbti::shift {conditions years temperature vth constants} {
    CheckNumber years $years
    if {$years < 0} {
        Fail RANGE "years $years is negative"
    }
    if {[catch {llength $conditions}]} {
        Fail FORMAT "conditions is not a list: $conditions"
    }

    # check every condition and sum p_s
    set total 0.0
    set index 0
    foreach pair $conditions {
        if {[catch {llength $pair} length] || $length != 2} {
            Fail FORMAT "condition $index is not a {vsg probability} pair: $pair"
        }
        lassign $pair vsg probability
        CheckNumber "condition $index vsg" $vsg
        CheckNumber "condition $index probability" $probability
        if {$probability < 0} {
            Fail RANGE "condition $index probability $probability is negative"
        }
        set total [expr {$total + $probability}]
        incr index
    }
    if {$total > 1 + 1e-9} {
        Fail RANGE "condition probabilities add up to $total, more than 1"
    }
    if {$total == 0} { return 0.0 }

    # Rounding can leave p_s a hair above 1, which xi would refuse.
    set factor [xi [expr {min($total, 1.0)}] $constants]
    set seconds [expr {$years * [Value $constants seconds_per_year]}]
    set growth [expr {pow($seconds, [Value $constants time_exponent])}]

    # probability-weighted mix
    set mix 0.0
    set index 0
    foreach pair $conditions {
        lassign $pair vsg probability
        if {[catch {eta $vsg $vth $temperature $constants} eta options]} {
            return -code error -errorcode [dict get $options -errorcode] "condition $index: $eta"
        }
        set mix [expr {$mix + ($probability / $total) * $eta * $factor * $growth}]
        incr index
    }
    return $mix
}

proc gw::nbti::traditional {shifts} {
    if {[catch {llength $shifts} count]} {
        Fail FORMAT "shifts is not a list: $shifts"
    }
    if {$count == 0} {
        Fail EMPTY "no shifts to pick the greatest from"
    }
    set index 0
    foreach v $shifts {
        CheckNumber "shift $index" $v
        incr index
    }
    tcl::mathfunc::max {*}$shifts
}
