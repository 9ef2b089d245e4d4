* NOR2xp33_ASAP7_75t_R A to Y rising, A at 40 ps and Y at 1.44 fF, B low
* Written out by hand as a second simulation of one table point of a path cell.
* It shares no deck code with gatewear char.
.include "model.pm"
.include "prepared.sp"
.option klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15 abstol=1.17e-9
.temp 25
vvdd vdd 0 0.7
vvss vss 0 0

* A falls from 200 ps with the kit's driver waveform for 40 ps (PreDriver20.5,
* 53.25 ps end to end), B stays low, so Y rises through the PMOS stack.
vb b 0 0
va a 0 pwl(0 0.7
+ 200p 0.7 203p 0.679 205p 0.63 206.75p 0.588879 208.75p 0.54511 210.75p 0.504438
+ 212.75p 0.466541 214.75p 0.43113 217p 0.393944 221.5p 0.326758 224p 0.292929
+ 226.5p 0.261195 232p 0.197482 238p 0.135411 245p 0.07 249.75p 0.028712 253.25p 0)
xdut vss vdd a b y NOR2xp33_ASAP7_75t_R
cy y 0 1.44f

.control
tran 1p 600p
meas tran delay trig v(a) val=0.35 fall=1 targ v(y) val=0.35 rise=1
meas tran before find v(y) at=190p
echo "hand delay $&delay before $&before"
.endc
.end
