# Gate-level fit of the aged delay

Made by `gatewear age -lib lib/fresh -shifts lib/stress/shifts.tcl -out lib/aged10y -unseen {lib/stress/shifts5y.tcl lib/stress/shifts20y.tcl lib/stress/shifts_d09.tcl}` at commit dcc1459. Each PMOS was shifted alone by 30 mV at slews 10, 40, 160 ps and loads 1.44, 5.76, 23.04 fF, and g and h (and k of the form with a slew term) are least squares over those nine points. The check runs at slews 7, 28, 113, 240 ps and four loads of each cell, with t0 read from the fresh table. A prediction passes within 5.0 % or 2.0 ps, whichever is larger, of a direct run with the same shifts.

| shift set | from |
|---|---|
| shifts | `lib/stress/shifts.tcl`, the shifts of this library |
| shifts5y | `lib/stress/shifts5y.tcl` |
| shifts20y | `lib/stress/shifts20y.tcl` |
| shifts_d09 | `lib/stress/shifts_d09.tcl` |
| random1 | each PMOS uniform from 0 to twice its shift in `lib/stress/shifts.tcl`, seed 1 |
| random2 | each PMOS uniform from 0 to twice its shift in `lib/stress/shifts.tcl`, seed 2 |

## Error on unseen points

Errors are the worst over every point and shift set, in percent of the direct run, with their sign. The increase error compares the predicted increase over t0 with the direct aged run less the direct fresh run, at the points where that is at least 0.5 ps.

| cell | arc | edge | misses | worst error | worst increase error | misses, slew term | worst error, slew term | worst increase error, slew term | better form |
|---|---|---|---|---|---|---|---|---|---|
| BUFx2 | A to Y | cell_rise | 0 | -3.89 % | +394.8 % | 0 | -3.08 % | -63.5 % | slew term |
| BUFx2 | A to Y | cell_fall | 22 | -10.40 % | +420.0 % | 0 | -1.59 % | +16.7 % | slew term |
| DFFHQNx1 | CLK to QN | cell_rise | 0 | -3.15 % | +121.1 % | 0 | -2.34 % | -22.8 % | slew term |
| DFFHQNx1 | CLK to QN | cell_fall | 0 | -1.38 % | +65.8 % | 0 | -1.49 % | +25.8 % | paper |
| DHLx2 | CLK to Q | cell_rise | 0 | -3.35 % | +165.9 % | 0 | -2.27 % | -26.0 % | slew term |
| DHLx2 | CLK to Q | cell_fall | 0 | -1.01 % | +94.9 % | 0 | -1.20 % | +34.4 % | paper |
| DHLx2 | D to Q | cell_rise | 0 | -3.90 % | +276.5 % | 0 | -2.82 % | -54.2 % | slew term |
| DHLx2 | D to Q | cell_fall | 24 | -14.61 % | +422.8 % | 0 | -1.69 % | -11.8 % | slew term |
| INVx1 | A to Y | cell_rise | 15 | -14.93 % | +166.5 % | 5 | +7.20 % | +85.0 % | slew term |
| INVx1 | A to Y | cell_fall | 0 | -3.37 % | - | 0 | -3.12 % | - | slew term |
| NOR2xp33 | A to Y | cell_rise | 9 | -12.43 % | -70.0 % | 6 | -10.74 % | -120.4 % | slew term |
| NOR2xp33 | A to Y | cell_fall | 0 | -2.47 % | - | 0 | -2.53 % | - | paper |
| NOR2xp33 | B to Y | cell_rise | 13 | -14.26 % | -53.5 % | 12 | -11.49 % | -48.3 % | slew term |
| NOR2xp33 | B to Y | cell_fall | 0 | -2.48 % | - | 0 | -2.61 % | - | paper |

Worst error over every point: -14.93 % for the paper's form, -11.49 % with the slew term.

## Traditional overestimate

