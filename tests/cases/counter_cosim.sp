crav_counter through d_cosim with ideal clocks, WSEL = 3
.param vdd=1.2 tref=4n tdiv=2.782n
.include $ROOT/benches/counter.inc

Vref ref_source 0 PULSE(0 {vdd} 0 100p 100p {tref/2-100p} {tref})
Rref ref_source REF_CLK 50
Vrst rst_source 0 PWL(0 0 5n 0 5.1n {vdd})
Rrst rst_source RST_N 1k
Vstart start_source 0 PWL(0 0 21n 0 21.1n {vdd})
Rstart start_source START 1k
Rwsel3 WSEL3 0 1k
Rwsel2 WSEL2 0 1k
Vwsel wsel_source 0 {vdd}
Rwsel1 wsel_source WSEL1 1k
Rwsel0 wsel_source WSEL0 1k
Vdiv div_source 0 PULSE(0 {vdd} 0.3n 60p 60p {tdiv/2-60p} {tdiv})
Rdiv div_source DIV_CLK 200

.control
set num_threads=1
save v(done) v(count0) v(count1) v(count2) v(count3) v(count4) v(count5) v(count6)
+ v(count7) v(count8) v(count9) v(count10) v(count11) v(count12) v(count13) v(count14)
+ v(count15)
stop when v(done) > 0.5
tran 10p 600n 0 20p
let last = length(time) - 1
if v(done)[last] lt 0.5
  echo "counter_cosim: DONE never rose"
  quit
end
let code = 0
let weight = 1
foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let code = code + weight * (v(count$bit)[last] gt 0.5)
  let weight = 2 * weight
end
let done_ns = time[last] / 1n
echo "code = $&code"
echo "done_ns = $&done_ns"
.endc
.end
