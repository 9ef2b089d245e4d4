* DFFLQx4_ASAP7_75t_R setup to the falling clock edge, D rising, at D 10 ps and CLK 80 ps
.include "model.pm"
.include "prepared.sp"
.include "offset.inc"
.option klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15 abstol=1.17e-9
.temp 25
.param ample=200p above={table_offset + 3p} below={table_offset - 3p}
vvdd vdd 0 0.7
vvss vss 0 0

* Written by hand with straight ramps, sharing no deck code with gatewear char,
* so that it is a second simulation of the table point. Three copies of the
* cell share CLK: one with D far ahead of the capturing clock edge, one 3 ps
* earlier than the table's setup time, and one 3 ps later.

* CLK falls through half swing at 100 ps, writing Q low while every D is low,
* and rises at 400 ps, both with 10 ps 10-90 % ramps (12.5 ps end to end). The
* capturing edge falls through half swing at 1000 ps with an 80 ps ramp (100
* ps end to end); each D rises through half swing its offset earlier, 10 ps ramp.
vclk clk 0 pwl(0 0.7 93.75p 0.7 106.25p 0 393.75p 0 406.25p 0.7 950p 0.7 1050p 0)
vd1 d1 0 pwl(0 0 {1000p - ample - 6.25p} 0 {1000p - ample + 6.25p} 0.7)
vd2 d2 0 pwl(0 0 {1000p - above - 6.25p} 0 {1000p - above + 6.25p} 0.7)
vd3 d3 0 pwl(0 0 {1000p - below - 6.25p} 0 {1000p - below + 6.25p} 0.7)
x1 vss vdd clk d1 q1 DFFLQx4_ASAP7_75t_R
x2 vss vdd clk d2 q2 DFFLQx4_ASAP7_75t_R
x3 vss vdd clk d3 q3 DFFLQx4_ASAP7_75t_R
c1 q1 0 2.88f
c2 q2 0 2.88f
c3 q3 0 2.88f

* Q is read at 700 ps, after the first clock edge and before any D edge.
.control
tran 1p 1500p
meas tran vwrite1 find v(q1) at=700p
meas tran vwrite2 find v(q2) at=700p
meas tran vwrite3 find v(q3) at=700p
meas tran vend1 find v(q1) at=1499p
meas tran vend2 find v(q2) at=1499p
meas tran vend3 find v(q3) at=1499p
meas tran dq1 trig v(clk) val=0.35 td=900p fall=1 targ v(q1) val=0.35 td=900p rise=1
echo "ample written $&vwrite1 vend $&vend1 dq $&dq1"
meas tran dq2 trig v(clk) val=0.35 td=900p fall=1 targ v(q2) val=0.35 td=900p rise=1
echo "above written $&vwrite2 vend $&vend2 dq $&dq2"
meas tran dq3 trig v(clk) val=0.35 td=900p fall=1 targ v(q3) val=0.35 td=900p rise=1
echo "below written $&vwrite3 vend $&vend3 dq $&dq3"
.endc
.end
