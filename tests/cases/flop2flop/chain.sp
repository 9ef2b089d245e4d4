* The chain design of chain.v at transistor level: launch DFFHQNx1 driving
* NAND2xp33, INVx1, NOR2xp33 and INVx1, with an INVx1 side load after the
* first INVx1 and after the NOR2, into capture DFFHQNx1. The flops come from
* flops.inc (the prepared kit netlist or the aged netlist that gatewear age
* wrote), the gates from gates.inc, always the prepared kit netlists. ONE is
* high and ZERO low, as chain.sdc holds them.
.include "model.pm"
.include "flops.inc"
.include "gates.inc"
.option klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15 abstol=1.17e-9
.temp 25
vvdd vdd 0 0.7
vvss vss 0 0

* CLK rises at 100, 1000 and 2000 ps with the kit's driver waveform for 20 ps
* (PreDriver20.5) and falls 400 ps later. The first edge writes D high, the
* second writes it low (QN and the chain's output rise), the third high again
* (both fall).
vclk clk 0 pwl(0 0
+ 100p 0 101.5p 0.021 102.5p 0.07 103.375p 0.111121 104.375p 0.15489 105.375p 0.195562
+ 106.375p 0.233459 107.375p 0.26887 108.5p 0.306056 110.75p 0.373242 112p 0.407071
+ 113.25p 0.438805 116p 0.502518 119p 0.564588 122.5p 0.63 124.875p 0.671288
+ 126.625p 0.7 500p 0.7 526.625p 0 1000p 0 1001.5p 0.021 1002.5p 0.07 1003.375p 0.111121
+ 1004.375p 0.15489 1005.375p 0.195562 1006.375p 0.233459 1007.375p 0.26887
+ 1008.5p 0.306056 1010.75p 0.373242 1012p 0.407071 1013.25p 0.438805 1016p 0.502518
+ 1019p 0.564588 1022.5p 0.63 1024.875p 0.671288 1026.625p 0.7 1400p 0.7 1426.625p 0
+ 2000p 0 2001.5p 0.021 2002.5p 0.07 2003.375p 0.111121 2004.375p 0.15489
+ 2005.375p 0.195562 2006.375p 0.233459 2007.375p 0.26887 2008.5p 0.306056
+ 2010.75p 0.373242 2012p 0.407071 2013.25p 0.438805 2016p 0.502518 2019p 0.564588
+ 2022.5p 0.63 2024.875p 0.671288 2026.625p 0.7 2400p 0.7 2426.625p 0)
vd d 0 pwl(0 0.7 700p 0.7 712.5p 0 1700p 0 1712.5p 0.7)
vone one 0 0.7
vzero zero 0 0

xlaunch vss vdd clk d launch_qn DFFHQNx1_ASAP7_75t_R
xnand2 vss vdd launch_qn one nand_y NAND2xp33_ASAP7_75t_R
xinv vss vdd nand_y inv_y INVx1_ASAP7_75t_R
xfanout1 vss vdd inv_y side1 INVx1_ASAP7_75t_R
xnor2 vss vdd inv_y zero nor_y NOR2xp33_ASAP7_75t_R
xfanout2 vss vdd nor_y side2 INVx1_ASAP7_75t_R
xlast vss vdd nor_y last_y INVx1_ASAP7_75t_R
xcapture vss vdd clk last_y q DFFHQNx1_ASAP7_75t_R
cq q 0 0.72f
cside1 side1 0 1.44f
cside2 side2 0 1.44f

.control
tran 1p 2900p
meas tran rise trig v(clk) val=0.35 td=900p rise=1 targ v(last_y) val=0.35 td=900p rise=1
meas tran fall trig v(clk) val=0.35 td=1900p rise=1 targ v(last_y) val=0.35 td=1900p fall=1
meas tran low find v(last_y) at=950p
meas tran high find v(last_y) at=1950p
echo "path rise $&rise fall $&fall before $&low $&high"
.endc
.end
