CRAV buffer bias: each side's drain current of the drawn buffer with IBUF sunk as the core sinks it

* supplies
Vdd VDD 0 {vdd}

* The core's buffer copy sinks IREF / 8 from IBUF, 125 uA with IREF at 1 mA.
Ibuf IBUF 0 125u

* Drains at VDD through the coil's DC path, one sensing source a side.
* The inputs sit at the core's drain level, VDD.
Vlo_p VDD LO_P 0
Vlo_n VDD LO_N 0
Vin_p IN_P 0 {vdd}
Vin_n IN_N 0 {vdd}

Xbuffer IN_P IN_N LO_P LO_N IBUF VDD 0 crav_buffer

.options method=gear reltol=1e-4

.control
set num_threads=1
* A short transient rather than .op, so a failed operating point cannot pass
* for a settled one.
tran 10p 20n
let lo_p_ma = i(Vlo_p)[length(time) - 1] * 1e3
let lo_n_ma = i(Vlo_n)[length(time) - 1] * 1e3
let ibuf_v = v(IBUF)[length(time) - 1]
echo lo_p_ma = $&lo_p_ma
echo lo_n_ma = $&lo_n_ma
echo ibuf_v = $&ibuf_v
.endc
.end
