* crav_detector: LO amplitude detector with a replica, on while TEST_EN is high
.subckt crav_detector LO_P LO_N AMP_OUT AMP_REF TEST_EN VDD DVDD VCC VSS

* enable
XMinv_p EN_B TEST_EN DVDD DVDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMinv_n EN_B TEST_EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* bias, about 4 uA a unit at tt
XMbias_on BIAS_TOP EN_B DVDD DVDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xrbias BIAS_TOP NB VSS rhigh w=0.5u l=60u
XMbias NB NB VSS VSS sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMbias_off NB EN_B VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* peak followers
* HBTs because a follower's output must move one for one with its input. A
* thick-oxide nMOS follower gave 0.7 of it through the body effect, and that
* share moved with the corner. The collectors sit on VCC, because the LO
* peaks about 0.3 V above DVDD and would forward-bias a collector there. With
* TEST_EN low an idle follower holds its emitter up and draws nothing once
* charged.
XQf_p VCC LO_P AMP_OUT VSS npn13G2 Nx=1
XQf_n VCC LO_N AMP_OUT VSS npn13G2 Nx=1
XMsink1 AMP_OUT NB VSS VSS sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMsink2 AMP_OUT NB VSS VSS sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xhold AMP_OUT VSS cap_cmim w=5u l=5u $ about 37 fF, ripple under 10 mV at ff_hot

* replica
* Its bases take the LO's own DC level from the midpoint of LO_P and LO_N,
* so the load coil's DC drop is in AMP_REF as well. About 150 kOhm a side
* keeps the LO's loss under 1.5%. A short piece next to each LO pin hides the
* long piece's capacitance behind 18 kOhm, so the LO sees about 0.3 fF more.
* The collectors sit on DVDD, level with the bases. On VCC, 1.3 V and more
* across the collector junction drove base current out of the bases and
* lifted MID by 6 mV at tt and 17 mV at ff_hot through the dividers. The
* bases carry no LO, so the collector junction stays far from forward bias
* for any DVDD and VDD. Its sink is 1.5 times the detector's, so a dead LO
* reads about Vt ln 1.5.
Xrmid_p1 LO_P MID_P VSS rhigh w=0.5u l=6u
Xrmid_p2 MID_P MID VSS rhigh w=0.5u l=46u
Xrmid_n1 LO_N MID_N VSS rhigh w=0.5u l=6u
Xrmid_n2 MID_N MID VSS rhigh w=0.5u l=46u
XQr_p DVDD MID AMP_REF VSS npn13G2 Nx=1
XQr_n DVDD MID AMP_REF VSS npn13G2 Nx=1
XMrsink1 AMP_REF NB VSS VSS sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMrsink2 AMP_REF NB VSS VSS sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMrsink3 AMP_REF NB VSS VSS sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xrhold AMP_REF VSS cap_cmim w=5u l=5u
.ends crav_detector
