# Uneven shift set of DFFLQx4 with each PMOS between 0 and twice its ten-year shift.
# The paper's form of the fit misses CLK to Q at the point below on both edges (doc/fit.rst).
corner tt
shift DFFLQx4_ASAP7_75t_R/M17 0.05093
shift DFFLQx4_ASAP7_75t_R/M18 0.02797
shift DFFLQx4_ASAP7_75t_R/M19 0.02336
shift DFFLQx4_ASAP7_75t_R/M20 0.00413
shift DFFLQx4_ASAP7_75t_R/M21 0.01609
shift DFFLQx4_ASAP7_75t_R/M22 0.03126
shift DFFLQx4_ASAP7_75t_R/M23 0.04650
shift DFFLQx4_ASAP7_75t_R/M24 0.04088
shift DFFLQx4_ASAP7_75t_R/M25 0.04371
shift DFFLQx4_ASAP7_75t_R/M26 0.02638
shift DFFLQx4_ASAP7_75t_R/M27 0.02281
shift DFFLQx4_ASAP7_75t_R/M28 0.00670
shift DFFLQx4_ASAP7_75t_R/M29 0.02582
shift DFFLQx4_ASAP7_75t_R/M30 0.02960
shift DFFLQx4_ASAP7_75t_R/M31 0.04743
shift DFFLQx4_ASAP7_75t_R/M32 0.04992
shift DFFLQx4_ASAP7_75t_R/M33 0.04850
point DFFLQx4_ASAP7_75t_R CLK Q 81.6 117.53
