* crav_buffer_load: the LO buffer's centre-tapped load coil, with the Q model of the tank
.subckt crav_buffer_load LO_P LO_N VDD
+ lb=500p lead=3.1p
.param w0={2*3.14159265358979*23e9}

* Leads of the drawn buffer from the LO pins to the pair's drains. Magic
* extracts no inductance, so they are added here as a differential value
* from the longer lead that layout/crav_buffer.tcl prints (LO_P 3.1 um), at
* 1.0 pH per um as for the core's D and S pins, which also leave from
* opposite sides about 12 um apart.
Lead_p LO_P LP {lead/2}
Lead_n LO_N LN {lead/2}

* coil, centre tap at VDD
Lb_p LP RS_P {lb/2}
Rs_p RS_P VDD {w0*lb/2/20}
Rp_p LP VDD {60*w0*lb/2}
Lb_n LN RS_N {lb/2}
Rs_n RS_N VDD {w0*lb/2/20}
Rp_n LN VDD {60*w0*lb/2}
.ends crav_buffer_load
