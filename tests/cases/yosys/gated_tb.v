// Drives the RTL and the mapped netlist of gated with the same random inputs,
// the enable high for the first six clock edges, and counts the cycles after
// those where their outputs differ.
`timescale 1ns / 1ps
module gated_tb;
    reg clk = 0;
    reg en = 1, a = 0, b = 0, c = 0;
    wire y_rtl, z_rtl, y_mapped, z_mapped;
    integer cycle, mismatches, held, seed;

    gated rtl (.clk(clk), .en(en), .a(a), .b(b), .c(c), .y(y_rtl), .z(z_rtl));
    gated_mapped mapped (.clk(clk), .en(en), .a(a), .b(b), .c(c), .y(y_mapped), .z(z_mapped));

    initial begin
        seed = 23;
        mismatches = 0;
        held = 0;
        for (cycle = 0; cycle < 400; cycle = cycle + 1) begin
            #5 clk = 1;
            #2 a = $random(seed); b = $random(seed); c = $random(seed);
            en = cycle < 5 ? 1 : $random(seed);
            held = held + !en;
            #3 clk = 0;
            #4;
            if (cycle >= 6 && (y_rtl !== y_mapped || z_rtl !== z_mapped)) begin
                mismatches = mismatches + 1;
                $display("mismatch at cycle %0d: y %b against %b, z %b against %b",
                         cycle, y_rtl, y_mapped, z_rtl, z_mapped);
            end
        end
        $display("simulated %0d cycles, %0d mismatches, enable low in %0d", cycle, mismatches, held);
        $finish;
    end
endmodule
