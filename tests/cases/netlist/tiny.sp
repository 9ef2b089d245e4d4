* Hand-made two-input NOR for the netlist tests, in the kit's layout
* (device lines with W=, parasitic PM_ subcircuits reached through x cards).

.subckt tiny_cell VSS VDD A B Y
M0 N_M0_d N_M0_g VSS VSS nmos_rvt L=2e-08 W=2.7e-08 nfin=1 $X=0.071 $Y=0.027
M1 N_M1_d B VSS VSS nmos_rvt L=2e-08 W=2.7e-08 nfin=1 $X=0.125 $Y=0.027
M2 mid N_M2_g VDD VDD pmos_rvt L=2e-08 W=2.7e-08 nfin=1 $X=0.071
+ $Y=0.216
M3 N_M3_d B mid VDD pmos_rvt L=2e-08 W=2.7e-08 nfin=1 $X=0.125 $Y=0.216
x_PM_tiny_cell%A vss A N_M0_g N_M2_g PM_tiny_cell%A
x_PM_tiny_cell%Y vss Y N_M0_d N_M1_d N_M3_d
+ PM_tiny_cell%Y
cc_1 N_M0_g N_M1_d 0.0001f
.ends

.subckt PM_tiny_cell%A vss 1 2 3
c1 4 vss 0.002f
r1 1 4 1e-05 $w=1.3e-08 $l=1e-09 $layer=M1
r2 4 2 12.5
r3 4 3 12.5
.ends

.subckt PM_tiny_cell%Y vss 1 2 3 4
c1 1 vss 0.003f
r1 1 5 0.7
r2 5 2 3.25
r3 5 3 3.25 $w=2e-08
+ $layer=M1
r4 5 4 4.5
.ends

.subckt broken_cell VSS VDD A Y
M0 N_M0_d N_M0_g VSS VSS nmos_rvt L=2e-08 W=2.7e-08 nfin=1
x_PM_broken_cell%A vss A N_M0_g PM_broken_cell%A
.ends
