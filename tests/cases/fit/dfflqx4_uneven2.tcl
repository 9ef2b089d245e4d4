# Uneven shift set of DFFLQx4 with each PMOS between 0 and twice its ten-year shift.
# The paper's form of the fit misses CLK to Q at the point below on both edges (doc/fit.rst).
corner tt
shift DFFLQx4_ASAP7_75t_R/M17 0.05058
shift DFFLQx4_ASAP7_75t_R/M18 0.02634
shift DFFLQx4_ASAP7_75t_R/M19 0.02011
shift DFFLQx4_ASAP7_75t_R/M20 0.01521
shift DFFLQx4_ASAP7_75t_R/M21 0.03954
shift DFFLQx4_ASAP7_75t_R/M22 0.00855
shift DFFLQx4_ASAP7_75t_R/M23 0.02393
shift DFFLQx4_ASAP7_75t_R/M24 0.02649
shift DFFLQx4_ASAP7_75t_R/M25 0.01795
shift DFFLQx4_ASAP7_75t_R/M26 0.03223
shift DFFLQx4_ASAP7_75t_R/M27 0.01461
shift DFFLQx4_ASAP7_75t_R/M28 0.04803
shift DFFLQx4_ASAP7_75t_R/M29 0.00388
shift DFFLQx4_ASAP7_75t_R/M30 0.04705
shift DFFLQx4_ASAP7_75t_R/M31 0.00288
shift DFFLQx4_ASAP7_75t_R/M32 0.00553
shift DFFLQx4_ASAP7_75t_R/M33 0.00187
point DFFLQx4_ASAP7_75t_R CLK Q 276.2 133.84
