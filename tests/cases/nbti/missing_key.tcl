# constants without E_a
set constants {
    T_ox {value 1.0 unit nm note {assumed}}
    C_ox {value 3.45306e-6 unit F/cm^2 note {from T_ox}}
    E_0 {value 0.335 unit V/nm note {assumed}}
}
