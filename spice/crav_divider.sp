* crav_divider: LO input stage and divide-by-64 in npn13G2 CML on VCC
.subckt crav_divider IN_P IN_N OUT_P OUT_N NBIAS_C2C ITEST TEST_EN VCC VSS

* enable, shifted into the VCC domain
XenB_n EN_B0 TEST_EN VSS VSS sg13_hv_nmos w=4u l=0.5u as=1.2p ad=1.2p ps=6u pd=6u $ pulls EN_B0 down from 1.08 V against Xen_pullup
Xen_pullup EN_B0 TEST_EN VCC VCC sg13_hv_pmos w=0.5u l=1u as=0.15p ad=0.15p ps=0.75u pd=0.75u $ weak, a few uA from VCC while TEST_EN is high
Xen_n EN EN_B0 VSS VSS sg13_hv_nmos w=1u l=0.5u as=0.3p ad=0.3p ps=1.5u pd=1.5u $ small load on EN_B0
Xen_p EN EN_B0 VCC VCC sg13_hv_pmos w=2u l=0.5u as=0.6p ad=0.6p ps=3u pd=3u $ small load on EN_B0
XenB_drive_n EN_B EN VSS VSS sg13_hv_nmos w=4u l=0.5u as=1.2p ad=1.2p ps=6u pd=6u $ drives the helper switch and NB pull-down gates
XenB_drive_p EN_B EN VCC VCC sg13_hv_pmos w=8u l=0.5u as=2.4p ad=2.4p ps=12u pd=12u $ drives the helper switch and NB pull-down gates

* ITEST reference
* The sink gates add up to a few pF, so a follower helper drives NB. It runs open
* loop from two stacked diodes because a helper inside the mirror's loop rang for
* 10 ns. The diodes also park ITEST near its working level while TEST_EN is low.
Xref_hi ITEST ITEST REF VSS sg13_hv_nmos w=40u l=0.5u ng=4 as=11.6p ad=11.6p ps=60u pd=60u $ same density as Xhelp, so NB sits at V(REF)
Xref REF REF VSS VSS sg13_hv_nmos w=20u l=0.5u ng=2 as=5.8p ad=5.8p ps=30u pd=30u $ 100 uA unit, 20 um
Xhelp HELP_D ITEST NB VSS sg13_hv_nmos w=120u l=0.5u ng=12 as=34.8p ad=34.8p ps=180u pd=180u $ 300 uA, same density as Xref_hi
Xhelp_on HELP_D EN_B VCC VCC sg13_hv_pmos w=40u l=0.5u ng=4 as=12p ad=12p ps=60u pd=60u $ drops under 0.1 V at 2 mA of start-up charge
Xhelp_load NB VSS VSS rppd w=1u l=10u $ 2.6 kOhm, 300 uA at 0.8 V

* sinks off while TEST_EN is low
Xoff_nb NB EN_B VSS VSS sg13_hv_nmos w=20u l=0.5u ng=2 as=5.8p ad=5.8p ps=30u pd=30u $ empties the sink gates within 1 ns

* converter bias, 100 uA
Xc2c_sink NBIAS_C2C NB VSS VSS sg13_hv_nmos w=40u l=1u ng=4 as=11.6p ad=11.6p ps=60u pd=60u $ 100 uA, as long as the latch sinks

* input stage bias, 0.35 V under VCC and up at VCC when off
* INB_P is biased 35 mV above INB_N. With no LO the input stage then holds the
* first clock steered, and the divider cannot free-run (it ran at 52 GHz with
* balanced inputs). The smallest LO puts about 0.23 Vppd on the bases.
* The bias nodes are decoupled to VCC, not VSS. The input pair's collectors
* follow a 1 ns VCC ramp through their loads at once, and bases held back by
* a capacitor to VSS put 2 V across the pair at the end of the ramp.
Xbias_r VCC VB_P VSS rppd w=1u l=12.5u $ with Xoffset 3.5 kOhm, 0.35 V at 100 uA
Xoffset VB_P VB_IN VSS rppd w=1u l=1u $ 350 Ohm, 35 mV at 100 uA
Xbias_sink VB_IN NB VSS VSS sg13_hv_nmos w=40u l=1u ng=4 as=11.6p ad=11.6p ps=60u pd=60u $ 100 uA, long like the latch sinks
Xbias_dec_p VB_P VCC cap_cmim w=16u l=16u $ about 400 fF, carries the base bias up with VCC
Xbias_dec VB_IN VCC cap_cmim w=16u l=16u $ same as Xbias_dec_p, and ground for the input common mode

