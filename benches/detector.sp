CRAV detector bench: dead LO with IREF off, test path on
.include $ROOT/spice/crav.sp
.include $ROOT/spice/crav_divider.sp

* TEST_EN and ITEST rise together at t_on, as in the power bench
.param t_on=1n

* supplies and references, IREF off
Vdd VDD 0 {vdd}
Vdvdd DVDD 0 {vdd}
Vcc VCC 0 {vcc}
Iref VDD IREF 0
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

* With the test path off at ss_cold the operating point stopped (NaN) once
* the converter had its offset. rshunt gives each node 1 TOhm to ground.
.options method=gear reltol=1e-4 rshunt=1e12
.save v(lo_p) v(lo_n) v(amp_out) v(amp_ref) v(VDD)

.control
set num_threads=1
tran 1p 20n 0 5p

* read 15 ns after TEST_EN, as a tester would, and the post script turns
* dead_amp_v into Vppd with the detector's transfer
let lo = v(lo_p) - v(lo_n)
meas tran lo_pp pp lo from=16n to=20n
meas tran out_v avg v(amp_out) from=16n to=20n
meas tran ref_v avg v(amp_ref) from=16n to=20n
meas tran vdd_v avg v(VDD) from=16n to=20n

* The replica must sit between its sink and its followers, so an unbiased
* detector, which reads zero, gives no figure.
let biased = (ref_v gt 0.1) and (ref_v lt vdd_v - 0.3)
let dead = lo_pp lt 0.02
if biased and dead
  let dead_amp_v = out_v - ref_v
  echo dead_amp_v = $&dead_amp_v
  echo amp_ref_v = $&ref_v
else
  echo "detector: replica off its bias (AMP_REF $&ref_v V) or LO not dead ($&lo_pp Vppd): no figures"
end
.endc
.end
