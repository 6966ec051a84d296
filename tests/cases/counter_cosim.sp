crav_counter through d_cosim with ideal clocks, WSEL = 3, read back on SDO
.param vdd=1.2 tref=4n tdiv=2.782n tsclk=50n tread=340n
.csparam tsclk={tsclk}
.csparam tread={tread}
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
Vtest_en test_en_source 0 {vdd}
Rtest_en test_en_source TEST_EN 1k
Csdo SDO 0 2f

* 16 SCLK pulses from tread, well after DONE
Vsclk sclk_source 0 PULSE(0 {vdd} {tread} 100p 100p {tsclk/2-100p} {tsclk})
Rsclk sclk_source SCLK 1k

.control
set num_threads=1
save v(done) v(sdo) v(count0) v(count1) v(count2) v(count3) v(count4) v(count5) v(count6)
+ v(count7) v(count8) v(count9) v(count10) v(count11) v(count12) v(count13) v(count14)
+ v(count15)
tran 10p 1140n 0 20p

let last = length(time) - 1
let done_time = -1
meas tran done_time when v(done)=0.5 rise=1
if done_time lt 0 or v(done)[last] lt 0.5
  echo "counter_cosim: DONE never rose or fell again"
  quit
end

let code = 0
let weight = 1
foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let code = code + weight * (v(count$bit)[last] gt 0.5)
  let weight = 2 * weight
end

* SDO just before each rising SCLK edge, MSB first
let serial = 0
let edge = 0
while edge lt 16
  let t_sample = tread + edge * tsclk - 1e-9
  let level = -1
  meas tran level find v(sdo) at=$&t_sample
  if level lt 0
    echo "counter_cosim: SDO not read"
    quit
  end
  let serial = 2 * serial + (level gt 0.5)
  let edge = edge + 1
end

let done_ns = done_time / 1n
echo "code = $&code"
echo "serial = $&serial"
echo "done_ns = $&done_ns"
.endc
.end
