* DFFHQNx1_ASAP7_75t_R CLK to QN rising at the nine fit points, fresh and with M23 alone shifted
* Written out by hand as the second simulation of one g, h pair of the gate-level
* fit. The copy DFFHQNx1_hand_m23 (hand_m23.sp) has a gate source on M23 set by
* the parameter shift_m23 (shift.inc); the deck shares no code with gatewear age.
.include "model.pm"
.include "prepared.sp"
.include "hand_m23.sp"
.include "shift.inc"
.option klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15 abstol=1.17e-9
.temp 25
vvdd vdd 0 0.7
vvss vss 0 0

* D high from the start. Each CLK rises at 100 ps and writes it (QN low), D
* falls at 400 ps, and each CLK rises again from 600 ps with the kit's driver
* waveform (PreDriver20.5) for its slew: 10, 40 and 160 ps.
vd d 0 pwl(0 0.7 400p 0.7 412.5p 0)
vclk10 clk10 0 pwl(0 0 100p 0 112.5p 0.7 300p 0.7 312.5p 0
+ 600p 0 600.75p 0.021 601.25p 0.07 601.6875p 0.111121 602.1875p 0.15489 602.6875p 0.195562
+ 603.1875p 0.233459 603.6875p 0.26887 604.25p 0.306056 605.375p 0.373242 606p 0.407071
+ 606.625p 0.438805 608p 0.502518 609.5p 0.564589 611.25p 0.63 612.4375p 0.671288
+ 613.3125p 0.7)
vclk40 clk40 0 pwl(0 0 100p 0 112.5p 0.7 300p 0.7 312.5p 0
+ 600p 0 603p 0.021 605p 0.07 606.75p 0.111121 608.75p 0.15489 610.75p 0.195562
+ 612.75p 0.233459 614.75p 0.26887 617p 0.306056 621.5p 0.373242 624p 0.407071
+ 626.5p 0.438805 632p 0.502518 638p 0.564589 645p 0.63 649.75p 0.671288 653.25p 0.7)
vclk160 clk160 0 pwl(0 0 100p 0 112.5p 0.7 300p 0.7 312.5p 0
+ 600p 0 612p 0.021 620p 0.07 627p 0.111121 635p 0.15489 643p 0.195562 651p 0.233459
+ 659p 0.26887 668p 0.306056 686p 0.373242 696p 0.407071 706p 0.438805 728p 0.502518
+ 752p 0.564589 780p 0.63 799p 0.671288 813p 0.7)

* fresh (f) and perturbed (p) copies at each slew and load
xf_10_1 vss vdd clk10 d qn_f_10_1 DFFHQNx1_ASAP7_75t_R
cf_10_1 qn_f_10_1 0 1.44f
xp_10_1 vss vdd clk10 d qn_p_10_1 DFFHQNx1_hand_m23
cp_10_1 qn_p_10_1 0 1.44f
xf_10_2 vss vdd clk10 d qn_f_10_2 DFFHQNx1_ASAP7_75t_R
cf_10_2 qn_f_10_2 0 5.76f
xp_10_2 vss vdd clk10 d qn_p_10_2 DFFHQNx1_hand_m23
cp_10_2 qn_p_10_2 0 5.76f
xf_10_3 vss vdd clk10 d qn_f_10_3 DFFHQNx1_ASAP7_75t_R
cf_10_3 qn_f_10_3 0 23.04f
xp_10_3 vss vdd clk10 d qn_p_10_3 DFFHQNx1_hand_m23
cp_10_3 qn_p_10_3 0 23.04f
xf_40_1 vss vdd clk40 d qn_f_40_1 DFFHQNx1_ASAP7_75t_R
cf_40_1 qn_f_40_1 0 1.44f
xp_40_1 vss vdd clk40 d qn_p_40_1 DFFHQNx1_hand_m23
cp_40_1 qn_p_40_1 0 1.44f
xf_40_2 vss vdd clk40 d qn_f_40_2 DFFHQNx1_ASAP7_75t_R
cf_40_2 qn_f_40_2 0 5.76f
xp_40_2 vss vdd clk40 d qn_p_40_2 DFFHQNx1_hand_m23
cp_40_2 qn_p_40_2 0 5.76f
xf_40_3 vss vdd clk40 d qn_f_40_3 DFFHQNx1_ASAP7_75t_R
cf_40_3 qn_f_40_3 0 23.04f
xp_40_3 vss vdd clk40 d qn_p_40_3 DFFHQNx1_hand_m23
cp_40_3 qn_p_40_3 0 23.04f
xf_160_1 vss vdd clk160 d qn_f_160_1 DFFHQNx1_ASAP7_75t_R
cf_160_1 qn_f_160_1 0 1.44f
xp_160_1 vss vdd clk160 d qn_p_160_1 DFFHQNx1_hand_m23
cp_160_1 qn_p_160_1 0 1.44f
xf_160_2 vss vdd clk160 d qn_f_160_2 DFFHQNx1_ASAP7_75t_R
cf_160_2 qn_f_160_2 0 5.76f
xp_160_2 vss vdd clk160 d qn_p_160_2 DFFHQNx1_hand_m23
cp_160_2 qn_p_160_2 0 5.76f
xf_160_3 vss vdd clk160 d qn_f_160_3 DFFHQNx1_ASAP7_75t_R
cf_160_3 qn_f_160_3 0 23.04f
xp_160_3 vss vdd clk160 d qn_p_160_3 DFFHQNx1_hand_m23
cp_160_3 qn_p_160_3 0 23.04f

