# INVx1: inverter, part of the logic of the flop-to-flop path
cell INVx1_ASAP7_75t_R
family INVBUF
settle 40

pin A input
pin Y output -function !A

delay Y A -type combinational -sense negative_unate -init {A 0} -steps {
    {A 1 Y fall} {A 0 Y rise}
}

capacitance A {{}}

# Stress states: the input vector is the whole state.
state "" -output Y -order {A}