* input coupling, always on the LO
Xcouple_p IN_P INB_P cap_cmim w=8u l=8u $ about 100 fF, four times the base capacitance
Xcouple_n IN_N INB_N cap_cmim w=8u l=8u $ same as Xcouple_p
Xbase_p VB_P INB_P VSS rppd w=1u l=11u $ 3 kOhm, well above the base impedance at 23 GHz
Xbase_n VB_IN INB_N VSS rppd w=1u l=11u $ same as Xbase_p

* input stage, 1.6 mA
Xin_load_p CKA_P VCC VSS rppd w=1u l=0.6u $ 220 Ohm, 0.35 V swing
Xin_load_n CKA_N VCC VSS rppd w=1u l=0.6u $ same as Xin_load_p
Xin_p CKA_N INB_P TAIL_IN VSS npn13G2 Nx=2 $ Nx=2 for 1.6 mA below the fT peak current
Xin_n CKA_P INB_N TAIL_IN VSS npn13G2 Nx=2 $ same as Xin_p
* The sink's drain capacitance held TAIL_IN still at 2f0, so the pair drew
* peaks of twice its current, its collectors fell 0.75 V and the on device
* saturated at each LO peak (base-collector 0.54 V forward), which once
* stopped the solver. Xin_rtail keeps that capacitance off the emitters.
Xin_rtail TAIL_IN TAIL_SINK VSS rsil w=2u l=40u $ 143 Ohm, 0.23 V at 1.6 mA; an rppd here stopped the operating point of mismatch samples
Xtail_lift VCC TAIL_SINK cap_cmim w=13u l=13u $ about 250 fF, lifts the sink's drain with VCC so a ramp draws no tail charge through the pair
Xin_sink TAIL_SINK NB VSS VSS sg13_hv_nmos w=640u l=1u ng=64 as=186p ad=186p ps=960u pd=960u $ 1.6 mA, long like the latch sinks so the swing holds at VCC 2.75 V

* clock followers, stage 1
Xf1_p VCC CKA_P CK1_P VSS npn13G2 Nx=1 $ Nx=1, clock input only
Xf1_n VCC CKA_N CK1_N VSS npn13G2 Nx=1 $ Nx=1, clock input only
Xf1_sink_p CK1_P NB VSS VSS sg13_hv_nmos w=120u l=0.5u ng=12 as=35p ad=35p ps=180u pd=180u $ 0.6 mA, enough for the next clock pair at its rate
Xf1_sink_n CK1_N NB VSS VSS sg13_hv_nmos w=120u l=0.5u ng=12 as=35p ad=35p ps=180u pd=180u $ 0.6 mA, enough for the next clock pair at its rate

* stage 1, 26 GHz clock, 1.4 mA a latch
Xm1 S1_N S1_P CK1_P CK1_N M1_P M1_N NB VCC VSS crav_latch rl=0.56u ws=462u ng=42
Xs1 M1_P M1_N CK1_N CK1_P S1_P S1_N NB VCC VSS crav_latch rl=0.56u ws=462u ng=42

* clock followers, stage 2
Xf2_p VCC M1_P CK2_P VSS npn13G2 Nx=1 $ Nx=1, clock input only
Xf2_n VCC M1_N CK2_N VSS npn13G2 Nx=1 $ Nx=1, clock input only
Xf2_sink_p CK2_P NB VSS VSS sg13_hv_nmos w=80u l=0.5u ng=8 as=23p ad=23p ps=120u pd=120u $ 0.4 mA, enough for the next clock pair at its rate
Xf2_sink_n CK2_N NB VSS VSS sg13_hv_nmos w=80u l=0.5u ng=8 as=23p ad=23p ps=120u pd=120u $ 0.4 mA, enough for the next clock pair at its rate

* stage 2, 13 GHz clock, 0.8 mA a latch
Xm2 S2_N S2_P CK2_P CK2_N M2_P M2_N NB VCC VSS crav_latch rl=1.2u ws=264u ng=24
Xs2 M2_P M2_N CK2_N CK2_P S2_P S2_N NB VCC VSS crav_latch rl=1.2u ws=264u ng=24

* clock followers, stage 3
Xf3_p VCC M2_P CK3_P VSS npn13G2 Nx=1 $ Nx=1, clock input only
Xf3_n VCC M2_N CK3_N VSS npn13G2 Nx=1 $ Nx=1, clock input only
Xf3_sink_p CK3_P NB VSS VSS sg13_hv_nmos w=60u l=0.5u ng=6 as=17p ad=17p ps=90u pd=90u $ 0.3 mA, enough for the next clock pair at its rate
Xf3_sink_n CK3_N NB VSS VSS sg13_hv_nmos w=60u l=0.5u ng=6 as=17p ad=17p ps=90u pd=90u $ 0.3 mA, enough for the next clock pair at its rate

