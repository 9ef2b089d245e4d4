* ICGx2_ASAP7_75t_R setup to the rising clock edge, ENA rising under SE low, at ENA 10 ps and CLK 80 ps
* Written out by hand as a second simulation for one constraint table point,
* sharing no deck code with gatewear char. Three copies of the cell share CLK:
* one with ENA rising the ample offset before the clock edge, one 3 ps earlier
* than the table's setup time, and one 3 ps later.
.include "model.pm"
.include "prepared.sp"
.include "offset.inc"
.option klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15 abstol=1.17e-9
.temp 25
.param ample=212.5p above={table_offset + 3p} below={table_offset - 3p}
.param t1={250p - ample - 4.9858p} t2={250p - above - 4.9858p} t3={250p - below - 4.9858p}
vvdd vdd 0 0.7
vvss vss 0 0
vse se 0 0

* The rising CLK and ENA edges follow the kit's PreDriver20.5 waveform at 80
* ps and 10 ps, typed in from the kit's Liberty header. Straight ramps put this
* point's setup about 4 ps later than the table, because here the delay comes
* up to 1.1 times the ample delay slowly.
* CLK rises through half swing at 250 ps (39.89 ps into its 106.5 ps ramp),
* starts to fall at 605 ps, high for 355 ps as in the hold deck, and falls on
* a straight 100 ps ramp. Each ENA rises through half swing (4.986 ps into its
* 13.31 ps ramp) its offset before 250 ps.
vclk clk 0 pwl(0 0 210.113p 0 216.113p 0.021 220.113p 0.07 223.613p 0.111121 227.613p 0.15489
+ 231.613p 0.195562 235.613p 0.233459 239.613p 0.26887 244.113p 0.306056 253.113p 0.373242
+ 258.113p 0.407071 263.113p 0.438805 274.113p 0.502518 286.113p 0.564589 300.113p 0.63
+ 309.613p 0.671288 316.613p 0.7 605p 0.7 705p 0)
vena1 ena1 0 pwl(0 0 {t1 + 0p} 0 {t1 + 0.75p} 0.021 {t1 + 1.25p} 0.07 {t1 + 1.6875p} 0.111121 {t1 + 2.1875p} 0.15489 {t1 + 2.6875p} 0.195562
+ {t1 + 3.1875p} 0.233459 {t1 + 3.6875p} 0.26887 {t1 + 4.25p} 0.306056 {t1 + 5.375p} 0.373242 {t1 + 6p} 0.407071 {t1 + 6.625p} 0.438805
+ {t1 + 8p} 0.502518 {t1 + 9.5p} 0.564589 {t1 + 11.25p} 0.63 {t1 + 12.4375p} 0.671288 {t1 + 13.3125p} 0.7)
vena2 ena2 0 pwl(0 0 {t2 + 0p} 0 {t2 + 0.75p} 0.021 {t2 + 1.25p} 0.07 {t2 + 1.6875p} 0.111121 {t2 + 2.1875p} 0.15489 {t2 + 2.6875p} 0.195562
+ {t2 + 3.1875p} 0.233459 {t2 + 3.6875p} 0.26887 {t2 + 4.25p} 0.306056 {t2 + 5.375p} 0.373242 {t2 + 6p} 0.407071 {t2 + 6.625p} 0.438805
+ {t2 + 8p} 0.502518 {t2 + 9.5p} 0.564589 {t2 + 11.25p} 0.63 {t2 + 12.4375p} 0.671288 {t2 + 13.3125p} 0.7)
vena3 ena3 0 pwl(0 0 {t3 + 0p} 0 {t3 + 0.75p} 0.021 {t3 + 1.25p} 0.07 {t3 + 1.6875p} 0.111121 {t3 + 2.1875p} 0.15489 {t3 + 2.6875p} 0.195562
+ {t3 + 3.1875p} 0.233459 {t3 + 3.6875p} 0.26887 {t3 + 4.25p} 0.306056 {t3 + 5.375p} 0.373242 {t3 + 6p} 0.407071 {t3 + 6.625p} 0.438805
+ {t3 + 8p} 0.502518 {t3 + 9.5p} 0.564589 {t3 + 11.25p} 0.63 {t3 + 12.4375p} 0.671288 {t3 + 13.3125p} 0.7)
x1 vss vdd ena1 se clk gclk1 ICGx2_ASAP7_75t_R
x2 vss vdd ena2 se clk gclk2 ICGx2_ASAP7_75t_R
x3 vss vdd ena3 se clk gclk3 ICGx2_ASAP7_75t_R
c1 gclk1 0 1.44f
c2 gclk2 0 1.44f
c3 gclk3 0 1.44f

* GCLK is read to its settle time after CLK's falling half-swing point (655
* ps). Delay and high time are taken at half swing, from the start of CLK's
* rising ramp on.
.control
tran 1p 840p
meas tran vend1 find v(gclk1) at=839p
meas tran vend2 find v(gclk2) at=839p
meas tran vend3 find v(gclk3) at=839p
meas tran gmax1 max v(gclk1) from=0 to=840p
meas tran gmax2 max v(gclk2) from=0 to=840p
meas tran gmax3 max v(gclk3) from=0 to=840p
meas tran dq1 trig v(clk) val=0.35 td=200p rise=1 targ v(gclk1) val=0.35 td=200p rise=1
meas tran width1 trig v(gclk1) val=0.35 td=200p rise=1 targ v(gclk1) val=0.35 td=200p fall=1
echo "ample vend $&vend1 gmax $&gmax1 dq $&dq1 width $&width1"
meas tran dq2 trig v(clk) val=0.35 td=200p rise=1 targ v(gclk2) val=0.35 td=200p rise=1
meas tran width2 trig v(gclk2) val=0.35 td=200p rise=1 targ v(gclk2) val=0.35 td=200p fall=1
echo "above vend $&vend2 gmax $&gmax2 dq $&dq2 width $&width2"
meas tran dq3 trig v(clk) val=0.35 td=200p rise=1 targ v(gclk3) val=0.35 td=200p rise=1
meas tran width3 trig v(gclk3) val=0.35 td=200p rise=1 targ v(gclk3) val=0.35 td=200p fall=1
echo "below vend $&vend3 gmax $&gmax3 dq $&dq3 width $&width3"
.endc
.end
