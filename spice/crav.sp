* crav: top level, blocks and bias wiring only
.subckt crav VDD DVDD VCC VSS VTUNE IREF ITEST TEST_EN LO_P LO_N DIV_CLK AMP_OUT AMP_REF

* oscillator
Xtank D_P D_N S_P S_N T_P T_N VDD crav_tank
Xcore D_P D_N S_P S_N T_P T_N VTUNE IREF IBUF VDD VSS crav_core

* LO buffer
Xbuffer D_P D_N LO_P LO_N IBUF VDD VSS crav_buffer
Xbuffer_load LO_P LO_N VDD crav_buffer_load

* test path
Xdivider LO_P LO_N DIV_P DIV_N NBIAS_C2C ITEST TEST_EN VCC VSS crav_divider
Xc2c DIV_P DIV_N DIV_CLK NBIAS_C2C DVDD VSS crav_c2c
Xdetector LO_P LO_N AMP_OUT AMP_REF TEST_EN VDD DVDD VCC VSS crav_detector

* estimated wire loads
Cw_ibuf IBUF VSS 10f
Cw_lo_p LO_P VSS 4f
Cw_lo_n LO_N VSS 4f
Cw_div_p DIV_P VSS 10f
Cw_div_n DIV_N VSS 10f
.ends crav
