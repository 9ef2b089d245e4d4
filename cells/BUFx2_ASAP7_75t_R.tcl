# BUFx2: buffer. ABC's mappers need a buffer in the library they map onto.
cell BUFx2_ASAP7_75t_R
family INVBUF
settle 20

pin A input
pin Y output -function A

delay Y A -type combinational -sense positive_unate -init {A 0} -steps {
    {A 1 Y rise} {A 0 Y fall}
}

capacitance A {{}}

# Stress states: the input vector is the whole state.
state "" -output Y -order {A}
