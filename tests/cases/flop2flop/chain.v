// A lightly loaded launch DFFHQNx1 driving a chain of the kit's gates:
// NAND2xp33 and NOR2xp33 from its SIMPLE library and two INVx1 from its
// INVBUF library, with an INVx1 as side load on two of the stages, into a
// capture DFFHQNx1.
module chain (
    input  wire clk,
    input  wire d,
    input  wire one,
    input  wire zero,
    output wire q,
    output wire side1,
    output wire side2
);
    wire launch_qn, nand_y, inv_y, nor_y, last_y;

    DFFHQNx1_ASAP7_75t_R launch (.CLK(clk), .D(d), .QN(launch_qn));
    NAND2xp33_ASAP7_75t_R nand2 (.A(launch_qn), .B(one), .Y(nand_y));
    INVx1_ASAP7_75t_R inv (.A(nand_y), .Y(inv_y));
    INVx1_ASAP7_75t_R fanout1 (.A(inv_y), .Y(side1));
    NOR2xp33_ASAP7_75t_R nor2 (.A(inv_y), .B(zero), .Y(nor_y));
    INVx1_ASAP7_75t_R fanout2 (.A(nor_y), .Y(side2));
    INVx1_ASAP7_75t_R last (.A(nor_y), .Y(last_y));
    DFFHQNx1_ASAP7_75t_R capture (.CLK(clk), .D(last_y), .QN(q));
endmodule
