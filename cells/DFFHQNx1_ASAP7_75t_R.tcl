# DFFHQNx1: rising-edge D flop with an inverted output only
cell DFFHQNx1_ASAP7_75t_R
family SEQ
settle 20

pin CLK input -clock true
pin D input
pin QN output -function IQN

group ff {IQN IQNN} {clocked_on CLK next_state !D}

# A first clock edge writes the stored value, so no internal node needs an .ic.
delay QN CLK -type rising_edge -sense non_unate -init {CLK 0 D 0} -steps {
    {CLK 1 QN} {CLK 0} {D 1} {CLK 1 QN fall} {CLK 0} {D 0} {CLK 1 QN rise}
}

constraint D CLK -type setup_rising -output QN -rise {
    {test flop_setup init {CLK 0 D 0} prefix {{CLK 1 QN} {CLK 0}} data {D 1} clock {CLK 1} expect 0}
} -fall {
    {test flop_setup init {CLK 0 D 1} prefix {{CLK 1 QN} {CLK 0}} data {D 0} clock {CLK 1} expect 1}
}

# Hold is taken both with the stored value unchanged by the clock edge and
# with the edge writing a new value, because the second needs more time.
constraint D CLK -type hold_rising -output QN -rise {
    {test flop_hold init {CLK 0 D 0} prefix {{CLK 1 QN} {CLK 0}} data {D 1} clock {CLK 1} expect 1}
    {test flop_capture init {CLK 0 D 1} prefix {{CLK 1 QN} {CLK 0} {D 0}} data {D 1} clock {CLK 1} expect 1}
} -fall {
    {test flop_hold init {CLK 0 D 1} prefix {{CLK 1 QN} {CLK 0}} data {D 0} clock {CLK 1} expect 0}
    {test flop_capture init {CLK 0 D 0} prefix {{CLK 1 QN} {CLK 0} {D 1}} data {D 0} clock {CLK 1} expect 0}
}

# A high pulse captures at its leading edge, a low pulse at its trailing edge.
pulse CLK -when D -output QN \
    -rise {init {CLK 0 D 0} prefix {{CLK 1 QN} {CLK 0} {D 1}} pulse CLK from leading expect 0} \
    -fall {init {CLK 0 D 0} prefix {{CLK 1 QN} {D 1}} pulse CLK from trailing expect 0}
pulse CLK -when !D -output QN \
    -rise {init {CLK 0 D 1} prefix {{CLK 1 QN} {CLK 0} {D 0}} pulse CLK from leading expect 1} \
    -fall {init {CLK 0 D 1} prefix {{CLK 1 QN} {D 0}} pulse CLK from trailing expect 1}

capacitance CLK {{D 0} {D 1}}
capacitance D {{CLK 0} {CLK 1}}

# Stress states: a clock edge writes the stored value Q, then CLK and D are set.
state Q -probability D -output QN -order {CLK D} -write {
    0 {init {CLK 0 D 0} steps {{CLK 1 QN}}}
    1 {init {CLK 0 D 1} steps {{CLK 1 QN}}}
}
