* SAPTX lane

.subckt saptx_lane d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 d16 d17 d18 d19 d20
+ d21 d22 d23 d24 d25 d26 d27 d28 d29 d30 d31 ph0 ph90 ph180 ph270 ck5gp ck5gn ck2g5p ck2g5n
+ ck1g25p ck1g25n dcc5 dcc4 dcc3 dcc2 dcc1 dcc0 pre_en2 pre_en1 pre_en0 post_en5 post_en4
+ post_en3 post_en2 post_en1 post_en0 main_en15 main_en14 main_en13 main_en12 main_en11
+ main_en10 main_en9 main_en8 main_en7 main_en6 main_en5 main_en4 main_en3 main_en2 main_en1
+ main_en0 trim3 trim2 trim1 trim0 en rext rref zcal_strobe zcal_out dcd_chop dcd_strobe dcd_out
+ zcal_extend1 zcal_extend0 zcal_valid dcd_valid txp txn vcc vdd vss

* bias and decoupling
Xbias en rext bias vcas vcc vdd vss enh c2c_vcas c2c_vclamp ffe_bias drv_prep drv_pren drv_mainp
+ drv_mainn drv_postp drv_postn bias
Xdecap_vdd vdd vss decap units=8
Xdecap_vcc vcc vss decap units=1

* clocks
Xclocks ck5gp ck5gn ck2g5p ck2g5n ck1g25p ck1g25n dcc5 dcc4 dcc3 dcc2 dcc1 dcc0 clk5p clk5n
+ clk2p clk2n clk1p clk1n bias vcc vdd vss clocks

* 32:8 in CMOS, then CML 8:4, 4:2 and the final stage
Xfront d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 d16 d17 d18 d19 d20 d21 d22 d23
+ d24 d25 d26 d27 d28 d29 d30 d31 ph0 ph90 ph180 ph270 s0p s0n s1p s1n s2p s2n s3p s3n s4p
+ s4n s5p s5n s6p s6n s7p s7n bias c2c_vcas c2c_vclamp vcc vdd vss ser32to8
Xser84 s0p s0n s1p s1n s2p s2n s3p s3n s4p s4n s5p s5n s6p s6n s7p s7n clk1p clk1n f0p f0n
+ f1p f1n f2p f2n f3p f3n bias vcc vss ser8to4
Xser42 f0p f0n f1p f1n f2p f2n f3p f3n clk2p clk2n evenp evenn oddp oddn bias vcc vss
+ ser4to2
Xfinal evenp evenn oddp oddn clk5p clk5n prep pren mainp mainn postp postn bias ffe_bias vcc vss final_stage

* predrivers, one for each tap
Xpd_pre prep pren drv_prep drv_pren bias vcc vss predriver
Xpd_main mainp mainn drv_mainp drv_mainn bias vcc vss predriver
Xpd_post postp postn drv_postp drv_postn bias vcc vss predriver

* FFE banks, cascode, termination and pads
Xout drv_mainp drv_mainn drv_postp drv_postn drv_prep drv_pren main_en0 main_en1 main_en2
+ main_en3 main_en4 main_en5 main_en6 main_en7 main_en8 main_en9 main_en10 main_en11
+ main_en12 main_en13 main_en14 main_en15 post_en0 post_en1 post_en2 post_en3 post_en4
+ post_en5 pre_en0 pre_en1 pre_en2 trim3 trim2 trim1 trim0 vcas ffe_bias txp txn vcc vdd vss
+ tx_output

* impedance calibration comparator and its reference pin
Xzcal rref trim3 trim2 trim1 trim0 zcal_extend1 zcal_extend0 zcal_strobe zcal_out zcal_valid bias vcc
+ vdd vss zcal
Xpad_rref rref vcc vss pad_esd

* duty detector on the 5 GHz trunk beside the final stage
Xdcd clk5p clk5n dcd_chop dcd_strobe dcd_out dcd_valid bias vcc vdd vss dcd_detector

* comparator outputs to the logic, wire load estimate of 200 um each
Cw_zcal_out zcal_out vss 30f
Cw_zcal_valid zcal_valid vss 30f
Cw_dcd_out dcd_out vss 30f
Cw_dcd_valid dcd_valid vss 30f
.ends saptx_lane
