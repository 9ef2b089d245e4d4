# NBTI stress at TT

Made by `gatewear stress -cells cells/sample.txt -sp {D 0.5 CLK 0.5 A 0.5 B 0.5} -years 10 -corner TT -out lib/stress/shifts.tcl -report lib/stress/stress_report.md` at commit dcc1459. Each state was simulated once in ngspice and every PMOS terminal read at the end of the hold.

## Assumptions

The constants of the predictive term are the project's assumptions, not measured values.

| name | value | unit | note |
|---|---|---|---|
| T_ox | 1.0 | nm | Assumed equivalent oxide thickness of the 7 nm FinFET gate stack |
| E_0 | 0.335 | V/nm | Assumed field constant of the predictive term |
| E_a | 0.49 | eV | Assumed activation energy, a value typical of published NBTI fits |
| k_B | 8.617e-5 | eV/K | Boltzmann constant |
| T_TT | 298.15 | K | Stress temperature at TT, the corner temperature of 25 C |
| T_SS | 373.15 | K | Stress temperature at SS, the corner temperature of 100 C |
| T_FF | 273.15 | K | Stress temperature at FF, the corner temperature of 0 C |
| overdrive_exponent | 0.5 | 1 | Square root on the overdrive term, kept as an input because the transcription we work from loses the root sign |
| time_exponent | 0.25 | 1 | Long-term t^(1/4) growth of the shift |
| duty_coefficient | 0.27 | 1 | Coefficient c in the duty-cycle factor xi(p) = p^(c p) |
| full_margin | 0.05 | V | A PMOS is fully stressed when its V_sg is within this of VDD |
| seconds_per_year | 3.15576e7 | s | Julian year of 365.25 days |
| calibration_shift | 0.030 | V | Assumed shift of a PMOS under full DC stress at calibration_vsg and the TT temperature after calibration_years; A is solved from it |
| calibration_vsg | 0.7 | V | Full DC stress at the TT supply |
| calibration_years | 10 | y | Stress time of the calibration |
| C_ox | 3.45306e-6 | F/cm^2 | SiO2 permittivity 3.9 x 8.854e-14 F/cm over T_ox |
| A | 11120744.07451713 | V nm^-1 (C/cm^2)^-0.5 s^-0.25 | Solved so that full DC stress at 0.7 V and 298.15 K gives 30 mV after 10 years, with our own \|V_th\| of 0.2997 V at TT |
| V_th (pmos_rvt) | 0.2997 | V | our own DC sweep of one fin at a drain-source voltage of 50 mV: the gate-source voltage at which the drain current reaches 100 nA x W_eff / L |

With A solved at TT (|V_th| 0.2997 V), a PMOS under full DC stress at 0.7 V and 25 C shifts by 30.000 mV after 10 years.

## DHLx2_ASAP7_75t_R

Signal probabilities: D 0.5 CLK 0.5. Years: 10. Stacked PMOS are marked with a star. Each entry is V_sg in volts and the condition (F full, P partial, R relaxed).

| state | p | M9 | M10 | M11 | M12* | M13* | M14 | M15 | M16 | M17 |
|---|---|---|---|---|---|---|---|---|---|---|
| CLK=0 D=0 Q=0 | 0.125 | 0.700 F | 0.000 R | 0.700 F | 0.000 R | 0.700 F | 0.700 F | 0.000 R | 0.000 R | 0.000 R |
| CLK=0 D=0 Q=1 | 0.125 | 0.700 F | 0.000 R | 0.700 F | 0.000 R | 0.029 R | 0.000 R | 0.700 F | 0.700 F | 0.700 F |
| CLK=0 D=1 Q=0 | 0.125 | 0.700 F | 0.000 R | 0.000 R | -0.000 R | 0.700 F | 0.700 F | 0.000 R | 0.000 R | 0.000 R |
| CLK=0 D=1 Q=1 | 0.125 | 0.700 F | 0.000 R | 0.000 R | -0.029 R | 0.029 R | 0.000 R | 0.700 F | 0.700 F | 0.700 F |
| CLK=1 D=0 Q=0 | 0.25 | 0.000 R | 0.700 F | 0.700 F | 0.700 F | 0.000 R | 0.700 F | 0.000 R | 0.000 R | 0.000 R |
| CLK=1 D=1 Q=1 | 0.25 | 0.000 R | 0.700 F | 0.000 R | 0.029 R | -0.030 R | 0.000 R | 0.700 F | 0.700 F | 0.700 F |

| PMOS | stacked | duty cycle p_s | shift (mV) |
|---|---|---|---|
| M9 | no | 0.5 | 27.320 |
| M10 | no | 0.5 | 27.320 |
| M11 | no | 0.5 | 27.320 |
| M12 | yes | 0.25 | 27.320 |
| M13 | yes | 0.25 | 27.320 |
| M14 | no | 0.5 | 27.320 |
| M15 | no | 0.5 | 27.320 |
| M16 | no | 0.5 | 27.320 |
| M17 | no | 0.5 | 27.320 |

## DFFHQNx1_ASAP7_75t_R

