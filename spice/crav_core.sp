* crav_core: cross-coupled pair, bias mirror, varactors and tank capacitors
.subckt crav_core D_P D_N S_P S_N T_P T_N VTUNE IREF IBUF VDD VSS

* Pair gates take the secondary, not the drains. At the fundamental S_P moves
* with D_P, while at both upper modes the secondary swings against the primary,
* so the pair damps those modes instead of growing them.
* 32u gives a start-up loop gain of about 3 with the 3.4 mA tail
XMp D_P S_N TAIL VSS sg13_lv_nmos w=32u l=0.13u ng=16 as=6.38p ad=6.38p ps=40.38u pd=40.38u
XMn D_N S_P TAIL VSS sg13_lv_nmos w=32u l=0.13u ng=16 as=6.38p ad=6.38p ps=40.38u pd=40.38u

* tail mirror
* 0.3 um long, with 4.6 times the area of a minimum diode, to keep its flicker
* noise out of the tail, which reaches the frequency through the pushing
XMref IREF IREF VSS VSS sg13_lv_nmos w=4u l=0.3u ng=2 as=0.76p ad=0.43p ps=6.52u pd=3.22u
* half the diode, so 125 uA for the LO buffer's own bias leg
XMbuf IBUF IREF VSS VSS sg13_lv_nmos w=2u l=0.3u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
* about 3.4 mA, near where the pushing by the tail current crosses zero at tt
XMtail TAIL IREF VSS VSS sg13_lv_nmos w=62u l=0.3u ng=31 as=12.8p ad=12.4p ps=80u pd=78u

* varactors, inversion mode
* 20u x 0.5u gives 14% tuning with C2, L 0.5u keeps Q near 40 at 23 GHz
XMvp VTUNE S_P VTUNE VSS sg13_lv_nmos w=20u l=0.5u ng=20 as=3.95p ad=3.95p ps=28.9u pd=28.9u
XMvn VTUNE S_N VTUNE VSS sg13_lv_nmos w=20u l=0.5u ng=20 as=3.95p ad=3.95p ps=28.9u pd=28.9u

* tank capacitors, differential
* C1 35 fF tops up the drains' parasitics to about 46 fF
XC1 D_P D_N cap_cmim w=4.8u l=4.8u
* C2 68 fF centres the band on 23 GHz
XC2 S_P S_N cap_cmim w=6.7u l=6.7u
* C3 57 fF puts L3C3 near 79 GHz, above 3f0
XC3 T_P T_N cap_cmim w=6.1u l=6.1u

* estimated wire loads
Cw_d_p D_P VSS 3f
Cw_d_n D_N VSS 3f
Cw_s_p S_P VSS 3f
Cw_s_n S_N VSS 3f
Cw_t_p T_P VSS 2f
Cw_t_n T_N VSS 2f
Cw_tail TAIL VSS 5f
Cw_iref IREF VSS 5f
Cw_ibuf IBUF VSS 5f
.ends crav_core
