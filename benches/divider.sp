CRAV divider and converter at 26 GHz, driven at drive_vppd, or with no LO at drive_vppd 0
.include $ROOT/spice/crav_divider.sp

.param fin=26g
* 0.3 Vppd is the smallest LO the divider must take, and the rows at 2 Vppd
* give the largest. drive_vppd 0 is the case without LO, whose inputs sit at
* the buffer's drain level through 50 Ohm. One divider a run, so the case
* without LO, in which nothing switches, runs alone with long steps. It has
* no latch kick: the kick would set each latch's side, and this case asks
* what the input stage's offset alone does.
.param drive_vppd=0.3
.param kick={drive_vppd > 0 ? 10u : 0}
* With every sink off at t = 0 the operating point needs more than the default
* 100 iterations in the cold, and ngspice would otherwise fall back to a
* transient operating point without saying so in the figures.
* With the bias off the emitters float and every npn13G2 sits at zero current,
* and the operating point failed on the input pair (at ss_cold, and in a
* mismatch sample at tt). A 1 TOhm shunt on every node and gmin at 1e-10 let
* it converge.
.options method=gear reltol=1e-4 itl1=1000 rshunt=1e12 gmin=1e-10

* supplies, one VCC source a drive so the currents can be told apart
Vvcc_drive VCC_DRIVE 0 {vcc}
Vdvdd_drive DVDD_DRIVE 0 {vdd}
Vfin FIN 0 {fin}

* TEST_EN high from 0.5 ns, 50 ps edge
Vtest_en TEST_EN 0 pwl(0 0 0.5n 0 0.55n {vdd})

* reference currents into ITEST
* A pMOS mirror on VCC feeding ITEST stopped the operating point of mismatch
* samples at tt, so the references are ideal.
Itest_drive 0 ITEST_DRIVE 100u

* LO stand-in, 50 Ohm a side at the buffer's 1.2 V drain level
Vlo_drive_p LO_DRIVE_PS 0 dc 1.2 sin(1.2 {drive_vppd/4} {fin} 0 0 0)
Vlo_drive_n LO_DRIVE_NS 0 dc 1.2 sin(1.2 {drive_vppd/4} {fin} 0 0 180)
Rlo_drive_p LO_DRIVE_PS LO_DRIVE_P 50
Rlo_drive_n LO_DRIVE_NS LO_DRIVE_N 50

* the drive level, read by the measures below
Vdrive_level DRIVE_LEVEL 0 {drive_vppd}

* LO drive
Xdrive_div LO_DRIVE_P LO_DRIVE_N DRIVE_DIV_P DRIVE_DIV_N DRIVE_NBIAS ITEST_DRIVE TEST_EN VCC_DRIVE 0 crav_divider
Xdrive_c2c DRIVE_DIV_P DRIVE_DIV_N DRIVE_CLK DRIVE_NBIAS DVDD_DRIVE 0 crav_c2c
Cw_drive_p DRIVE_DIV_P 0 10f
Cw_drive_n DRIVE_DIV_N 0 10f
Cw_drive_clk DRIVE_CLK 0 10f
* counter clock pin, the kit's clock buffer
Xdrive_pin DRIVE_PIN DRIVE_CLK DVDD_DRIVE 0 sg13g2_buf_1

