# Gate-level fit of the aged delay

Made by `gatewear age -lib lib/fresh -shifts lib/stress/shifts.tcl -out lib/aged10y -unseen {lib/stress/shifts5y.tcl lib/stress/shifts20y.tcl lib/stress/shifts_d09.tcl}` at commit eb1d575. Each PMOS was shifted alone by 30 mV at slews 10, 40, 160 ps and loads 1.44, 5.76, 23.04 fF, and g and h (and k of the form with a slew term) are least squares over those nine points. The check runs at slews 7, 28, 113, 240 ps and four loads of each cell, with t0 read from the fresh table. A prediction passes within 5.0 % or 2.0 ps, whichever is larger, of a direct run with the same shifts.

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
| DFFHQNx1 | CLK to QN | cell_rise | 0 | -3.15 % | +121.1 % | 0 | -2.34 % | -22.8 % | slew term |
| DFFHQNx1 | CLK to QN | cell_fall | 0 | -1.38 % | +65.8 % | 0 | -1.49 % | +25.8 % | paper |
| DHLx2 | CLK to Q | cell_rise | 0 | -2.55 % | +165.9 % | 0 | -1.98 % | -58.2 % | slew term |
| DHLx2 | CLK to Q | cell_fall | 0 | -1.41 % | +94.9 % | 0 | -1.20 % | +34.4 % | slew term |
| DHLx2 | D to Q | cell_rise | 0 | -2.72 % | +276.5 % | 0 | -2.65 % | -53.8 % | slew term |
| DHLx2 | D to Q | cell_fall | 15 | -9.52 % | +185.4 % | 0 | -1.44 % | +18.7 % | slew term |

Worst error over every point: -9.52 % for the paper's form, -2.65 % with the slew term.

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
| DFFHQNx1 | CLK to QN | cell_rise | random1 | +12.5 % | +15.3 % | +2.8 % | +75.7 % |
| DFFHQNx1 | CLK to QN | cell_fall | random1 | +33.6 % | +37.7 % | +30.0 % | +50.0 % |
| DHLx2 | CLK to Q | cell_rise | random1 | +60.9 % | +163.3 % | +57.8 % | +318.1 % |
| DHLx2 | CLK to Q | cell_fall | random1 | -12.4 % | +1.5 % | -12.9 % | +0.8 % |
| DHLx2 | D to Q | cell_rise | random1 | +23.1 % | +24.1 % | +5.5 % | +258.6 % |
| DHLx2 | D to Q | cell_fall | random1 | +22.1 % | +26.4 % | +26.1 % | +202.4 % |
| DFFHQNx1 | CLK to QN | cell_rise | random2 | +45.5 % | +57.5 % | +36.6 % | +163.9 % |
| DFFHQNx1 | CLK to QN | cell_fall | random2 | +171.8 % | +173.3 % | +179.2 % | +351.5 % |
| DHLx2 | CLK to Q | cell_rise | random2 | +70.0 % | +153.7 % | +63.9 % | +297.5 % |
| DHLx2 | CLK to Q | cell_fall | random2 | +178.6 % | +216.3 % | +193.9 % | +234.6 % |
| DHLx2 | D to Q | cell_rise | random2 | +29.6 % | +31.4 % | +12.9 % | +132.0 % |
| DHLx2 | D to Q | cell_fall | random2 | +730.6 % | +1105.9 % | +702.1 % | +1278.0 % |

## Histograms

| error on unseen points (%) | paper's form | slew term |
|---|---|---|
| -4 or less | 19 | 0 |
| -4 to -3 | 7 | 0 |
| -3 to -2 | 35 | 7 |
| -2 to -1 | 129 | 108 |
| -1 to -0.5 | 112 | 251 |
| -0.5 to 0 | 114 | 176 |
| 0 to 0.5 | 62 | 34 |
| 0.5 to 1 | 26 | 0 |
| 1 to 2 | 44 | 0 |
| 2 to 3 | 13 | 0 |
| 3 to 4 | 5 | 0 |
| above 4 | 10 | 0 |

| traditional overestimate against the form (%) | points |
|---|---|
| -50 or less | 0 |
| -50 to -25 | 2 |
| -25 to -10 | 7 |
| -10 to 0 | 22 |
| 0 to 10 | 81 |
| 10 to 25 | 49 |
| 25 to 50 | 49 |
| 50 to 100 | 23 |
| 100 to 200 | 35 |
| above 200 | 20 |
