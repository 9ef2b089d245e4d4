// Our flops around gates of another library: the launch DFFHQNx1 drives the
// kit's INVx1 on the path and two more INVx1 beside it, and the kit's BUFx2
// drives the capture DFFHQNx1.
module mixed (
    input  wire clk,
    input  wire d,
    output wire q,
    output wire side1,
    output wire side2
);
    wire launch_qn, inv_y, buf_y;

    DFFHQNx1_ASAP7_75t_R launch (.CLK(clk), .D(d), .QN(launch_qn));
    INVx1_ASAP7_75t_R inv (.A(launch_qn), .Y(inv_y));
    INVx1_ASAP7_75t_R fanout1 (.A(launch_qn), .Y(side1));
    INVx1_ASAP7_75t_R fanout2 (.A(launch_qn), .Y(side2));
    BUFx2_ASAP7_75t_R buffer (.A(inv_y), .Y(buf_y));
    DFFHQNx1_ASAP7_75t_R capture (.CLK(clk), .D(buf_y), .QN(q));
endmodule
