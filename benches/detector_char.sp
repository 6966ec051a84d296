CRAV detector characterisation: drawn LO buffer and load driven at 23 GHz, amplitude in steps

* drive per side at the buffer's inputs, one step a point
* The first step is held to 12 ns, because the detector's bias starts with
* TEST_EN at t = 0 and the top bench may read it from 12 ns on. Each later
* step lasts 2 ns and is read over its last 18 LO cycles.
.param f_lo=23e9
.param a1=0.09 a2=0.125 a3=0.16 a4=0.2 a5=0.235 a6=0.27
.csparam f_lo={f_lo}
.csparam npoints=6
.csparam t_first=12n
.csparam t_step=2n

* supplies and references
Vdd VDD 0 {vdd}
Vdvdd DVDD 0 {vdd}
Vcc VCC 0 {vcc}
Ibuf IBUF 0 125u
Vtest_en TEN 0 {vdd}
Rtest_en TEN TEST_EN 1k

* drive envelope
Venv ENV 0 PWL(0 {a1} 12n {a1} 12.05n {a2} 14n {a2} 14.05n {a3} 16n {a3} 16.05n {a4}
+ 18n {a4} 18.05n {a5} 20n {a5} 20.05n {a6})
* The core's drains carry a common-mode second harmonic, which the buffer
* passes to the LO, where it lifts the peaks that the followers see. It was
* 0.23 times the differential drain peak at tt with VTUNE 0.6 V and 0.11 at
* ff_hot with VTUNE 0.1 V (vco deck), leading by about 19 degrees, so the
* drive carries the middle of that range, 0.17. cm2_ratio is taken on one
* side's amplitude, which is half the differential peak.
.param cm2_ratio=0.345 cm2_phase=0.333
Bdrive_p IN_P 0 V = {vdd} + v(ENV) * (sin(2 * pi * {f_lo} * time) + {cm2_ratio} * cos(4 * pi * {f_lo} * time + {cm2_phase}))
Bdrive_n IN_N 0 V = {vdd} - v(ENV) * (sin(2 * pi * {f_lo} * time) - {cm2_ratio} * cos(4 * pi * {f_lo} * time + {cm2_phase}))

Xbuffer IN_P IN_N LO_P LO_N IBUF VDD 0 crav_buffer
Xbuffer_load LO_P LO_N VDD crav_buffer_load
Xdetector LO_P LO_N AMP_OUT AMP_REF TEST_EN VDD DVDD VCC 0 crav_detector

* wire loads as in crav
Cw_lo_p LO_P 0 4f
Cw_lo_n LO_N 0 4f

* mixer-input model on each LO side
Cmix_p LO_P MIX_P 1p
Rmix_p MIX_P 0 1k
Cpar_p MIX_P 0 40f
Cmix_n LO_N MIX_N 1p
Rmix_n MIX_N 0 1k
Cpar_n MIX_N 0 40f

.include $ROOT/benches/detector_pins.inc

.options method=gear reltol=1e-4
.save v(lo_p) v(lo_n) v(amp_out) v(amp_ref)

.control
set num_threads=1
tran 0.5p 22n 0 0.5p

* a uniform time step for the Fourier sums
linearize v(lo_p) v(lo_n) v(amp_out) v(amp_ref)

let lo = v(lo_p) - v(lo_n)
let cm = (v(lo_p) + v(lo_n)) / 2
let amp = v(amp_out) - v(amp_ref)
let window = 18 / f_lo
let done = 0
let point = 1
while point le npoints
  let t_end = t_first + (point - 1) * t_step
  let t_start = t_end - window
  meas tran lo_vppd pp lo from=$&t_start to=$&t_end
  meas tran amp_v avg amp from=$&t_start to=$&t_end
  meas tran cm_dc avg cm from=$&t_start to=$&t_end

  * second-harmonic common mode over the same cycles
  let inside = (time ge t_start) and (time lt t_end)
  let weight = mean(inside)
  let cos2 = mean(cm * inside * cos(4 * pi * f_lo * time)) / weight
  let sin2 = mean(cm * inside * sin(4 * pi * f_lo * time)) / weight
  let cm2_v = 2 * sqrt(cos2^2 + sin2^2)
  echo "point $&point lo_vppd $&lo_vppd amp_v $&amp_v cm2_v $&cm2_v cm_dc $&cm_dc"
  let lo_vppd = -1
  let amp_v = -1
  let point = point + 1
end
.endc
.end
