* DHLx2_ASAP7_75t_R setup to the falling clock edge, D rising, at D 10 ps and CLK 80 ps
* Written out by hand as a second simulation for one constraint table point. It
* uses straight ramps and shares no deck code with gatewear char. Three copies
* of the cell share CLK: one with D far ahead of the clock edge, one 3 ps
* earlier than the table's setup time, and one 3 ps later.
.include "model.pm"
.include "prepared.sp"
.include "offset.inc"
.option klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15 abstol=1.17e-9
.temp 25
.param ample=200p above={table_offset + 3p} below={table_offset - 3p}
vvdd vdd 0 0.7
vvss vss 0 0

* CLK falls through half swing at 1000 ps with an 80 ps 10-90 % ramp (100 ps
* end to end); each D rises through half swing its offset earlier, 10 ps ramp.
vclk clk 0 pwl(0 0.7 950p 0.7 1050p 0)
vd1 d1 0 pwl(0 0 {1000p - ample - 6.25p} 0 {1000p - ample + 6.25p} 0.7)
vd2 d2 0 pwl(0 0 {1000p - above - 6.25p} 0 {1000p - above + 6.25p} 0.7)
vd3 d3 0 pwl(0 0 {1000p - below - 6.25p} 0 {1000p - below + 6.25p} 0.7)
x1 vss vdd clk d1 q1 DHLx2_ASAP7_75t_R
x2 vss vdd clk d2 q2 DHLx2_ASAP7_75t_R
x3 vss vdd clk d3 q3 DHLx2_ASAP7_75t_R
c1 q1 0 1.44f
c2 q2 0 1.44f
c3 q3 0 1.44f

.control
tran 1p 1500p
meas tran vend1 find v(q1) at=1499p
meas tran vend2 find v(q2) at=1499p
meas tran vend3 find v(q3) at=1499p
meas tran dq1 trig v(d1) val=0.35 rise=1 targ v(q1) val=0.35 rise=1
meas tran dq2 trig v(d2) val=0.35 rise=1 targ v(q2) val=0.35 rise=1
echo "ample vend $&vend1 dq $&dq1"
echo "above vend $&vend2 dq $&dq2"
meas tran dq3 trig v(d3) val=0.35 rise=1 targ v(q3) val=0.35 rise=1
echo "below vend $&vend3 dq $&dq3"
.endc
.end
