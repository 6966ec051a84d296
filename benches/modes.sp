CRAV modes bench: drain admittance of the loaded tank over VTUNE
.include $ROOT/spice/crav.sp
.include $ROOT/spice/crav_divider.sp

.param vt=0.6 iref=1m

* supplies and references
Vdd VDD 0 {vdd}
Vdvdd DVDD 0 {vdd}
Vcc VCC 0 {vcc}
Iref VDD IREF {iref}
Itest VCC ITEST 100u
Vtune VT 0 {vt}
Rtune VT VTUNE 50
Vtest_en TEN 0 0
Rtest_en TEN TEST_EN 1k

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

* differential test current into the drains
Iprobe xdut.d_n xdut.d_p dc 0 ac 1

* With IREF at zero at ss_cold, the divider's nodes that float while it is off
* (emitters of npn13G2 at zero current) stopped the operating point. rshunt
* gives each node 1 TOhm to ground, 1 pA a volt.
.options method=gear reltol=1e-4 rshunt=1e12
.save v(xdut.d_p) v(xdut.d_n) v(xdut.s_p) v(xdut.s_n) v(xdut.t_p) v(xdut.t_n)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* Each point runs twice: biased for the growth rates and the bracket, then with
* IREF at zero so that the pair adds no conductance, for the impedance ratios.
* The buffer mirrors the same node and is off in the second run too.
foreach v 0.1 0.2 0.3 0.4 0.5 0.6 0.7 0.8 0.9 1.0 1.1
  alterparam vt=$v
  alterparam iref=1m
  reset
  ac dec 2000 10e9 130e9
  let zr = real(v(xdut.d_p) - v(xdut.d_n))
  let zi = imag(v(xdut.d_p) - v(xdut.d_n))
  let zs = mag(v(xdut.s_p) - v(xdut.s_n))
  let zt = mag(v(xdut.t_p) - v(xdut.t_n))
  wrdata modes_biased_$v zr zi zs zt
  alterparam iref=0
  reset
  ac dec 2000 10e9 130e9
  let zr = real(v(xdut.d_p) - v(xdut.d_n))
  let zi = imag(v(xdut.d_p) - v(xdut.d_n))
  let zs = mag(v(xdut.s_p) - v(xdut.s_n))
  let zt = mag(v(xdut.t_p) - v(xdut.t_n))
  wrdata modes_passive_$v zr zi zs zt
end
.endc
.end
