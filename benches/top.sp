CRAV whole circuit in test mode counting its own frequency
.include $ROOT/spice/crav.sp
.include $ROOT/spice/crav_divider.sp
.include $ROOT/benches/counter.inc

* Each noise step is a breakpoint. At 5 ps the noise is still white to
* 100 GHz, while at 1 ps the breakpoints held this run to steps of 0.17 ps.
.param noise_step=5p
.include $ROOT/benches/tank_noise.inc

* START rises just before the REF_CLK edge at t_edge, so the window opens on
* the second edge after it, the shortest way from START to the window, and
* lasts 8 cycles (WSEL = 0). The edges at 4 and 8 ns release the counter's
* reset. TEST_EN rises en_lead before START, and is low from power-up.
.param tref=4n t_edge=12n en_lead=4n
.param t_start={t_edge-0.2n}
.csparam t_open={t_edge+2*tref}
.csparam t_close={t_edge+10*tref}
.csparam window={8*tref}

* supplies and references
Vvdd VDD 0 {vdd}
Vdvdd DVDD 0 {vdd}
Vvcc VCC 0 {vcc}
Vtune vtune_source 0 {vtune}
Rtune vtune_source VTUNE 50
Iiref 0 IREF 1m
Iitest 0 ITEST 100u
Vtest_en test_en_source 0 PWL(0 0 {t_start-en_lead} 0 {t_start-en_lead+0.1n} {vdd})
Rtest_en test_en_source TEST_EN 1k

Xdut VDD DVDD VCC 0 VTUNE IREF ITEST TEST_EN LO_P LO_N DIV_CLK AMP_OUT AMP_REF crav

* mixer-input model
Cmix_p LO_P MIX_P 1p
Rmix_p MIX_P 0 1k
Cmix_in_p MIX_P 0 40f
Cmix_n LO_N MIX_N 1p
Rmix_n MIX_N 0 1k
Cmix_in_n MIX_N 0 40f

* tester pins
Vref ref_source 0 PULSE(0 {vdd} 0 100p 100p {tref/2-100p} {tref})
Rref ref_source REF_CLK 50
* RST_N starts high and falls at 0.5 ns. A level held low from t = 0 reaches
* the RTL with no edge, so its asynchronous resets would never act.
Vrst rst_source 0 PWL(0 {vdd} 0.5n {vdd} 0.6n 0 2n 0 2.1n {vdd})
Rrst rst_source RST_N 1k
Vstart start_source 0 PWL(0 0 {t_start} 0 {t_start+0.1n} {vdd})
Rstart start_source START 1k
Rwsel3 WSEL3 0 1k
Rwsel2 WSEL2 0 1k
Rwsel1 WSEL1 0 1k
Rwsel0 WSEL0 0 1k
Rsclk SCLK 0 1k
Csdo SDO 0 2f

.include $ROOT/benches/detector_pins.inc

.options method=gear reltol=1e-4

.control
set num_threads=1
* ngspice cuts trtol from 7 to 1 for a circuit with XSPICE devices, which
* here are only the counter's bridges. That doubled the run for the same
* LO, so the analog part keeps the trtol of every other bench.
set xtrtol=7
save v(lo_p) v(lo_n) v(done) v(count0) v(count1) v(count2) v(count3) v(count4) v(count5)
+ v(count6) v(count7) v(count8) v(count9) v(count10) v(count11) v(count12) v(count13)
+ v(count14) v(count15) v(amp_out) v(amp_ref)
* The run pauses every 2 ns of simulated time to print its progress. A stop
* condition stays true once met, so each pause clears it and sets the next.
stop when v(done) > 0.5
stop when time > 2n
tran 1p 200n 0 2p
let last = length(time) - 1
let t_next = 2n
let running = (v(done)[last] lt 0.5) & (time[last] lt 199.9n)
while running
  let t_ns = time[last] / 1n
  echo progress: $&t_ns ns simulated
  delete all
  let t_next = t_next + 2n
  stop when v(done) > 0.5
  stop when time > $&t_next
  resume
  let last = length(time) - 1
  let running = (v(done)[last] lt 0.5) & (time[last] lt 199.9n)
end

if v(done)[last] lt 0.5
  echo "top: DONE never rose"
  quit
end

* code from the bridged COUNT pins
let code = 0
let weight = 1
foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let code = code + weight * (v(count$bit)[last] gt 0.5)
  let weight = 2 * weight
end

* rising zero crossings of the LO inside the window
let lo = v(lo_p) - v(lo_n)
let above = lo ge 0
let rises = (above[1,last] - above[0,last-1]) gt 0.5
let after = time[1,last]
let counted = rises * (after ge t_open) * (after lt t_close)
let cycles = mean(counted) * last
if cycles lt 100
  echo "top: no oscillation in the window"
  quit
end

* Crossings are taken at the sample after them. With steps of 2 ps at most
* that moves f by under 0.02%, so no interpolation is needed.
let t_first = vecmin(after + (1 - counted))
let t_last = vecmax(after * counted)
let f = (cycles - 1) / (t_last - t_first)
if f lt 15e9 or f gt 35e9
  echo "top: oscillation off the fundamental"
  quit
end

let f_ghz = f / 1e9
let expected = f * window / 64
let count_error = abs(code - expected)
let done_ns = time[last] / 1n
echo "code = $&code"
echo "f_ghz = $&f_ghz"
echo "expected = $&expected"
echo "count_error = $&count_error"
echo "done_ns = $&done_ns"

* detector against the LO over the window, the LO taken as its max - min
* The post script turns amp_v into Vppd with the detector's transfer.
let amp = v(amp_out) - v(amp_ref)
meas tran amp_v avg amp from=$&t_open to=$&t_close
meas tran lo_vppd_top pp lo from=$&t_open to=$&t_close
echo "amp_v = $&amp_v"
echo "lo_vppd_top = $&lo_vppd_top"
.endc
.end
