CRAV core bias: tail and buffer-leg currents of the drawn core with its tank pins at VDD

* supplies and reference
Vdd VDD 0 {vdd}
Iref VDD IREF 1m
Vtune VT 0 0.6
Rtune VT VTUNE 50

* Tank pins at VDD through the coils' DC path, one source a side for the
* tail current. IBUF sits at the buffer's pMOS diode level, about 0.6 V
* under VDD.
Vd_p VDD D_P 0
Vd_n VDD D_N 0
Vs S_P 0 {vdd}
Rs S_P S_N 1
Vt T_P 0 {vdd}
Rt T_P T_N 1
Vibuf IBUF_SOURCE 0 {vdd-0.6}
Rsense_ibuf IBUF_SOURCE IBUF 1

Xcore D_P D_N S_P S_N T_P T_N VTUNE IREF IBUF VDD 0 crav_core

.options method=gear reltol=1e-4

.control
set num_threads=1
* A short transient rather than .op, so a failed operating point cannot pass
* for a settled one.
tran 10p 20n
let tail_ma = (i(Vd_p) + i(Vd_n))[length(time) - 1] * 1e3
let ibuf_ua = (v(IBUF_SOURCE) - v(IBUF))[length(time) - 1] * 1e6
let iref_v = v(IREF)[length(time) - 1]
echo tail_ma = $&tail_ma
echo ibuf_ua = $&ibuf_ua
echo iref_v = $&iref_v
.endc
.end
