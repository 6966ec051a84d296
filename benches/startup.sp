CRAV whole circuit starting from a 1 ns supply ramp, test path off
.include $ROOT/spice/crav.sp
.include $ROOT/spice/crav_divider.sp
.param noise_step=5p
.include $ROOT/benches/tank_noise.inc

.param tramp=1n vtune_mid=0.6
.csparam tail_start=26n

* supplies and references, all ramped together
Vvdd VDD 0 PWL(0 0 {tramp} {vdd})
Vdvdd DVDD 0 PWL(0 0 {tramp} {vdd})
Vvcc VCC 0 PWL(0 0 {tramp} {vcc})
Vtune vtune_source 0 PWL(0 0 {tramp} {vtune_mid})
Rtune vtune_source VTUNE 50
Iiref 0 IREF PWL(0 0 {tramp} 1m)
Iitest 0 ITEST PWL(0 0 {tramp} 100u)
Rtest_en TEST_EN 0 1k

Xdut VDD DVDD VCC 0 VTUNE IREF ITEST TEST_EN LO_P LO_N DIV_CLK AMP_OUT AMP_REF crav

* mixer-input model
Cmix_p LO_P MIX_P 1p
Rmix_p MIX_P 0 1k
Cmix_in_p MIX_P 0 40f
Cmix_n LO_N MIX_N 1p
Rmix_n MIX_N 0 1k
Cmix_in_n MIX_N 0 40f

* counter clock pin
Cpin_div DIV_CLK 0 5f

.include $ROOT/benches/detector_pins.inc

.options method=gear reltol=1e-4

.control
set num_threads=1
save v(xdut.d_p) v(xdut.d_n) v(iref)
tran 1p 30n 0 2p

let tank = v(xdut.d_p) - v(xdut.d_n)
wrdata startup.data tank v(iref)
let tail = time ge tail_start
let last = length(time) - 1

* frequency over the last few ns
let above = tank ge 0
let rises = (above[1,last] - above[0,last-1]) gt 0.5
let cycles = mean(rises * (time[1,last] ge tail_start)) * last
let f = cycles / (time[last] - tail_start)
if f lt 15e9 or f gt 35e9
  echo "startup: oscillation off the fundamental or absent"
  quit
end

* final amplitude, then the first time the tank reaches 90% of it
let amplitude = vecmax(abs(tank) * tail)
let reached = abs(tank) ge 0.9 * amplitude
let t90_ns = vecmin(time + (1 - reached)) / 1n

let f_ghz = f / 1e9
echo "t90_ns = $&t90_ns"
echo "f_ghz = $&f_ghz"
echo "amplitude_v = $&amplitude"

* The tail gate carries a 2f0 ripple of several percent, so we judge a 1 ns
* moving average of it, placed at the centre of its span.
linearize v(iref)
let area = integ(v(iref))
let count = length(time)
let span = 1000
let length_s = time[span] - time[0]
let average = (area[span,count-1] - area[0,count-1-span]) / length_s
let centre = time[0,count-1-span] + length_s / 2
let bias_final = mean(average * (centre ge tail_start)) / mean(centre ge tail_start)
let outside = abs(average - bias_final) gt 0.02 * bias_final
let t_bias_ns = vecmax(centre * outside) / 1n
echo "t_bias_ns = $&t_bias_ns"
.endc
.end