.control
tran 1p 1100p
meas tran df_10_1 trig v(clk10) val=0.35 td=550p rise=1 targ v(qn_f_10_1) val=0.35 td=550p rise=1
meas tran dp_10_1 trig v(clk10) val=0.35 td=550p rise=1 targ v(qn_p_10_1) val=0.35 td=550p rise=1
echo "point 10 1.44 $&df_10_1 $&dp_10_1"
meas tran df_10_2 trig v(clk10) val=0.35 td=550p rise=1 targ v(qn_f_10_2) val=0.35 td=550p rise=1
meas tran dp_10_2 trig v(clk10) val=0.35 td=550p rise=1 targ v(qn_p_10_2) val=0.35 td=550p rise=1
echo "point 10 5.76 $&df_10_2 $&dp_10_2"
meas tran df_10_3 trig v(clk10) val=0.35 td=550p rise=1 targ v(qn_f_10_3) val=0.35 td=550p rise=1
meas tran dp_10_3 trig v(clk10) val=0.35 td=550p rise=1 targ v(qn_p_10_3) val=0.35 td=550p rise=1
echo "point 10 23.04 $&df_10_3 $&dp_10_3"
meas tran df_40_1 trig v(clk40) val=0.35 td=550p rise=1 targ v(qn_f_40_1) val=0.35 td=550p rise=1
meas tran dp_40_1 trig v(clk40) val=0.35 td=550p rise=1 targ v(qn_p_40_1) val=0.35 td=550p rise=1
echo "point 40 1.44 $&df_40_1 $&dp_40_1"
meas tran df_40_2 trig v(clk40) val=0.35 td=550p rise=1 targ v(qn_f_40_2) val=0.35 td=550p rise=1
meas tran dp_40_2 trig v(clk40) val=0.35 td=550p rise=1 targ v(qn_p_40_2) val=0.35 td=550p rise=1
echo "point 40 5.76 $&df_40_2 $&dp_40_2"
meas tran df_40_3 trig v(clk40) val=0.35 td=550p rise=1 targ v(qn_f_40_3) val=0.35 td=550p rise=1
meas tran dp_40_3 trig v(clk40) val=0.35 td=550p rise=1 targ v(qn_p_40_3) val=0.35 td=550p rise=1
echo "point 40 23.04 $&df_40_3 $&dp_40_3"
meas tran df_160_1 trig v(clk160) val=0.35 td=550p rise=1 targ v(qn_f_160_1) val=0.35 td=550p rise=1
meas tran dp_160_1 trig v(clk160) val=0.35 td=550p rise=1 targ v(qn_p_160_1) val=0.35 td=550p rise=1
echo "point 160 1.44 $&df_160_1 $&dp_160_1"
meas tran df_160_2 trig v(clk160) val=0.35 td=550p rise=1 targ v(qn_f_160_2) val=0.35 td=550p rise=1
meas tran dp_160_2 trig v(clk160) val=0.35 td=550p rise=1 targ v(qn_p_160_2) val=0.35 td=550p rise=1
echo "point 160 5.76 $&df_160_2 $&dp_160_2"
meas tran df_160_3 trig v(clk160) val=0.35 td=550p rise=1 targ v(qn_f_160_3) val=0.35 td=550p rise=1
meas tran dp_160_3 trig v(clk160) val=0.35 td=550p rise=1 targ v(qn_p_160_3) val=0.35 td=550p rise=1
echo "point 160 23.04 $&df_160_3 $&dp_160_3"
.endc
.end