Signal probabilities: D 0.5 CLK 0.5. Years: 10. Stacked PMOS are marked with a star. Each entry is V_sg in volts and the condition (F full, P partial, R relaxed).

| state | p | M12 | M13 | M14 | M15* | M16* | M17 | M18 | M19 | M20* | M21 | M22 | M23 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| CLK=0 D=0 Q=0 | 0.125 | 0.700 F | 0.000 R | 0.700 F | 0.700 F | 0.000 R | 0.700 F | 0.000 R | -0.700 R | 0.029 R | 0.000 R | 0.700 F | 0.700 F |
| CLK=0 D=0 Q=1 | 0.125 | 0.700 F | 0.000 R | 0.700 F | 0.700 F | 0.000 R | 0.700 F | 0.000 R | -0.000 R | 0.700 F | 0.700 F | 0.000 R | 0.000 R |
| CLK=0 D=1 Q=0 | 0.125 | 0.700 F | 0.000 R | 0.000 R | 0.029 R | -0.030 R | 0.000 R | 0.700 F | 0.000 R | 0.029 R | 0.000 R | 0.700 F | 0.700 F |
| CLK=0 D=1 Q=1 | 0.125 | 0.700 F | 0.000 R | 0.000 R | 0.029 R | -0.030 R | 0.000 R | 0.700 F | 0.000 R | 0.700 F | 0.700 F | 0.000 R | 0.000 R |
| CLK=1 D=0 Q=0 | 0.125 | 0.000 R | 0.700 F | 0.700 F | 0.000 R | 0.700 F | 0.700 F | 0.000 R | 0.000 R | -0.029 R | 0.000 R | 0.700 F | 0.700 F |
| CLK=1 D=0 Q=1 | 0.125 | 0.000 R | 0.700 F | 0.700 F | 0.000 R | 0.029 R | 0.000 R | 0.700 F | 0.700 F | 0.000 R | 0.700 F | 0.000 R | 0.000 R |
| CLK=1 D=1 Q=0 | 0.125 | 0.000 R | 0.700 F | 0.000 R | -0.000 R | 0.700 F | 0.700 F | 0.000 R | 0.000 R | -0.029 R | 0.000 R | 0.700 F | 0.700 F |
| CLK=1 D=1 Q=1 | 0.125 | 0.000 R | 0.700 F | 0.000 R | -0.029 R | 0.029 R | 0.000 R | 0.700 F | 0.700 F | 0.000 R | 0.700 F | 0.000 R | 0.000 R |

| PMOS | stacked | duty cycle p_s | shift (mV) |
|---|---|---|---|
| M12 | no | 0.5 | 27.320 |
| M13 | no | 0.5 | 27.320 |
| M14 | no | 0.5 | 27.320 |
| M15 | yes | 0.25 | 27.320 |
| M16 | yes | 0.25 | 27.320 |
| M17 | no | 0.5 | 27.320 |
| M18 | no | 0.5 | 27.320 |
| M19 | no | 0.25 | 27.320 |
| M20 | yes | 0.25 | 27.320 |
| M21 | no | 0.5 | 27.320 |
| M22 | no | 0.5 | 27.320 |
| M23 | no | 0.5 | 27.320 |

## INVx1_ASAP7_75t_R

Signal probabilities: A 0.5. Years: 10. Stacked PMOS are marked with a star. Each entry is V_sg in volts and the condition (F full, P partial, R relaxed).

| state | p | M1 |
|---|---|---|
| A=0 | 0.5 | 0.700 F |
| A=1 | 0.5 | 0.000 R |

| PMOS | stacked | duty cycle p_s | shift (mV) |
|---|---|---|---|
| M1 | no | 0.5 | 27.320 |

## NOR2xp33_ASAP7_75t_R

Signal probabilities: A 0.5 B 0.5. Years: 10. Stacked PMOS are marked with a star. Each entry is V_sg in volts and the condition (F full, P partial, R relaxed).

| state | p | M2 | M3* |
|---|---|---|---|
| A=0 B=0 | 0.25 | 0.700 F | 0.700 F |
| A=0 B=1 | 0.25 | 0.700 F | 0.000 R |
| A=1 B=0 | 0.25 | 0.000 R | 0.029 R |
| A=1 B=1 | 0.25 | 0.000 R | -0.029 R |

| PMOS | stacked | duty cycle p_s | shift (mV) |
|---|---|---|---|
| M2 | no | 0.5 | 27.320 |
| M3 | yes | 0.25 | 27.320 |

## BUFx2_ASAP7_75t_R

Signal probabilities: A 0.5. Years: 10. Stacked PMOS are marked with a star. Each entry is V_sg in volts and the condition (F full, P partial, R relaxed).

| state | p | M3 | M4 | M5 |
|---|---|---|---|---|
| A=0 | 0.5 | 0.700 F | 0.000 R | 0.000 R |
| A=1 | 0.5 | 0.000 R | 0.700 F | 0.700 F |

| PMOS | stacked | duty cycle p_s | shift (mV) |
|---|---|---|---|
| M3 | no | 0.5 | 27.320 |
| M4 | no | 0.5 | 27.320 |
| M5 | no | 0.5 | 27.320 |

