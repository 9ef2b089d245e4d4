* DFFHQNx1_ASAP7_75t_R CLK to QN rising, CLK at 40 ps and QN at 23.04 fF, fresh and aged side by side
* Written out by hand as a second simulation of one aged table point. The aged
* copy (hand_aged.sp) carries its own gate sources, set from shifts.inc, and
* the deck shares no code with gatewear age.
.include "model.pm"
.include "prepared.sp"
.include "hand_aged.sp"
.include "shifts.inc"
.option klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15 abstol=1.17e-9
.temp 25
vvdd vdd 0 0.7
vvss vss 0 0

* D high from the start. CLK rises at 100 ps and writes it (QN low), D falls
* at 400 ps, and CLK rises again from 600 ps with the kit's driver waveform
* for 40 ps (PreDriver20.5, 53.25 ps end to end, half swing at 619.94 ps).
vd d 0 pwl(0 0.7 400p 0.7 412.5p 0)
vclk clk 0 pwl(0 0 100p 0 112.5p 0.7 300p 0.7 312.5p 0
+ 600p 0 603p 0.021 605p 0.07 606.75p 0.111121 608.75p 0.15489 610.75p 0.195562
+ 612.75p 0.233459 614.75p 0.26887 617p 0.306056 621.5p 0.373242 624p 0.407071
+ 626.5p 0.438805 632p 0.502518 638p 0.564589 645p 0.63 649.75p 0.671288 653.25p 0.7)

xfresh vss vdd clk d qn_fresh DFFHQNx1_ASAP7_75t_R
xaged vss vdd clk d qn_aged DFFHQNx1_hand_aged
cfresh qn_fresh 0 23.04f
caged qn_aged 0 23.04f

.control
tran 1p 1100p
meas tran fresh trig v(clk) val=0.35 td=550p rise=1 targ v(qn_fresh) val=0.35 td=550p rise=1
meas tran aged trig v(clk) val=0.35 td=550p rise=1 targ v(qn_aged) val=0.35 td=550p rise=1
meas tran before_fresh find v(qn_fresh) at=590p
meas tran before_aged find v(qn_aged) at=590p
echo "hand fresh $&fresh aged $&aged before $&before_fresh $&before_aged"
.endc
.end
