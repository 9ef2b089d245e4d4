# constants that give A directly instead of the calibration
set constants {
    A {value 9.04e6 unit {V nm^-1 (C/cm^2)^-0.5 s^-0.25} note {assumed}}
}
