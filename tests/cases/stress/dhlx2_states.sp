* DHLx2_ASAP7_75t_R: every stress state in one transient, M12 and M13 terminals read in each
* Written out by hand as a second simulation for gatewear stress; it shares no deck code with it.
.include "model.pm"
.include "prepared.sp"
.option klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15 abstol=1.17e-9
.temp 25
vvdd vdd 0 0.7
vvss vss 0 0
xdut vss vdd clk d q DHLx2_ASAP7_75t_R
cq q 0 1.44f

* states in order, each held 20 us so that floating stack nodes reach their
* DC level, and read 10 ns before the next edge:
*   s1 CLK=1 D=0 Q=0
*   s2 CLK=0 D=0 Q=0   CLK falls at 20 us
*   s3 CLK=0 D=1 Q=0   D rises at 40 us
*   s4 CLK=1 D=1 Q=1   CLK rises at 60 us
*   s5 CLK=0 D=1 Q=1   CLK falls at 80 us
*   s6 CLK=0 D=0 Q=1   D falls at 100 us
vclk clk 0 pwl(0 0.7 20u 0.7 20.00001u 0 60u 0 60.00001u 0.7 80u 0.7 80.00001u 0)
vd d 0 pwl(0 0 40u 0 40.00001u 0.7 100u 0.7 100.00001u 0)

.control
tran 1p 120u 0 10n
meas tran m12d1 find v(xdut.n_m12_d) at=19990n
meas tran m12g1 find v(xdut.n_m12_g) at=19990n
meas tran m12s1 find v(xdut.n_m12_s) at=19990n
meas tran m13d1 find v(xdut.n_m13_d) at=19990n
meas tran m13g1 find v(xdut.n_m13_g) at=19990n
meas tran m13s1 find v(xdut.n_m13_s) at=19990n
echo "state 1 m12 $&m12d1 $&m12g1 $&m12s1 m13 $&m13d1 $&m13g1 $&m13s1"
meas tran m12d2 find v(xdut.n_m12_d) at=39990n
meas tran m12g2 find v(xdut.n_m12_g) at=39990n
meas tran m12s2 find v(xdut.n_m12_s) at=39990n
meas tran m13d2 find v(xdut.n_m13_d) at=39990n
meas tran m13g2 find v(xdut.n_m13_g) at=39990n
meas tran m13s2 find v(xdut.n_m13_s) at=39990n
echo "state 2 m12 $&m12d2 $&m12g2 $&m12s2 m13 $&m13d2 $&m13g2 $&m13s2"
meas tran m12d3 find v(xdut.n_m12_d) at=59990n
meas tran m12g3 find v(xdut.n_m12_g) at=59990n
meas tran m12s3 find v(xdut.n_m12_s) at=59990n
meas tran m13d3 find v(xdut.n_m13_d) at=59990n
meas tran m13g3 find v(xdut.n_m13_g) at=59990n
meas tran m13s3 find v(xdut.n_m13_s) at=59990n
echo "state 3 m12 $&m12d3 $&m12g3 $&m12s3 m13 $&m13d3 $&m13g3 $&m13s3"
meas tran m12d4 find v(xdut.n_m12_d) at=79990n
meas tran m12g4 find v(xdut.n_m12_g) at=79990n
meas tran m12s4 find v(xdut.n_m12_s) at=79990n
meas tran m13d4 find v(xdut.n_m13_d) at=79990n
meas tran m13g4 find v(xdut.n_m13_g) at=79990n
meas tran m13s4 find v(xdut.n_m13_s) at=79990n
echo "state 4 m12 $&m12d4 $&m12g4 $&m12s4 m13 $&m13d4 $&m13g4 $&m13s4"
meas tran m12d5 find v(xdut.n_m12_d) at=99990n
meas tran m12g5 find v(xdut.n_m12_g) at=99990n
meas tran m12s5 find v(xdut.n_m12_s) at=99990n
meas tran m13d5 find v(xdut.n_m13_d) at=99990n
meas tran m13g5 find v(xdut.n_m13_g) at=99990n
meas tran m13s5 find v(xdut.n_m13_s) at=99990n
echo "state 5 m12 $&m12d5 $&m12g5 $&m12s5 m13 $&m13d5 $&m13g5 $&m13s5"
meas tran m12d6 find v(xdut.n_m12_d) at=119990n
meas tran m12g6 find v(xdut.n_m12_g) at=119990n
meas tran m12s6 find v(xdut.n_m12_s) at=119990n
meas tran m13d6 find v(xdut.n_m13_d) at=119990n
meas tran m13g6 find v(xdut.n_m13_g) at=119990n
meas tran m13s6 find v(xdut.n_m13_s) at=119990n
echo "state 6 m12 $&m12d6 $&m12g6 $&m12s6 m13 $&m13d6 $&m13g6 $&m13s6"
.endc
.end
