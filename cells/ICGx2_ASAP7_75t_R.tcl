# ICGx2: clock gate, a latch on ENA and SE that is open while CLK is low
cell ICGx2_ASAP7_75t_R
family SEQ
settle 10

attribute clock_gating_integrated_cell latch_posedge_precontrol

# IQ itself: the gate net of the NAND input that the latch drives. The GCLK
# NAND hides this node while CLK is high, so the hold tests watch it.
latch_node N_M11_g

pin CLK input -clock true -flags clock_gate_clock_pin
pin ENA input -flags clock_gate_enable_pin
pin SE input -flags clock_gate_test_pin
pin GCLK output -state_function {CLK & IQ} -flags clock_gate_out_pin
pin IQ internal -internal_node IQ

group statetable {{CLK ENA SE} IQ} {
    table {L L L : - : L, L L H : - : H, L H L : - : H, L H H : - : H, H - - : - : N}
}

# GCLK follows CLK in each enabling state.
delay GCLK CLK -type combinational -sense positive_unate -states {
    {init {CLK 0 ENA 1 SE 0} steps {{CLK 1 GCLK rise} {CLK 0 GCLK fall}}}
    {init {CLK 0 ENA 0 SE 1} steps {{CLK 1 GCLK rise} {CLK 0 GCLK fall}}}
    {init {CLK 0 ENA 1 SE 1} steps {{CLK 1 GCLK rise} {CLK 0 GCLK fall}}}
}

# IQ captured high, then both inputs dropped while CLK is high
delay GCLK CLK -type combinational_fall -sense positive_unate -when {!ENA & !SE} \
    -init {CLK 0 ENA 1 SE 1} -steps {{CLK 1 GCLK} {ENA 0} {SE 0} {CLK 0 GCLK fall}}

# ENA counts only while SE is low, and SE only while ENA is low. A rising
# enable must reach the latch before CLK rises and a falling one must not.
constraint ENA CLK -type setup_rising -output GCLK -when !SE -rise {
    {test gate_pass init {CLK 0 ENA 0 SE 0} prefix {} data {ENA 1} clock {CLK 1} expect 1}
} -fall {
    {test gate_block init {CLK 0 ENA 1 SE 0} prefix {} data {ENA 0} clock {CLK 1} expect 0}
}
constraint ENA CLK -type hold_rising -output GCLK -when !SE -rise {
    {test gate_block init {CLK 0 ENA 0 SE 0} prefix {} data {ENA 1} clock {CLK 1} expect 0}
} -fall {
    {test gate_pass init {CLK 0 ENA 1 SE 0} prefix {} data {ENA 0} clock {CLK 1} expect 1}
}
constraint SE CLK -type setup_rising -output GCLK -when !ENA -rise {
    {test gate_pass init {CLK 0 ENA 0 SE 0} prefix {} data {SE 1} clock {CLK 1} expect 1}
} -fall {
    {test gate_block init {CLK 0 ENA 0 SE 1} prefix {} data {SE 0} clock {CLK 1} expect 0}
}
constraint SE CLK -type hold_rising -output GCLK -when !ENA -rise {
    {test gate_block init {CLK 0 ENA 0 SE 0} prefix {} data {SE 1} clock {CLK 1} expect 0}
} -fall {
    {test gate_pass init {CLK 0 ENA 0 SE 1} prefix {} data {SE 0} clock {CLK 1} expect 1}
}

# Enabled, a high CLK pulse must come through GCLK whole, and a low pulse must
# be long enough for the open latch to raise IQ from a closed low state, so
# that GCLK rises with CLK in time. Disabled, a low pulse must be long enough
# for the latch to drop IQ, so that GCLK stays low after CLK rises again.
pulse CLK -when {ENA | SE} -output GCLK \
    -rise {init {CLK 0 ENA 1 SE 0} prefix {} pulse CLK test gate_pulse from leading expect 0} \
    -fall {init {CLK 0 ENA 0 SE 0} prefix {{CLK 1 GCLK} {ENA 1}} pulse CLK from trailing expect 1}
pulse CLK -when {!ENA & !SE} -output GCLK \
    -fall {init {CLK 0 ENA 1 SE 0} prefix {{CLK 1 GCLK} {ENA 0}} pulse CLK test gate_close from trailing expect 0}

capacitance CLK {{ENA 0 SE 0} {ENA 1 SE 0}}
capacitance ENA {{CLK 0 SE 0} {CLK 1 SE 0}}
capacitance SE {{CLK 0 ENA 0} {CLK 1 ENA 0}}

# Stress states: a rising CLK edge writes IQ, then CLK, ENA and SE are set.
# While CLK is low the latch is open and IQ is ENA | SE.
state IQ -probability {ENA | SE} -transparent {CLK 0} -output GCLK -order {CLK ENA SE} -write {
    0 {init {CLK 0 ENA 0 SE 0} steps {{CLK 1 GCLK}}}
    1 {init {CLK 0 ENA 1 SE 0} steps {{CLK 1 GCLK}}}
}
