* crav_counter RTL in Icarus through d_cosim, with its pins bridged

* pin loads
Cpin_ref REF_CLK 0 2f
Cpin_rst RST_N 0 2f
Cpin_start START 0 2f
Cpin_wsel3 WSEL3 0 2f
Cpin_wsel2 WSEL2 0 2f
Cpin_wsel1 WSEL1 0 2f
Cpin_wsel0 WSEL0 0 2f
Cpin_div DIV_CLK 0 5f
Cpin_test_en TEST_EN 0 2f
Cpin_sclk SCLK 0 2f

* inputs
Alogic_in [REF_CLK RST_N START WSEL3 WSEL2 WSEL1 WSEL0 DIV_CLK TEST_EN SCLK]
+ [ref_d rst_d start_d wsel3_d wsel2_d wsel1_d wsel0_d div_d test_en_d sclk_d] logic_in
.model logic_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p

* Ports map in declaration order, each vector MSB first.
Alogic [ref_d rst_d start_d wsel3_d wsel2_d wsel1_d wsel0_d div_d test_en_d sclk_d]
+ [done_d count15_d count14_d count13_d count12_d count11_d count10_d count9_d count8_d
+ count7_d count6_d count5_d count4_d count3_d count2_d count1_d count0_d sdo_d] logic_rtl
.model logic_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/crav_counter.vvp"] delay=10p

* outputs, read by the bench
Alogic_out [done_d count15_d count14_d count13_d count12_d count11_d count10_d count9_d count8_d
+ count7_d count6_d count5_d count4_d count3_d count2_d count1_d count0_d sdo_d]
+ [DONE COUNT15 COUNT14 COUNT13 COUNT12 COUNT11 COUNT10 COUNT9 COUNT8
+ COUNT7 COUNT6 COUNT5 COUNT4 COUNT3 COUNT2 COUNT1 COUNT0 SDO] logic_out
.model logic_out dac_bridge out_low=0 out_high=1 t_rise=10p t_fall=10p
