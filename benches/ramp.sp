CRAV divider collector-emitter voltage through a 1 ns ramp of every supply and reference
.include $ROOT/spice/crav.sp
.include $ROOT/spice/crav_divider.sp
.param noise_step=5p
.include $ROOT/benches/tank_noise.inc

* test_high 0 holds TEST_EN low through 1 kOhm, test_high 1 raises it with
* DVDD. The run makes both cases in turn.
.param tramp=1n vtune_mid=0.6 test_high=0
.csparam t_end={tramp+5n}

* supplies and references, all ramped together
Vvdd VDD 0 PWL(0 0 {tramp} {vdd})
Vdvdd DVDD 0 PWL(0 0 {tramp} {vdd})
Vvcc VCC 0 PWL(0 0 {tramp} {vcc})
Vtune vtune_source 0 PWL(0 0 {tramp} {vtune_mid})
Rtune vtune_source VTUNE 50
Iiref 0 IREF PWL(0 0 {tramp} 1m)
Iitest 0 ITEST PWL(0 0 {tramp} 100u)
Vtest_en test_en_source 0 PWL(0 0 {tramp} {vdd*test_high})
Rtest_en test_en_source TEST_EN 1k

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
let vce_case = vector(2)
let vce_case = vce_case - 1

foreach case 0 1
  if $case > 0
    alterparam test_high=1
    reset
  end

  save v(vcc) v(xdut.xdivider.cka_p) v(xdut.xdivider.cka_n) v(xdut.xdivider.tail_in)
  save v(xdut.div_p) v(xdut.div_n)
  foreach k 1 2 3 4 5 6
    save v(xdut.xdivider.ck{$k}_p) v(xdut.xdivider.ck{$k}_n)
    save v(xdut.xdivider.xm{$k}.track) v(xdut.xdivider.xm{$k}.hold) v(xdut.xdivider.xm{$k}.tail)
    save v(xdut.xdivider.xs{$k}.track) v(xdut.xdivider.xs{$k}.hold) v(xdut.xdivider.xs{$k}.tail)
    save v(xdut.xdivider.m{$k}_p) v(xdut.xdivider.m{$k}_n)
  end
  foreach k 1 2 3 4 5
    save v(xdut.xdivider.s{$k}_p) v(xdut.xdivider.s{$k}_n)
  end
  tran 1p $&t_end 0 2p

  * largest Vce of any npn13G2 over the whole run
  * Each latch's four track and hold devices join both outputs to both of its
  * emitter nodes, so the worst is the higher output over the lower node.
  * max(a, b) = (a + b + |a - b|) / 2, and min likewise with -|a - b|.
  let vce = -1
  let high = (v(xdut.xdivider.cka_p) + v(xdut.xdivider.cka_n) + abs(v(xdut.xdivider.cka_p) - v(xdut.xdivider.cka_n))) / 2
  let worst = vecmax(high - v(xdut.xdivider.tail_in))
  let vce = (vce + worst + abs(vce - worst)) / 2
  let vce_input = worst

  foreach k 1 2 3 4 5 6
    foreach side p n
      let worst = vecmax(v(vcc) - v(xdut.xdivider.ck{$k}_{$side}))
      let vce = (vce + worst + abs(vce - worst)) / 2
    end
  end

  foreach latch m1 s1 m2 s2 m3 s3 m4 s4 m5 s5 m6
    let track = v(xdut.xdivider.x{$latch}.track)
    let hold = v(xdut.xdivider.x{$latch}.hold)
    let tail = v(xdut.xdivider.x{$latch}.tail)
    let out_p = v(xdut.xdivider.{$latch}_p)
    let out_n = v(xdut.xdivider.{$latch}_n)
    let worst = vecmax((track + hold + abs(track - hold)) / 2 - tail)
    let vce = (vce + worst + abs(vce - worst)) / 2
    let worst = vecmax((out_p + out_n + abs(out_p - out_n)) / 2 - (track + hold - abs(track - hold)) / 2)
    let vce = (vce + worst + abs(vce - worst)) / 2
  end

  * last slave, whose outputs are the divider's
  let track = v(xdut.xdivider.xs6.track)
  let hold = v(xdut.xdivider.xs6.hold)
  let tail = v(xdut.xdivider.xs6.tail)
  let out_p = v(xdut.div_p)
  let out_n = v(xdut.div_n)
  let worst = vecmax((track + hold + abs(track - hold)) / 2 - tail)
  let vce = (vce + worst + abs(vce - worst)) / 2
  let worst = vecmax((out_p + out_n + abs(out_p - out_n)) / 2 - (track + hold - abs(track - hold)) / 2)
  let vce = (vce + worst + abs(vce - worst)) / 2

  let vce_case[$case] = vce
  echo "vce_test_en_$case = $&vce"
  echo "vce_input_test_en_$case = $&vce_input"
end

* a case that never reached its measures leaves -1
let vce_max = (vce_case[0] + vce_case[1] + abs(vce_case[0] - vce_case[1])) / 2
if vce_case[0] < 0 or vce_case[1] < 0
  echo "ramp: a case gave no Vce"
  quit
end
echo "divider_vce_max_v = $&vce_max"
.endc
.end
