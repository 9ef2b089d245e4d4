# constants whose A is not a number
set constants {
    A {value 9.04e6x unit {V nm^-1 (C/cm^2)^-0.5 s^-0.25} note {calibration}}
}
