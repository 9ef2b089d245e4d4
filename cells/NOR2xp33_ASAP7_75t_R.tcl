# NOR2xp33: two-input NOR with a stack of two PMOS, part of the logic of the
# flop-to-flop path
cell NOR2xp33_ASAP7_75t_R
family SIMPLE
settle 40

pin A input
pin B input
pin Y output -function "(!A * !B)"

delay Y A -type combinational -sense negative_unate -init {A 0 B 0} -steps {
    {A 1 Y fall} {A 0 Y rise}
}
delay Y B -type combinational -sense negative_unate -init {A 0 B 0} -steps {
    {B 1 Y fall} {B 0 Y rise}
}

capacitance A {{B 0} {B 1}}
capacitance B {{A 0} {A 1}}

# Stress states: the input vector is the whole state.
state "" -output Y -order {A B}
