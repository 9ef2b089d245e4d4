// The flop-to-flop path of the proof: a launch DFFHQNx1, INVx1 and NOR2xp33,
// and a capture DFFHQNx1, all on one clock.
module f2f (
    input  wire clk,
    input  wire d,
    input  wire b,
    output wire q
);
    wire launch_qn, inv_y, nor_y;

    DFFHQNx1_ASAP7_75t_R launch (.CLK(clk), .D(d), .QN(launch_qn));
    INVx1_ASAP7_75t_R inv (.A(launch_qn), .Y(inv_y));
    NOR2xp33_ASAP7_75t_R nor2 (.A(inv_y), .B(b), .Y(nor_y));
    DFFHQNx1_ASAP7_75t_R capture (.CLK(clk), .D(nor_y), .QN(q));
endmodule
