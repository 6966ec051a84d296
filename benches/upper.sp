CRAV upper-mode bench: started in the lower upper mode, the oscillator must return to the fundamental
.include $ROOT/spice/crav.sp
.include $ROOT/spice/crav_divider.sp
.param noise_step=5p
.include $ROOT/benches/tank_noise.inc

* A 4 mA burst at 59 GHz for the first 0.6 ns forces the drains into the
* lower upper mode, as if that mode had won the race from noise, then lets go.
Bburst xdut.d_n xdut.d_p I = 4m * sin(2 * pi * 59e9 * time) * (time < 0.6n)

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
Cclk DIV_CLK 0 5f

.include $ROOT/benches/detector_pins.inc

.options method=gear reltol=1e-4
.save v(xdut.d_p) v(xdut.d_n)

.control
set num_threads=1
tran 0.25p 5n 0 0.25p
let vd = v(xdut.d_p) - v(xdut.d_n)

* a failed measure keeps its old value, so each is cleared first
let burst_vppd = 0
let end_vppd = 0
let t16_burst = 0
let t16_end = 0
meas tran burst_vppd pp vd from=0.4n to=0.6n
meas tran t16_burst trig vd val=0 rise=1 td=0.25n targ vd val=0 rise=17 td=0.25n
meas tran end_vppd pp vd from=4n to=5n
meas tran t16_end trig vd val=0 rise=1 td=4n targ vd val=0 rise=17 td=4n

if (t16_burst gt 0) and (t16_end gt 0) and (end_vppd gt 0.2)
  let burst_ghz = 16 / t16_burst / 1e9
  let end_ghz = 16 / t16_end / 1e9
  echo burst_vppd = $&burst_vppd
  echo burst_ghz = $&burst_ghz
  echo end_ghz = $&end_ghz
else
  echo no oscillation to measure at the end of the run: no figures
end
.endc
.end
