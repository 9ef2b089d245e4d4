# constants whose T_ox is not a number
set constants {
    T_ox {value 1.0x unit nm note {assumed}}
}
