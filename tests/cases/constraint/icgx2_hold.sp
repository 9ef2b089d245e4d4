* ICGx2_ASAP7_75t_R hold to the rising clock edge, ENA rising under SE low, at ENA 10 ps and CLK 80 ps
* Written out by hand as a second simulation for one constraint table point. It
* uses straight ramps and shares no deck code with gatewear char. Three copies
* of the cell share CLK: one with ENA rising the ample offset after the clock
* edge, one 3 ps later than the table's hold time, and one 3 ps earlier.
.include "model.pm"
.include "prepared.sp"
.include "offset.inc"
.option klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15 abstol=1.17e-9
.temp 25
.param ample=212.5p above={table_offset + 3p} below={table_offset - 3p}
vvdd vdd 0 0.7
vvss vss 0 0
vse se 0 0

* CLK rises through half swing at 100 ps with an 80 ps 10-90 % ramp (100 ps
* end to end) and starts to fall at 455 ps. That high time of 355 ps covers
* the ample offset (212.5 ps: both ramps and 100 ps), the ENA ramp's tail
* (6.25 ps) and GCLK's settle time at 1.44 fF (134.4 ps), so the ample ENA
* edge has ended and settled before CLK starts to fall and the latch opens
* again. Each ENA rises through half swing its offset after 100 ps, 10 ps ramp.
vclk clk 0 pwl(0 0 50p 0 150p 0.7 455p 0.7 555p 0)
vena1 ena1 0 pwl(0 0 {100p + ample - 6.25p} 0 {100p + ample + 6.25p} 0.7)
vena2 ena2 0 pwl(0 0 {100p + above - 6.25p} 0 {100p + above + 6.25p} 0.7)
vena3 ena3 0 pwl(0 0 {100p + below - 6.25p} 0 {100p + below + 6.25p} 0.7)
x1 vss vdd ena1 se clk gclk1 ICGx2_ASAP7_75t_R
x2 vss vdd ena2 se clk gclk2 ICGx2_ASAP7_75t_R
x3 vss vdd ena3 se clk gclk3 ICGx2_ASAP7_75t_R
c1 gclk1 0 1.44f
c2 gclk2 0 1.44f
c3 gclk3 0 1.44f

* GCLK is read from time zero, before any edge moves, to its settle time
* after CLK's falling half-swing point (505 ps). The latch node is read from
* CLK's rising half-swing point to the start of its falling ramp.
.control
tran 1p 690p
meas tran gmax1 max v(gclk1) from=0 to=690p
meas tran gmax2 max v(gclk2) from=0 to=690p
meas tran gmax3 max v(gclk3) from=0 to=690p
meas tran nmax1 max v(x1.n_m11_g) from=100p to=455p
meas tran nmax2 max v(x2.n_m11_g) from=100p to=455p
meas tran nmax3 max v(x3.n_m11_g) from=100p to=455p
echo "ample gmax $&gmax1 node $&nmax1"
echo "above gmax $&gmax2 node $&nmax2"
echo "below gmax $&gmax3 node $&nmax3"
.endc
.end
