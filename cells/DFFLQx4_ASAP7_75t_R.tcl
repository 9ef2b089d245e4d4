# DFFLQx4: falling-edge D flop with a true output only
cell DFFLQx4_ASAP7_75t_R
family SEQ
# The x4 output swings 10 % to 90 % in 421 ps at 184.32 fF (2.3 ps/fF), so
# half the wait per fF of the x1 flops still leaves it four times that.
settle 10

pin CLK input -clock true
pin D input
pin Q output -function IQ

group ff {IQ IQN} {clocked_on !CLK next_state D}

# A first clock edge writes the stored value, so no internal node needs an .ic.
delay Q CLK -type falling_edge -sense non_unate -init {CLK 1 D 0} -steps {
    {CLK 0 Q} {CLK 1} {D 1} {CLK 0 Q rise} {CLK 1} {D 0} {CLK 0 Q fall}
}

constraint D CLK -type setup_falling -output Q -rise {
    {test flop_setup init {CLK 1 D 0} prefix {{CLK 0 Q} {CLK 1}} data {D 1} clock {CLK 0} expect 1}
} -fall {
    {test flop_setup init {CLK 1 D 1} prefix {{CLK 0 Q} {CLK 1}} data {D 0} clock {CLK 0} expect 0}
}

# Hold is taken both with the stored value unchanged by the clock edge and
# with the edge writing a new value, because the second needs more time.
constraint D CLK -type hold_falling -output Q -rise {
    {test flop_hold init {CLK 1 D 0} prefix {{CLK 0 Q} {CLK 1}} data {D 1} clock {CLK 0} expect 0}
    {test flop_capture init {CLK 1 D 1} prefix {{CLK 0 Q} {CLK 1} {D 0}} data {D 1} clock {CLK 0} expect 0}
} -fall {
    {test flop_hold init {CLK 1 D 1} prefix {{CLK 0 Q} {CLK 1}} data {D 0} clock {CLK 0} expect 1}
    {test flop_capture init {CLK 1 D 0} prefix {{CLK 0 Q} {CLK 1} {D 1}} data {D 0} clock {CLK 0} expect 1}
}

# A low pulse captures at its leading edge, a high pulse at its trailing edge.
pulse CLK -when D -output Q \
    -rise {init {CLK 1 D 0} prefix {{CLK 0 Q} {D 1}} pulse CLK from trailing expect 1} \
    -fall {init {CLK 1 D 0} prefix {{CLK 0 Q} {CLK 1} {D 1}} pulse CLK from leading expect 1}
pulse CLK -when !D -output Q \
    -rise {init {CLK 1 D 1} prefix {{CLK 0 Q} {D 0}} pulse CLK from trailing expect 0} \
    -fall {init {CLK 1 D 1} prefix {{CLK 0 Q} {CLK 1} {D 0}} pulse CLK from leading expect 0}

capacitance CLK {{D 0} {D 1}}
capacitance D {{CLK 0} {CLK 1}}

# Stress states: a falling clock edge writes the stored value Q, then CLK and
# D are set.
state Q -probability D -output Q -order {CLK D} -write {
    0 {init {CLK 1 D 0} steps {{CLK 0 Q}}}
    1 {init {CLK 1 D 1} steps {{CLK 0 Q}}}
}
