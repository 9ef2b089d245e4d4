// Hand-written model of ICGx2_ASAP7_75t_R, as Yosys cannot read its statetable.
// check_mapping.tcl compares the library's statetable and GCLK function with
// the ones below before it simulates with this model.
module ICGx2_ASAP7_75t_R (CLK, ENA, SE, GCLK);
    input CLK, ENA, SE;
    output GCLK;
    reg IQ;

    // latch open while CLK is low
    always @*
        if (!CLK) IQ = ENA | SE;

    assign GCLK = CLK & IQ;
endmodule
