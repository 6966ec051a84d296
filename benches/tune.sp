CRAV tune bench: oscillation frequency and swing over VTUNE 0.1 to 1.1 V
.include $ROOT/spice/crav.sp
.include $ROOT/spice/crav_divider.sp
.param noise_step=5p
.include $ROOT/benches/tank_noise.inc

* A 5 fC kick at t = 0 skips most of the growth from noise, so the run can be
* 3 ns. The noise source stays on for the whole run.
Ikick xdut.d_n xdut.d_p dc 0 pwl(0 0 5p 1m 10p 0)

.param vt=0.1

* supplies and references
Vdd VDD 0 {vdd}
Vdvdd DVDD 0 {vdd}
Vcc VCC 0 {vcc}
Iref VDD IREF 1m
Itest VCC ITEST 100u
Vtune VT 0 {vt}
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
.save v(xdut.d_p) v(xdut.d_n) v(mix_p) v(mix_n)

.control
set num_threads=1
set f_min = 1e15
set f_max = 0
set all_good = 1
echo vtune_v f_ghz drain_vppd lo_vppd > tune.data

foreach v 0.1 0.3 0.5 0.7 0.9 1.1
  alterparam vt=$v
  reset
  tran 0.5p 3n 0 0.5p
  let vd = v(xdut.d_p) - v(xdut.d_n)
  let lo = v(mix_p) - v(mix_n)
  * a failed measure keeps its old value, so each is cleared first
  let vd_pp = 0
  let lo_pp = 0
  let t16 = 0
  meas tran vd_pp pp vd from=2n to=3n
  meas tran lo_pp pp lo from=2n to=3n
  let good = 0
  if vd_pp gt 0.2
    meas tran t16 trig vd val=0 rise=1 td=2n targ vd val=0 rise=17 td=2n
    if t16 gt 0
      let f = 16 / t16
      let good = (f gt 15e9) and (f lt 35e9)
    end
  end
  if good
    let f_ghz = f / 1e9
    echo $v $&f_ghz $&vd_pp $&lo_pp >> tune.data
    echo progress: VTUNE $v V, $&f_ghz GHz
    if f_ghz lt $f_min
      set f_min = $&f_ghz
    end
    if f_ghz gt $f_max
      set f_max = $&f_ghz
    end
  else
    echo VTUNE $v V: oscillation missing or off the fundamental
    set all_good = 0
  end
end

if $all_good
  let range = 200 * ($f_max - $f_min) / ($f_max + $f_min)
  echo f_min_ghz = $f_min
  echo f_max_ghz = $f_max
  echo range_pct = $&range
else
  echo some VTUNE points did not oscillate on the fundamental: no figures
end
.endc
.end
