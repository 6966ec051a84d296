* crav_latch: npn13G2 CML latch, transparent while CK_P is high
.subckt crav_latch D_P D_N CK_P CK_N Q_P Q_N NB VCC VSS rl=0.56u ws=462u ng=42

* loads
Xload_p Q_P VCC VSS rppd w=1u l={rl} $ rl sets about 0.3 V swing at the stage current
Xload_n Q_N VCC VSS rppd w=1u l={rl} $ same as Xload_p

* track pair
Xtrack_p Q_N D_P TRACK VSS npn13G2 Nx=1 $ smallest emitter, peak fT near 1.5 mA
Xtrack_n Q_P D_N TRACK VSS npn13G2 Nx=1 $ same as Xtrack_p

* hold pair
Xhold_p Q_N Q_P HOLD VSS npn13G2 Nx=1 $ matches the track pair
Xhold_n Q_P Q_N HOLD VSS npn13G2 Nx=1 $ matches the track pair

* clock pair
Xclock_p TRACK CK_P TAIL VSS npn13G2 Nx=1 $ matches the track pair
Xclock_n HOLD CK_N TAIL VSS npn13G2 Nx=1 $ matches the track pair

* tail sink
* The sink is hv because it takes most of the 2.75 V stack when the bias is off.
Xsink TAIL NB VSS VSS sg13_hv_nmos w={ws} l=0.75u ng={ng} as={ws*0.29u} ad={ws*0.29u} ps={1.5*ws} pd={1.5*ws} $ 33 um per 100 uA, 0.75 um long to hold the current at low drain voltage

* wire loads
Cw_q_p Q_P VSS 3f
Cw_q_n Q_N VSS 3f
Cw_tail TAIL VSS 2f
.ends crav_latch
