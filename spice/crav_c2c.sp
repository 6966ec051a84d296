* crav_c2c: CML to CMOS converter in the DVDD domain, AC-coupled from the divider
.subckt crav_c2c IN_P IN_N OUT NBIAS_C2C DVDD VSS

* bias from the divider's 50 uA sink
* The current is mirrored up four times so that VB2 recharges the input coupling
* quickly when TEST_EN rises. The converter's delay follows VB2 while it settles.
Xbias_in NBIAS_C2C NBIAS_C2C DVDD DVDD sg13_lv_pmos w=4u l=0.5u as=0.76p ad=0.76p ps=6u pd=6u $ 50 uA at about 0.6 V source-gate
Xbias_out VB2 NBIAS_C2C DVDD DVDD sg13_lv_pmos w=16u l=0.5u ng=4 as=3p ad=3p ps=24u pd=24u $ four times Xbias_in, 200 uA
* The shift resistor puts the input common mode 0.2 V above the tail gate, so the stack fits 1.08 V.
Xbias_shift VB2 VB1 VSS rppd w=1u l=3.6u $ 1 kOhm, 0.2 V at 200 uA
Xbias_diode VB1 VB1 VSS VSS sg13_lv_nmos w=8u l=0.5u ng=2 as=1.5p ad=1.5p ps=12u pd=12u $ same density as the tail
Xbias_dec VB2 VSS cap_cmim w=6u l=6u $ about 50 fF

* input coupling, 1.2 ns with the gate resistors
Xcouple_p IN_P GATE_P cap_cmim w=6u l=6u $ about 50 fF, five times the gate capacitance
Xcouple_n IN_N GATE_N cap_cmim w=6u l=6u $ same as Xcouple_p
Xgate_p VB2 GATE_P VSS rhigh w=0.5u l=9u $ 25 kOhm
Xgate_n VB2 GATE_N VSS rhigh w=0.5u l=9u $ same as Xgate_p

* pair, 150 uA tail
Xtail TAIL VB1 VSS VSS sg13_lv_nmos w=6u l=0.5u ng=2 as=1.1p ad=1.1p ps=9u pd=9u $ 150 uA, three quarters of Xbias_diode
Xpair_p MIRROR GATE_P TAIL VSS sg13_lv_nmos w=4u l=0.25u as=0.76p ad=0.76p ps=6u pd=6u $ gm for 1 ns edges from a 0.3 V input
Xpair_n AMP GATE_N TAIL VSS sg13_lv_nmos w=4u l=0.25u as=0.76p ad=0.76p ps=6u pd=6u $ same as Xpair_p
Xload_in MIRROR MIRROR DVDD DVDD sg13_lv_pmos w=4u l=0.25u as=0.76p ad=0.76p ps=6u pd=6u $ matches the pair
Xload_out AMP MIRROR DVDD DVDD sg13_lv_pmos w=4u l=0.25u as=0.76p ad=0.76p ps=6u pd=6u $ same as Xload_in

* inverters
Xinv1_n MID AMP VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.19p ad=0.19p ps=2.4u pd=2.4u $ small load on AMP
Xinv1_p MID AMP DVDD DVDD sg13_lv_pmos w=2u l=0.13u as=0.38p ad=0.38p ps=3.4u pd=3.4u $ twice the nMOS for a mid-rail threshold
Xinv2_n OUT MID VSS VSS sg13_lv_nmos w=2u l=0.13u as=0.38p ad=0.38p ps=3.4u pd=3.4u $ drives the counter clock pin and wire
Xinv2_p OUT MID DVDD DVDD sg13_lv_pmos w=4u l=0.13u as=0.76p ad=0.76p ps=5.4u pd=5.4u $ twice the nMOS

* wire loads
Cw_amp AMP VSS 2f
Cw_mid MID VSS 2f
Cw_out OUT VSS 5f
.ends crav_c2c
