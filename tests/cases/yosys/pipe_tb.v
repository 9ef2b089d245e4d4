// Drives the RTL and the mapped netlist of pipe with the same random inputs
// and counts the cycles, from the fifth on, where their outputs differ.
`timescale 1ns / 1ps
module pipe_tb;
    reg clk = 0;
    reg a = 0, b = 0, c = 0;
    wire y_rtl, z_rtl, y_mapped, z_mapped;
    integer cycle, mismatches, seed;

    pipe rtl (.clk(clk), .a(a), .b(b), .c(c), .y(y_rtl), .z(z_rtl));
    pipe_mapped mapped (.clk(clk), .a(a), .b(b), .c(c), .y(y_mapped), .z(z_mapped));

    initial begin
        seed = 17;
        mismatches = 0;
        for (cycle = 0; cycle < 400; cycle = cycle + 1) begin
            #5 clk = 1;
            #2 a = $random(seed); b = $random(seed); c = $random(seed);
            #3 clk = 0;
            #4;
            if (cycle >= 4 && (y_rtl !== y_mapped || z_rtl !== z_mapped)) begin
                mismatches = mismatches + 1;
                $display("mismatch at cycle %0d: y %b against %b, z %b against %b",
                         cycle, y_rtl, y_mapped, z_rtl, z_mapped);
            end
        end
        $display("simulated %0d cycles, %0d mismatches", cycle, mismatches);
        $finish;
    end
endmodule
