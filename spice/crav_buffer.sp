* crav_buffer: common-source LO buffer with its bias leg, as drawn by layout/crav_buffer.tcl
.subckt crav_buffer IN_P IN_N LO_P LO_N IBUF VDD VSS

* bias leg
* The core sinks IBUF from the pMOS diode, and the mirror copy, 1.25 times
* IBUF, feeds an nMOS diode with one finger of the pair, so each side runs at
* 17.5 times IBUF. At 14 times the LO fell to 0.56 Vppd at ss, 105 C, 1.08 V
* and the top of the band.
XMpd IBUF IBUF VDD VDD sg13_lv_pmos w=16u l=0.5u ng=8 as=3p ad=2.4p ps=23u pd=18.4u
XMpm BIAS IBUF VDD VDD sg13_lv_pmos w=20u l=0.5u ng=10 as=3.6p ad=3p ps=27.6u pd=23u
XMnd BIAS BIAS VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u

* input coupling
* About 40 fF, drawn 4.4 um wide to fit the block and 6 um tall. The drawn
* gate wiring adds some 15 fF to each gate, and the 30 fF square of 4.4 um
* left ff_hot at 0.64 Vppd at the bottom of the band.
Xcin_p IN_P G_P cap_cmim w=4.4u l=6.0u
Xcin_n IN_N G_N cap_cmim w=4.4u l=6.0u

* gate bias feeds
* 20 kOhm keeps the bias feed far above the gate's impedance at 23 GHz
Xrb_p BIAS G_P VSS rppd w=0.5u l=38u
Xrb_n BIAS G_N VSS rppd w=0.5u l=38u

* common-source pair, about 2.2 mA a side
XM_p LO_P G_P VSS VSS sg13_lv_nmos w=28u l=0.13u ng=14 as=5.4p ad=4.8p ps=36u pd=33u
XM_n LO_N G_N VSS VSS sg13_lv_nmos w=28u l=0.13u ng=14 as=5.4p ad=4.8p ps=36u pd=33u

* load centring capacitor
* 6.0 um evens the worst LO swing of the two ends of the band (ff_hot at
* the bottom, ss, 105 C at the top) with the drawn drain wiring, about 14 fF
* a side to VSS. The schematic alone wanted 6.5 um.
Xcload LO_P LO_N cap_cmim w=6.0u l=6.0u

.ends crav_buffer
