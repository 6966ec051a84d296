CRAV ITEST fed from a pMOS mirror on VCC, divider and converter running
.include $ROOT/spice/crav_divider.sp

.param fin=26g
.options method=gear reltol=1e-4 itl1=1000 rshunt=1e12 gmin=1e-10

* supplies
Vvcc VCC 0 {vcc}
Vdvdd DVDD 0 {vdd}
Vfin FIN 0 {fin}

* TEST_EN high from 0.5 ns, 50 ps edge
Vtest_en TEST_EN 0 pwl(0 0 0.5n 0 0.55n {vdd})

* ITEST source, a pMOS mirror on VCC with an ideal 100 uA reference
* Vitest only reads the current that reaches the pin.
Iref_source SOURCE_G 0 100u
Xsource_diode SOURCE_G SOURCE_G VCC VCC sg13_hv_pmos w=40u l=1u ng=4 as=11.6p ad=11.6p ps=60u pd=60u
Xsource_out SOURCE_D SOURCE_G VCC VCC sg13_hv_pmos w=40u l=1u ng=4 as=11.6p ad=11.6p ps=60u pd=60u
Vitest SOURCE_D ITEST 0

* LO stand-in, 0.3 Vppd, 50 Ohm a side at the buffer's 1.2 V drain level
Vlo_p LO_PS 0 dc 1.2 sin(1.2 0.075 {fin} 0 0 0)
Vlo_n LO_NS 0 dc 1.2 sin(1.2 0.075 {fin} 0 0 180)
Rlo_p LO_PS LO_P 50
Rlo_n LO_NS LO_N 50

Xdiv LO_P LO_N DIV_P DIV_N NBIAS ITEST TEST_EN VCC 0 crav_divider
Xc2c DIV_P DIV_N DIV_CLK NBIAS DVDD 0 crav_c2c
Cw_div_p DIV_P 0 10f
Cw_div_n DIV_N 0 10f
Cw_clk DIV_CLK 0 10f
* counter clock pin, the kit's clock buffer
Xpin PIN DIV_CLK DVDD 0 sg13g2_buf_1

.control
set num_threads=1
save v(fin) v(vcc) v(dvdd) v(itest) v(div_clk) i(vitest)
tran 1p 24n 0 2p

* read from 16 ns, once the sinks' gates have charged
* The figures are printed only while DIV_CLK divides by 64 within 2%, so a
* starved or stopped divider gives none.
let f_in = v(fin)[0]
let threshold = v(dvdd)[0] / 2
let t_first = -1
let t_last = -1
meas tran t_first when v(div_clk)=$&threshold rise=1 td=16n
meas tran t_last when v(div_clk)=$&threshold rise=3 td=16n
let headroom = v(vcc) - v(itest)
meas tran headroom_avg avg headroom from=16n to=24n
meas tran itest_avg avg i(vitest) from=16n to=24n
meas tran itest_v avg v(itest) from=16n to=24n
if t_first > 16n & t_last > t_first
  let ratio = f_in * (t_last - t_first) / 2
  echo "itest_ratio $&ratio"
  if abs(ratio - 64) < 1.28
    let itest_ua = itest_avg * 1e6
    echo "itest_v = $&itest_v"
    echo "headroom_v = $&headroom_avg"
    echo "itest_ua = $&itest_ua"
  end
end
.endc
.end
