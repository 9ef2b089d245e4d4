# NBTI model inputs as {value unit note}, all assumed. |V_th| comes from our own
# ngspice run per corner, and A is solved from the calibration entries with the
# |V_th| of pmos_rvt at TT.

set constants {}
foreach {key value unit note} {
    T_ox 1.0 nm
        {Assumed equivalent oxide thickness of the 7 nm FinFET gate stack}
    E_0 0.335 V/nm
        {Assumed field constant of the predictive term}
    E_a 0.49 eV
        {Assumed activation energy, a value typical of published NBTI fits}
    k_B 8.617e-5 eV/K
        {Boltzmann constant}
    T_TT 298.15 K
        {Stress temperature at TT, the corner temperature of 25 C}
    T_SS 373.15 K
        {Stress temperature at SS, the corner temperature of 100 C}
    T_FF 273.15 K
        {Stress temperature at FF, the corner temperature of 0 C}
    overdrive_exponent 0.5 1
        {Square root on the overdrive term, kept as an input because the transcription we work from loses the root sign}
    time_exponent 0.25 1
        {Long-term t^(1/4) growth of the shift}
    duty_coefficient 0.27 1
        {Coefficient c in the duty-cycle factor xi(p) = p^(c p)}
    full_margin 0.05 V
        {A PMOS is fully stressed when its V_sg is within this of VDD}
    seconds_per_year 3.15576e7 s
        {Julian year of 365.25 days}
    calibration_shift 0.030 V
        {Assumed shift of a PMOS under full DC stress at calibration_vsg and the TT temperature after calibration_years; A is solved from it}
    calibration_vsg 0.7 V
        {Full DC stress at the TT supply}
    calibration_years 10 y
        {Stress time of the calibration}
} {
    dict set constants $key [dict create value $value unit $unit note $note]
}

# oxide capacitance from T_ox
set permittivity [expr {3.9 * 8.854e-14}]
dict set constants C_ox [dict create \
    value [expr {$permittivity / ([dict get $constants T_ox value] * 1e-7)}] \
    unit F/cm^2 \
    note "SiO2 permittivity 3.9 x 8.854e-14 F/cm over T_ox"]
