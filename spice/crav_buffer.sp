* crav_buffer: common-source LO buffer with its load coil
.subckt crav_buffer IN_P IN_N LO_P LO_N IREF VDD VSS
.param w0={2*3.14159265*23e9} lb=500p cload_w=6.3u

* input coupling
* 30 fF against about 20 fF of gate passes some 60% of the drain swing
Xcin_p IN_P G_P cap_cmim w=4.4u l=4.4u
Xcin_n IN_N G_N cap_cmim w=4.4u l=4.4u

* gate bias from the IREF diode
* 20 kOhm keeps the bias feed far above the gate's impedance at 23 GHz
Xrb_p IREF G_P VSS rppd w=0.5u l=38u
Xrb_n IREF G_N VSS rppd w=0.5u l=38u

* common-source pair, 1.5 mA a side at the 0.68 V of the IREF node
XM_p LO_P G_P VSS VSS sg13_lv_nmos w=28u l=0.13u ng=14 as=5.4p ad=4.8p ps=36u pd=33u
XM_n LO_N G_N VSS VSS sg13_lv_nmos w=28u l=0.13u ng=14 as=5.4p ad=4.8p ps=36u pd=33u

* load coil, centre tap at VDD, same Q model as the tank
Lb_p LO_P RS_P {lb/2}
Rs_p RS_P VDD {w0*lb/2/20}
Rp_p LO_P VDD {60*w0*lb/2}
Lb_n LO_N RS_N {lb/2}
Rs_n RS_N VDD {w0*lb/2/20}
Rp_n LO_N VDD {60*w0*lb/2}


* load centring capacitor
Xcload LO_P LO_N cap_cmim w={cload_w} l={cload_w}

* estimated wire loads
Cw_g_p G_P VSS 2f
Cw_g_n G_N VSS 2f
.ends crav_buffer