The traditional estimate puts the worst shift of the cell on every PMOS, in the paper's form. Its increase is compared with the same form at each PMOS's own shift (the paper's Table 2 compares the same way) and with the direct run at each PMOS's own shift, which also holds the form's own error. Shift sets in which every PMOS of the cell carries the same shift are left out, because there the two estimates are the same. Points whose increase is under 0.5 ps are left out.

| cell | arc | edge | shift set | median against the form | greatest against the form | median against the direct run | greatest against the direct run |
|---|---|---|---|---|---|---|---|
| DFFHQNx1 | CLK to QN | cell_rise | shifts_d09 | +4.5 % | +6.2 % | -0.7 % | +126.3 % |
| DFFHQNx1 | CLK to QN | cell_fall | shifts_d09 | +4.9 % | +5.3 % | +4.5 % | +66.8 % |
| DHLx2 | CLK to Q | cell_rise | shifts_d09 | +1.8 % | +4.5 % | -4.1 % | +160.4 % |
| DHLx2 | CLK to Q | cell_fall | shifts_d09 | +1.1 % | +2.0 % | -0.1 % | +75.1 % |
| DHLx2 | D to Q | cell_rise | shifts_d09 | -0.1 % | +0.1 % | -13.5 % | +240.9 % |
| DHLx2 | D to Q | cell_fall | shifts_d09 | +3.4 % | +3.6 % | +14.8 % | +187.5 % |
| BUFx2 | A to Y | cell_rise | random1 | +17.8 % | +28.2 % | +10.6 % | +178.3 % |
| BUFx2 | A to Y | cell_fall | random1 | +585.4 % | +610.8 % | +359.2 % | +926.2 % |
| DFFHQNx1 | CLK to QN | cell_rise | random1 | +12.5 % | +15.3 % | +2.8 % | +75.7 % |
| DFFHQNx1 | CLK to QN | cell_fall | random1 | +33.6 % | +37.7 % | +30.0 % | +50.0 % |
| DHLx2 | CLK to Q | cell_rise | random1 | +9.8 % | +14.0 % | +1.1 % | +69.7 % |
| DHLx2 | CLK to Q | cell_fall | random1 | +87.2 % | +97.3 % | +92.4 % | +144.2 % |
| DHLx2 | D to Q | cell_rise | random1 | +12.2 % | +12.9 % | -6.5 % | +165.9 % |
| DHLx2 | D to Q | cell_fall | random1 | +102.9 % | +105.4 % | +122.5 % | +453.9 % |
| NOR2xp33 | A to Y | cell_rise | random1 | +61.5 % | +618.7 % | +70.8 % | +188.2 % |
| NOR2xp33 | B to Y | cell_rise | random1 | +27.6 % | +30.8 % | +27.0 % | +42.3 % |
| BUFx2 | A to Y | cell_rise | random2 | +22.8 % | +31.6 % | +13.1 % | +234.4 % |
| BUFx2 | A to Y | cell_fall | random2 | +278.6 % | +298.1 % | +260.9 % | +1413.7 % |
| DFFHQNx1 | CLK to QN | cell_rise | random2 | +45.5 % | +57.5 % | +36.6 % | +163.9 % |
| DFFHQNx1 | CLK to QN | cell_fall | random2 | +171.8 % | +173.3 % | +179.2 % | +351.5 % |
| DHLx2 | CLK to Q | cell_rise | random2 | +46.7 % | +53.0 % | +40.3 % | +171.1 % |
| DHLx2 | CLK to Q | cell_fall | random2 | +366.5 % | +507.0 % | +269.3 % | +612.2 % |
| DHLx2 | D to Q | cell_rise | random2 | +45.0 % | +48.9 % | +20.4 % | +378.7 % |
| DHLx2 | D to Q | cell_fall | random2 | +22.9 % | +74.2 % | +56.1 % | +496.5 % |
| NOR2xp33 | A to Y | cell_rise | random2 | +28.8 % | +102.4 % | +34.4 % | +91.3 % |
| NOR2xp33 | B to Y | cell_rise | random2 | +14.6 % | +16.1 % | +18.7 % | +33.8 % |

## Histograms

| error on unseen points (%) | paper's form | slew term |
|---|---|---|
| -4 or less | 95 | 39 |
| -4 to -3 | 43 | 17 |
| -3 to -2 | 103 | 78 |
| -2 to -1 | 201 | 214 |
| -1 to -0.5 | 171 | 379 |
| -0.5 to 0 | 344 | 362 |
| 0 to 0.5 | 132 | 196 |
| 0.5 to 1 | 75 | 27 |
| 1 to 2 | 84 | 24 |
| 2 to 3 | 42 | 3 |
| 3 to 4 | 18 | 1 |
| above 4 | 36 | 4 |

| traditional overestimate against the form (%) | points |
|---|---|
| -50 or less | 0 |
| -50 to -25 | 0 |
| -25 to -10 | 0 |
| -10 to 0 | 18 |
| 0 to 10 | 95 |
| 10 to 25 | 95 |
| 25 to 50 | 87 |
| 50 to 100 | 38 |
| 100 to 200 | 33 |
| above 200 | 34 |
