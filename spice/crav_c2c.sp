* crav_c2c: CML to CMOS converter in the DVDD domain, AC-coupled from the divider
.subckt crav_c2c IN_P IN_N OUT NBIAS_C2C DVDD VSS

* bias from the divider's 100 uA sink
* The current is mirrored up twice so that VB2 recharges the input coupling
* quickly when TEST_EN rises. The converter's delay follows VB2 while it settles.
Xbias_in NBIAS_C2C NBIAS_C2C DVDD DVDD sg13_lv_pmos w=24u l=0.5u ng=6 as=4.6p ad=4.6p ps=36u pd=36u $ 100 uA at low density, so Xbias_out and the divider's sink stay saturated at 1.08 V
Xbias_out VB2 NBIAS_C2C DVDD DVDD sg13_lv_pmos w=48u l=0.5u ng=12 as=9.1p ad=9.1p ps=72u pd=72u $ twice Xbias_in, 200 uA
* The shift resistor puts the input common mode 0.35 V above the tail gate, so
* the stack fits 1.08 V. The diode's drain sits 0.2 V under its gate, at the
* tail's drain level, because a mirror this close to threshold loses a fifth of
* its current between 0.45 and 0.25 V of drain.
Xbias_offset VB2 VB2_LOW VSS rppd w=1u l=0.8u $ 270 Ohm, 52 mV at tt
Xbias_shift VB2_LOW VB1 VSS rppd w=1u l=6.45u $ with Xbias_offset 2 kOhm
Xbias_drop VB1 VB1_D VSS rppd w=1u l=4.5u $ 1.2 kOhm
Xbias_diode VB1_D VB1 VSS VSS sg13_lv_nmos w=32u l=1u ng=4 as=6.1p ad=6.1p ps=48u pd=48u $ same density as the tail
Xbias_dec VB2 VSS cap_cmim w=6u l=6u $ about 50 fF

* input coupling, 0.6 ns with the gate resistors
Xcouple_p IN_P GATE_P cap_cmim w=6u l=6u $ about 50 fF, five times the gate capacitance
Xcouple_n IN_N GATE_N cap_cmim w=6u l=6u $ same as Xcouple_p
* GATE_P is biased 52 mV under GATE_N. With no divided clock the coupling
* leaves the gates at zero difference, where the idle output sat 20 mV from
* the inverter threshold and rose once, late, as the bias settled. The offset
* holds DIV_CLK low instead. The divider's output swings 0.33 V either way,
* several times the offset, so the offset only moves its crossings.
Xgate_p VB2_LOW GATE_P VSS rhigh w=0.5u l=4.5u $ 12.5 kOhm, so the gates follow VB2 within a few ns of TEST_EN
Xgate_n VB2 GATE_N VSS rhigh w=0.5u l=4.5u $ same as Xgate_p

* pair, 150 uA tail
Xtail TAIL VB1 VSS VSS sg13_lv_nmos w=28u l=1u ng=4 as=5.3p ad=5.3p ps=42u pd=42u $ 140 to 170 uA over the corners, seven eighths of Xbias_diode
Xpair_p MIRROR GATE_P TAIL VSS sg13_lv_nmos w=4u l=0.25u as=0.76p ad=0.76p ps=6u pd=6u $ gm for 1 ns edges from a 0.3 V input
Xpair_n AMP GATE_N TAIL VSS sg13_lv_nmos w=4u l=0.25u as=0.76p ad=0.76p ps=6u pd=6u $ same as Xpair_p
Xload_in MIRROR MIRROR DVDD DVDD sg13_lv_pmos w=12u l=0.25u ng=3 as=2.3p ad=2.3p ps=18u pd=18u $ wide, so AMP idles near the inverter threshold
Xload_out AMP MIRROR DVDD DVDD sg13_lv_pmos w=12u l=0.25u ng=3 as=2.3p ad=2.3p ps=18u pd=18u $ same as Xload_in

* inverters
Xinv1_n MID AMP VSS VSS sg13_lv_nmos w=2u l=0.13u as=0.38p ad=0.38p ps=3.4u pd=3.4u $ as wide as the pMOS, for a threshold below mid-rail
Xinv1_p MID AMP DVDD DVDD sg13_lv_pmos w=2u l=0.13u as=0.38p ad=0.38p ps=3.4u pd=3.4u $ same as Xinv1_n
Xinv2_n OUT MID VSS VSS sg13_lv_nmos w=2u l=0.13u as=0.38p ad=0.38p ps=3.4u pd=3.4u $ drives the counter clock pin and wire
Xinv2_p OUT MID DVDD DVDD sg13_lv_pmos w=4u l=0.13u as=0.76p ad=0.76p ps=5.4u pd=5.4u $ twice the nMOS

* wire loads
Cw_amp AMP VSS 2f
Cw_mid MID VSS 2f
Cw_out OUT VSS 5f
.ends crav_c2c
