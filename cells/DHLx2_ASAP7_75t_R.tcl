# DHLx2: latch, transparent while CLK is high
cell DHLx2_ASAP7_75t_R
family SEQ
settle 10

pin CLK input -clock true
pin D input
pin Q output -function IQ

group latch {IQ IQN} {data_in D enable CLK}

delay Q CLK -type rising_edge -sense non_unate -init {CLK 1 D 0} -steps {
    {CLK 0} {D 1} {CLK 1 Q rise} {CLK 0} {D 0} {CLK 1 Q fall}
}
delay Q D -type combinational -sense positive_unate -init {CLK 1 D 0} -steps {
    {D 1 Q rise} {D 0 Q fall}
}

# Setup and hold are taken to the closing (falling) edge of CLK.
constraint D CLK -type setup_falling -output Q -rise {
    {test latch_setup init {CLK 1 D 0} prefix {} data {D 1} clock {CLK 0} expect 1}
} -fall {
    {test latch_setup init {CLK 1 D 1} prefix {} data {D 0} clock {CLK 0} expect 0}
}

constraint D CLK -type hold_falling -output Q -rise {
    {test latch_hold init {CLK 1 D 0} prefix {} data {D 1} clock {CLK 0} expect 0}
} -fall {
    {test latch_hold init {CLK 1 D 1} prefix {} data {D 0} clock {CLK 0} expect 1}
}

pulse CLK -when D -output Q \
    -rise {init {CLK 1 D 0} prefix {{CLK 0} {D 1}} pulse CLK from leading expect 1}
pulse CLK -when !D -output Q \
    -rise {init {CLK 1 D 1} prefix {{CLK 0} {D 0}} pulse CLK from leading expect 0}

capacitance CLK {{D 0} {D 1}}
capacitance D {{CLK 0} {CLK 1}}

# Stress states: closing the latch writes the stored value Q, then CLK and D
# are set. While CLK is high the latch is transparent and Q equals D.
state Q -probability D -transparent {CLK 1} -output Q -order {CLK D} -write {
    0 {init {CLK 1 D 0} steps {{CLK 0 Q}}}
    1 {init {CLK 1 D 1} steps {{CLK 0 Q}}}
}
