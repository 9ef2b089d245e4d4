// Four flops on one clock enable and one flop without, for the clock gate's
// mapping check. After five clock edges with the enable high every flop holds
// a value taken from the inputs, so the RTL and the mapped netlist agree from
// then on whatever they start from.
module gated (
    input  wire clk,
    input  wire en,
    input  wire a,
    input  wire b,
    input  wire c,
    output wire y,
    output wire z
);
    reg s1, s2, s3, s4, t;

    always @(posedge clk)
        if (en) begin
            s1 <= a & ~b;
            s2 <= s1 ^ c;
            s3 <= ~(s2 | a);
            s4 <= s3 | (b & c);
        end

    always @(posedge clk)
        t <= s4 ^ (a & en);

    assign y = s4;
    assign z = ~(s2 & t);
endmodule
