* {title}
{stamp}
.include "{model}"
.include "{netlist}"
.option klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15 abstol=1.17e-9
.temp {temp}
.param vdd={vdd}
vvdd vdd 0 {vdd}
vvss vss 0 0
xdut {ports} {cell}