* latch start
* Each latch output pair gets 10 uA towards Q_P high from TEST_EN's rise until
* the latches have resolved (3.4 ns at ss_cold). Without it every latch
* starts balanced and takes its side from the solver's residue. The kicks end
* at 6.05 ns, and vce_max_v is read from 6.5 ns on.
Ikick_drive_m1 xdrive_div.m1_n xdrive_div.m1_p pwl(0 0 0.5n 0 0.55n {kick} 6n {kick} 6.05n 0)
Ikick_drive_s1 xdrive_div.s1_n xdrive_div.s1_p pwl(0 0 0.5n 0 0.55n {kick} 6n {kick} 6.05n 0)
Ikick_drive_m2 xdrive_div.m2_n xdrive_div.m2_p pwl(0 0 0.5n 0 0.55n {kick} 6n {kick} 6.05n 0)
Ikick_drive_s2 xdrive_div.s2_n xdrive_div.s2_p pwl(0 0 0.5n 0 0.55n {kick} 6n {kick} 6.05n 0)
Ikick_drive_m3 xdrive_div.m3_n xdrive_div.m3_p pwl(0 0 0.5n 0 0.55n {kick} 6n {kick} 6.05n 0)
Ikick_drive_s3 xdrive_div.s3_n xdrive_div.s3_p pwl(0 0 0.5n 0 0.55n {kick} 6n {kick} 6.05n 0)
Ikick_drive_m4 xdrive_div.m4_n xdrive_div.m4_p pwl(0 0 0.5n 0 0.55n {kick} 6n {kick} 6.05n 0)
Ikick_drive_s4 xdrive_div.s4_n xdrive_div.s4_p pwl(0 0 0.5n 0 0.55n {kick} 6n {kick} 6.05n 0)
Ikick_drive_m5 xdrive_div.m5_n xdrive_div.m5_p pwl(0 0 0.5n 0 0.55n {kick} 6n {kick} 6.05n 0)
Ikick_drive_s5 xdrive_div.s5_n xdrive_div.s5_p pwl(0 0 0.5n 0 0.55n {kick} 6n {kick} 6.05n 0)
Ikick_drive_m6 xdrive_div.m6_n xdrive_div.m6_p pwl(0 0 0.5n 0 0.55n {kick} 6n {kick} 6.05n 0)
Ikick_drive_s6 DRIVE_DIV_N DRIVE_DIV_P pwl(0 0 0.5n 0 0.55n {kick} 6n {kick} 6.05n 0)

.control
set num_threads=1
save v(fin) v(test_en) v(vcc_drive) v(dvdd_drive) i(vvcc_drive) i(vdvdd_drive)
save v(drive_clk) v(drive_div_p) v(drive_div_n)
save v(drive_level) v(itest_drive)
save v(xdrive_div.cka_p) v(xdrive_div.cka_n) v(xdrive_div.tail_in)
foreach k 1 2 3 4 5 6
  save v(xdrive_div.ck{$k}_p) v(xdrive_div.ck{$k}_n)
  save v(xdrive_div.xm{$k}.track) v(xdrive_div.xm{$k}.hold) v(xdrive_div.xm{$k}.tail)
  save v(xdrive_div.xs{$k}.track) v(xdrive_div.xs{$k}.hold) v(xdrive_div.xs{$k}.tail)
  save v(xdrive_div.m{$k}_p) v(xdrive_div.m{$k}_n)
end
foreach k 1 2 3 4 5
  save v(xdrive_div.s{$k}_p) v(xdrive_div.s{$k}_n)
end
tran 1p 39n 0 2p

* largest Vce of any npn13G2, after the kicks
* Within a latch the worst is the higher collector over the lower emitter node,
* so whole waveforms are combined with max(a, b) = (a + b + |a - b|) / 2.
* Every Vce here is positive, so the window is a mask of ones and zeros. A run
* that never reached the measures leaves vce_max_v at -1, which fails the row.
let window = time gt 6.5n
let vce = -1
let supply = v(vcc_drive)
let high = (v(xdrive_div.cka_p) + v(xdrive_div.cka_n) + abs(v(xdrive_div.cka_p) - v(xdrive_div.cka_n))) / 2
let worst = vecmax(window * (high - v(xdrive_div.tail_in)))
let vce = (vce + worst + abs(vce - worst)) / 2

foreach k 1 2 3 4 5 6
  foreach side p n
    let worst = vecmax(window * (supply - v(xdrive_div.ck{$k}_{$side})))
    let vce = (vce + worst + abs(vce - worst)) / 2
  end
