CRAV vco bench: core, tank, LO buffer and mixer-input model, test path off
.include $ROOT/spice/crav.sp
.include $ROOT/spice/crav_divider.sp
.param noise_step=5p
.include $ROOT/benches/tank_noise.inc

* A 5 fC kick at t = 0 skips most of the growth from noise, so the run can be
* 3 ns. The noise source stays on for the whole run.
Ikick xdut.d_n xdut.d_p dc 0 pwl(0 0 5p 1m 10p 0)

* supplies and references
Vdd VDD 0 {vdd}
Vdvdd DVDD 0 {vdd}
Vcc VCC 0 {vcc}
Iref VDD IREF 1m
Itest VCC ITEST 100u
Vtune VT 0 {vtune}
Rtune VT VTUNE 50
Vtest_en TEN 0 0
Rtest_en TEN TEST_EN 1k

* With the test path off the converter's bias diode carries only the leakage
* of the divider's off sink, so NBIAS_C2C had no defined level at ss_cold and
* the operating point fell back to a transient one. 1 TOhm to ground draws
* about 1 pA through the diode and leaves the mirror off.
Rnbias_c2c xdut.nbias_c2c 0 1e12

Xdut VDD DVDD VCC 0 VTUNE IREF ITEST TEST_EN LO_P LO_N DIV_CLK AMP_OUT AMP_REF crav

* mixer-input model on each LO side
Cmix_p LO_P MIX_P 1p
Rmix_p MIX_P 0 1k
Cpar_p MIX_P 0 40f
Cmix_n LO_N MIX_N 1p
Rmix_n MIX_N 0 1k
Cpar_n MIX_N 0 40f

* counter clock pin
Cclk DIV_CLK 0 5f

.include $ROOT/benches/detector_pins.inc

.options method=gear reltol=1e-4
.save v(xdut.d_p) v(xdut.d_n) v(xdut.s_p) v(xdut.s_n) v(xdut.xcore.tail) v(vtune) v(mix_p) v(mix_n)

.control
set num_threads=1
tran 0.5p 3n 0 0.5p

let vd = v(xdut.d_p) - v(xdut.d_n)
let lo = v(mix_p) - v(mix_n)

* steady state over the last nanosecond
meas tran vd_pp pp vd from=2n to=3n
meas tran lo_pp pp lo from=2n to=3n
let ok = vd_pp gt 0.2
if ok
  meas tran t16 trig vd val=0 rise=1 td=2n targ vd val=0 rise=17 td=2n
  let f = 16 / t16
  let on_fundamental = (f gt 15e9) and (f lt 35e9)
else
  let on_fundamental = 0
  echo no oscillation: drain swing vd_pp = $&vd_pp V
end

if on_fundamental
  * harmonics over the last 16 periods, from a uniform resampling
  let t_start = 3n - 16 / f
  set t_start = $&t_start
  set f_osc = $&f
  linearize vd
  let win = time ge $t_start
  let norm = mean(win)
  let a1 = 2 * mean(vd * win * cos(2 * pi * $f_osc * time)) / norm
  let b1 = 2 * mean(vd * win * sin(2 * pi * $f_osc * time)) / norm
  let a3 = 2 * mean(vd * win * cos(6 * pi * $f_osc * time)) / norm
  let b3 = 2 * mean(vd * win * sin(6 * pi * $f_osc * time)) / norm
  let v3_over_v1 = sqrt(a3^2 + b3^2) / sqrt(a1^2 + b1^2)
  set v3_over_v1 = $&v3_over_v1
  setplot tran1

  * gate oxide of the pair and the varactors, worst instant of the run
  * The rating is gate to source and drain (Process Specification, Section
  * 2.1). Gate to bulk is printed beside it, because the gate peaks while the
  * channel is inverted and the depletion layer under it takes the rest.
  let vox_p = max(vecmax(abs(v(xdut.s_n) - v(xdut.d_p))), vecmax(abs(v(xdut.s_n) - v(xdut.xcore.tail))))
  let vox_n = max(vecmax(abs(v(xdut.s_p) - v(xdut.d_n))), vecmax(abs(v(xdut.s_p) - v(xdut.xcore.tail))))
  let vox_var = max(vecmax(abs(v(xdut.s_p) - v(vtune))), vecmax(abs(v(xdut.s_n) - v(vtune))))
  let peak_oxide_v = max(max(vox_p, vox_n), vox_var)
  let gate_bulk_v = max(vecmax(abs(v(xdut.s_p))), vecmax(abs(v(xdut.s_n))))
  echo gate_bulk_v = $&gate_bulk_v
  echo peak_oxide_v = $&peak_oxide_v

  let lo_vppd = lo_pp
  let f0_ghz = f / 1e9
  echo lo_vppd = $&lo_vppd
  echo f0_ghz = $&f0_ghz
  echo v3_over_v1 = $v3_over_v1
else
  echo oscillation missing or off the fundamental: no figures
end
.endc
.end
