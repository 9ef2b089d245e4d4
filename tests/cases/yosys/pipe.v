// Four flops with logic between them, for the mapping check. Every flop
// takes its value from the inputs within four clock cycles, so the RTL and
// the mapped netlist agree from the fifth cycle on whatever they start from.
module pipe (
    input  wire clk,
    input  wire a,
    input  wire b,
    input  wire c,
    output wire y,
    output wire z
);
    reg s1, s2, s3, s4;

    always @(posedge clk) begin
        s1 <= a & ~b;
        s2 <= s1 ^ c;
        s3 <= ~(s2 | a);
        s4 <= s3 | (b & c);
    end

    assign y = s4;
    assign z = ~(s2 & s3);
endmodule