end

foreach latch m1 s1 m2 s2 m3 s3 m4 s4 m5 s5 m6
  let track = v(xdrive_div.x{$latch}.track)
  let hold = v(xdrive_div.x{$latch}.hold)
  let tail = v(xdrive_div.x{$latch}.tail)
  let out_p = v(xdrive_div.{$latch}_p)
  let out_n = v(xdrive_div.{$latch}_n)
  let worst = vecmax(window * ((track + hold + abs(track - hold)) / 2 - tail))
  let vce = (vce + worst + abs(vce - worst)) / 2
  let worst = vecmax(window * ((out_p + out_n + abs(out_p - out_n)) / 2 - (track + hold - abs(track - hold)) / 2))
  let vce = (vce + worst + abs(vce - worst)) / 2
end

* last slave, whose outputs are the divider's
let track = v(xdrive_div.xs6.track)
let hold = v(xdrive_div.xs6.hold)
let tail = v(xdrive_div.xs6.tail)
let out_p = v(drive_div_p)
let out_n = v(drive_div_n)
let worst = vecmax(window * ((track + hold + abs(track - hold)) / 2 - tail))
let vce = (vce + worst + abs(vce - worst)) / 2
let worst = vecmax(window * ((out_p + out_n + abs(out_p - out_n)) / 2 - (track + hold - abs(track - hold)) / 2))
let vce = (vce + worst + abs(vce - worst)) / 2
echo "vce_max_v = $&vce"

* division ratio over ten output periods
* The converter's delay follows its bias for about 10 ns after TEST_EN rises,
* so the window opens at 11 ns. The eleventh edge can come 27.1 ns later, so
* the run is 39 ns long.
let f_in = v(fin)[0]
let threshold = v(dvdd_drive)[0] / 2
let t_first = -1
let t_last = -1
meas tran t_first when v(drive_clk)=$&threshold rise=1 td=11n
meas tran t_last when v(drive_clk)=$&threshold rise=11 td=11n
if t_first > 11n & t_last > t_first
  let ratio = f_in * (t_last - t_first) / 10
  echo "ratio = $&ratio"
end

* no LO (drive_vppd 0): rising DIV_CLK edges from 11 ns to the end
* A divider whose input stage is off would give none as well, so the count is
* printed only when the stage is biased and steered by its offset. The
* driven runs skip this block.
if v(drive_level)[0] < 1e-6
  let none_steer = v(xdrive_div.cka_p) - v(xdrive_div.cka_n)
  meas tran steer avg none_steer from=11n to=39n
  echo "no_lo_steer_v $&steer"
  let edges = 0
  let counting = 1
  while counting
    let t_edge = -1
    let k = edges + 1
    meas tran t_edge when v(drive_clk)=$&threshold rise=$&k td=11n
    if t_edge > 11n
      let edges = edges + 1
    else
      let counting = 0
    end
    if edges >= 50
      let counting = 0
    end
  end
  if abs(steer) > 0.05
    echo "no_lo_edges = $&edges"
  end
end

* ITEST level of the 0.3 Vppd drive, dividing
meas tran itest_v avg v(itest_drive) from=11n to=39n
echo "itest_v = $&itest_v"

* supply currents of the 0.3 Vppd drive, off before TEST_EN and on while dividing
meas tran vcc_off avg i(vvcc_drive) from=0.2n to=0.5n
meas tran vcc_on avg i(vvcc_drive) from=11n to=39n
meas tran dvdd_on avg i(vdvdd_drive) from=11n to=39n
let vcc_off_ua = -vcc_off * 1e6
let vcc_on_ma = -vcc_on * 1e3
let dvdd_on_ua = -dvdd_on * 1e6
echo "vcc_off_ua = $&vcc_off_ua"
echo "vcc_on_ma = $&vcc_on_ma"
echo "dvdd_on_ua = $&dvdd_on_ua"
.endc
.end