* stage 3, 6.5 GHz clock, 0.5 mA a latch
* The loads of stages 3 to 5 are 8% under their first sizing, so the followers
* they drive keep Vce under 1.35 V at VCC 2.75 V in the cold.
Xm3 S3_N S3_P CK3_P CK3_N M3_P M3_N NB VCC VSS crav_latch rl=1.9u ws=165u ng=15
Xs3 M3_P M3_N CK3_N CK3_P S3_P S3_N NB VCC VSS crav_latch rl=1.9u ws=165u ng=15

* clock followers, stage 4
Xf4_p VCC M3_P CK4_P VSS npn13G2 Nx=1 $ Nx=1, clock input only
Xf4_n VCC M3_N CK4_N VSS npn13G2 Nx=1 $ Nx=1, clock input only
Xf4_sink_p CK4_P NB VSS VSS sg13_hv_nmos w=40u l=0.5u ng=4 as=12p ad=12p ps=60u pd=60u $ 0.2 mA, enough for the next clock pair at its rate
Xf4_sink_n CK4_N NB VSS VSS sg13_hv_nmos w=40u l=0.5u ng=4 as=12p ad=12p ps=60u pd=60u $ 0.2 mA, enough for the next clock pair at its rate

* stage 4, 0.4 mA a latch
Xm4 S4_N S4_P CK4_P CK4_N M4_P M4_N NB VCC VSS crav_latch rl=2.45u ws=132u ng=12
Xs4 M4_P M4_N CK4_N CK4_P S4_P S4_N NB VCC VSS crav_latch rl=2.45u ws=132u ng=12

* clock followers, stage 5
Xf5_p VCC M4_P CK5_P VSS npn13G2 Nx=1 $ Nx=1, clock input only
Xf5_n VCC M4_N CK5_N VSS npn13G2 Nx=1 $ Nx=1, clock input only
Xf5_sink_p CK5_P NB VSS VSS sg13_hv_nmos w=20u l=0.5u ng=2 as=5.8p ad=5.8p ps=30u pd=30u $ 0.1 mA, enough for a clock pair at 1.6 GHz or less
Xf5_sink_n CK5_N NB VSS VSS sg13_hv_nmos w=20u l=0.5u ng=2 as=5.8p ad=5.8p ps=30u pd=30u $ 0.1 mA, enough for a clock pair at 1.6 GHz or less

* stage 5, 0.2 mA a latch
Xm5 S5_N S5_P CK5_P CK5_N M5_P M5_N NB VCC VSS crav_latch rl=5.3u ws=66u ng=6
Xs5 M5_P M5_N CK5_N CK5_P S5_P S5_N NB VCC VSS crav_latch rl=5.3u ws=66u ng=6

* clock followers, stage 6
Xf6_p VCC M5_P CK6_P VSS npn13G2 Nx=1 $ Nx=1, clock input only
Xf6_n VCC M5_N CK6_N VSS npn13G2 Nx=1 $ Nx=1, clock input only
Xf6_sink_p CK6_P NB VSS VSS sg13_hv_nmos w=20u l=0.5u ng=2 as=5.8p ad=5.8p ps=30u pd=30u $ 0.1 mA, enough for a clock pair at 1.6 GHz or less
Xf6_sink_n CK6_N NB VSS VSS sg13_hv_nmos w=20u l=0.5u ng=2 as=5.8p ad=5.8p ps=30u pd=30u $ 0.1 mA, enough for a clock pair at 1.6 GHz or less

* stage 6, 0.2 mA a latch, drives the converter
Xm6 OUT_N OUT_P CK6_P CK6_N M6_P M6_N NB VCC VSS crav_latch rl=5.7u ws=66u ng=6
Xs6 M6_P M6_N CK6_N CK6_P OUT_P OUT_N NB VCC VSS crav_latch rl=5.7u ws=66u ng=6

* wire loads
Cw_in_p INB_P VSS 3f
Cw_in_n INB_N VSS 3f
Cw_cka_p CKA_P VSS 3f
Cw_cka_n CKA_N VSS 3f
Cw_ck1_p CK1_P VSS 5f
Cw_ck1_n CK1_N VSS 5f
Cw_ck2_p CK2_P VSS 5f
Cw_ck2_n CK2_N VSS 5f
Cw_ck3_p CK3_P VSS 5f
Cw_ck3_n CK3_N VSS 5f
Cw_ck4_p CK4_P VSS 5f
Cw_ck4_n CK4_N VSS 5f
Cw_ck5_p CK5_P VSS 5f
Cw_ck5_n CK5_N VSS 5f
Cw_ck6_p CK6_P VSS 5f
Cw_ck6_n CK6_N VSS 5f
Cw_nb NB VSS 30f
.ends crav_divider
