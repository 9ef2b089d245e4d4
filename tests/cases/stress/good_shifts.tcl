# NBTI shifts of two DHLx2 PMOS in volts
shift DHLx2_ASAP7_75t_R/M12 1.250000e-02
shift DHLx2_ASAP7_75t_R/M13 3.500000e-03
