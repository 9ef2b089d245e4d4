# Increase from fresh to aged

Made by `gatewear age -lib lib/fresh -shifts lib/stress/shifts.tcl -out lib/aged10y -unseen {lib/stress/shifts5y.tcl lib/stress/shifts20y.tcl lib/stress/shifts_d09.tcl}` at commit dcc1459. Each entry is the aged table less the fresh one at the same point, over every point of the table, in ps. The last column is the greatest increase of a delay or slew relative to its fresh value at the same point.

| cell | arc | table | median (ps) | least (ps) | greatest (ps) | greatest (%) |
|---|---|---|---|---|---|---|
| BUFx2 | A to Y combinational | cell_rise | 2.66 | -0.28 | 17.32 | 8.45 |
| BUFx2 | A to Y combinational | cell_fall | 2.42 | 1.05 | 14.06 | 18.99 |
| BUFx2 | A to Y combinational | rise_transition | 4.04 | 0.24 | 30.99 | 7.47 |
| BUFx2 | A to Y combinational | fall_transition | 0.15 | 0.04 | 0.98 | 4.84 |
| DFFHQNx1 | CLK to QN rising_edge | cell_rise | 5.45 | 1.82 | 20.06 | 8.32 |
| DFFHQNx1 | CLK to QN rising_edge | cell_fall | 3.12 | 1.13 | 3.62 | 5.32 |
| DFFHQNx1 | CLK to QN rising_edge | rise_transition | 4.32 | 0.89 | 31.29 | 7.57 |
| DFFHQNx1 | CLK to QN rising_edge | fall_transition | 0.91 | 0.35 | 1.04 | 4.63 |
| DFFHQNx1 | CLK to D setup_rising | rise_constraint | 0.50 | -1.75 | 3.00 |  |
| DFFHQNx1 | CLK to D setup_rising | fall_constraint | 2.25 | 0.00 | 14.75 |  |
| DFFHQNx1 | CLK to D hold_rising | rise_constraint | 0.00 | -2.75 | 2.75 |  |
| DFFHQNx1 | CLK to D hold_rising | fall_constraint | -1.75 | -13.25 | 0.25 |  |
| DFFHQNx1 | CLK to CLK min_pulse_width when D | rise_constraint | 0.75 | -1.75 | 2.25 |  |
| DFFHQNx1 | CLK to CLK min_pulse_width when D | fall_constraint | 1.50 | -14.50 | 4.00 |  |
| DFFHQNx1 | CLK to CLK min_pulse_width when !D | rise_constraint | 0.00 | -1.75 | 1.50 |  |
| DFFHQNx1 | CLK to CLK min_pulse_width when !D | fall_constraint | 2.00 | -1.75 | 4.50 |  |
| DHLx2 | CLK to Q rising_edge | cell_rise | 3.98 | 0.79 | 18.63 | 8.1 |
| DHLx2 | CLK to Q rising_edge | cell_fall | 2.34 | 0.51 | 2.56 | 5.39 |
| DHLx2 | CLK to Q rising_edge | rise_transition | 4.11 | 0.65 | 31.00 | 7.44 |
| DHLx2 | CLK to Q rising_edge | fall_transition | 0.43 | 0.14 | 0.52 | 3.87 |
| DHLx2 | D to Q combinational | cell_rise | 2.98 | 0.22 | 17.58 | 8.19 |
| DHLx2 | D to Q combinational | cell_fall | 3.68 | 2.23 | 15.23 | 18.69 |
| DHLx2 | D to Q combinational | rise_transition | 4.09 | 0.25 | 31.01 | 7.44 |
| DHLx2 | D to Q combinational | fall_transition | 0.38 | 0.10 | 0.81 | 3.98 |
| DHLx2 | CLK to D setup_falling | rise_constraint | -2.00 | -14.75 | -0.50 |  |
| DHLx2 | CLK to D setup_falling | fall_constraint | 1.75 | -3.00 | 14.25 |  |
| DHLx2 | CLK to D hold_falling | rise_constraint | 2.00 | 0.50 | 14.75 |  |
| DHLx2 | CLK to D hold_falling | fall_constraint | -1.50 | -13.25 | 7.25 |  |
| DHLx2 | CLK to CLK min_pulse_width when D | rise_constraint | 0.25 | -1.50 | 0.50 |  |
| DHLx2 | CLK to CLK min_pulse_width when !D | rise_constraint | 0.25 | -1.25 | 1.50 |  |
| INVx1 | A to Y combinational | cell_rise | 6.69 | 0.60 | 26.22 | 30.14 |
| INVx1 | A to Y combinational | cell_fall | -0.01 | -2.84 | 0.03 | 0.26 |
| INVx1 | A to Y combinational | rise_transition | 4.02 | 0.23 | 30.95 | 7.53 |
| INVx1 | A to Y combinational | fall_transition | 0.00 | -0.04 | 0.80 | 1.39 |
| NOR2xp33 | A to Y combinational | cell_rise | 8.73 | 1.06 | 41.29 | 36.08 |
| NOR2xp33 | A to Y combinational | cell_fall | -0.05 | -3.05 | -0.03 | -0.02 |
| NOR2xp33 | A to Y combinational | rise_transition | 6.31 | 0.78 | 51.24 | 8.62 |
| NOR2xp33 | A to Y combinational | fall_transition | -0.14 | -0.16 | 0.78 | 0.99 |
| NOR2xp33 | B to Y combinational | cell_rise | 8.63 | 1.08 | 39.06 | 31.01 |
| NOR2xp33 | B to Y combinational | cell_fall | -0.04 | -3.00 | 0.04 | 0.3 |
| NOR2xp33 | B to Y combinational | rise_transition | 6.45 | 0.60 | 51.24 | 8.62 |
| NOR2xp33 | B to Y combinational | fall_transition | 0.00 | -0.04 | 0.96 | 1.35 |
