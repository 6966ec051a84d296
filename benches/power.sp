CRAV power bench: test path off, then on
.include $ROOT/spice/crav.sp
.include $ROOT/spice/crav_divider.sp
.param noise_step=5p
.include $ROOT/benches/tank_noise.inc

* TEST_EN and ITEST rise together at t_on, as a tester turns the test path on
.param t_on=5n

* supplies and references
Vdd VDD 0 {vdd}
Vdvdd DVDD 0 {vdd}
Vcc VCC 0 {vcc}
Iref VDD IREF 1m
Itest VCC ITEST PWL(0 0 {t_on} 0 {t_on+100p} 100u)
Vtune VT 0 0.6
Rtune VT VTUNE 50
Vtest_en TEN 0 PWL(0 0 {t_on} 0 {t_on+100p} {vdd})
Rtest_en TEN TEST_EN 1k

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
.save v(xdut.d_p) v(xdut.d_n) v(VDD) v(VCC) i(Vdd) i(Vdvdd) i(Vcc)

.control
set num_threads=1
tran 1p 21n 0 1p

let vd = v(xdut.d_p) - v(xdut.d_n)

* test path off: 3 to 5 ns; on: 19 to 21 ns. The sinks' gates take about
* 14 ns to charge, and at 6 to 8 ns the VCC current read 13% low.
meas tran off_cycles trig vd val=0 rise=1 td=3n targ vd val=0 rise=41 td=3n
meas tran on_cycles trig vd val=0 rise=1 td=19n targ vd val=0 rise=41 td=19n
meas tran i_vdd_off avg i(Vdd) from=3n to=5n
meas tran i_vcc_off avg i(Vcc) from=3n to=5n
meas tran i_vcc_on avg i(Vcc) from=19n to=21n
meas tran i_dvdd_on avg i(Vdvdd) from=19n to=21n
meas tran vdd_v avg v(VDD) from=3n to=5n
meas tran vcc_v avg v(VCC) from=3n to=5n

let f_off = 40 / off_cycles
let f_on = 40 / on_cycles
let on_fundamental = (f_off gt 15e9) and (f_off lt 35e9) and (f_on gt 15e9) and (f_on lt 35e9)
if on_fundamental
  * source currents are negative when a supply delivers power
  let core_buffer_mw = -1e3 * vdd_v * i_vdd_off
  let test_path_mw = -1e3 * (vcc_v * i_vcc_on + vdd_v * i_dvdd_on)
  let vcc_off_ua = -1e6 * i_vcc_off
  let pulling_pct = 100 * abs(f_on - f_off) / f_off
  let f_off_ghz = f_off / 1e9
  echo core_buffer_mw = $&core_buffer_mw
  echo test_path_mw = $&test_path_mw
  echo vcc_off_ua = $&vcc_off_ua
  echo pulling_pct = $&pulling_pct
  echo f_off_ghz = $&f_off_ghz
else
  echo oscillation missing or off the fundamental: no figures
end
.endc
.end
