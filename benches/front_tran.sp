* 32:8 front end transient

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/lane/ser32to8.sp

* supplies, the front end apart from the logic and the loads
Vvdd vdd 0 {vdd}
Vvcc vcc 0 {vcc}
Vvddl vddl 0 {vdd}
Vvccl vccl 0 {vcc}

* bias unit fed by a bench source
Ibias vccl bias 100u
XMbias bias bias 0 0 sg13_hv_nmos w=16u l=1u as=4.8p ad=4.8p ps=32.6u pd=32.6u

* cascode base line, 0.67 vcc from an rppd divider
* This divider stands in for the bias block's line. It must stay up when the
* bias is disabled, so it is passive and not switched by the enable.
XRvcas1 vccl cmos2cml_vcas 0 rppd w=0.5u l=32u b=0
XRvcas2 cmos2cml_vcas 0 0 rppd w=0.5u l=64u b=0
XCvcas cmos2cml_vcas 0 cap_cmim w=20u l=20u

* clamp gate line, built as in the bias block from a bench current
* The real bias block's own operating point fails at slow_hot, so the bench
* keeps stand-ins with the same construction.
Iclamp vccl cmos2cml_vclamp 20u
XMclamp cmos2cml_vclamp cmos2cml_vclamp clampx 0 sg13_hv_nmos w=40u l=0.45u ng=4 as=8.5p ad=8.5p ps=48.68u pd=48.68u
XRclamp clampx 0 0 rppd w=0.5u l=105u b=0
XCclamp cmos2cml_vclamp 0 cap_cmim w=20u l=20u

* phases, 80 ps 20 to 80% edges through 100 ohm
* ph180 and ph270 start high, as they would in steady state, so that window 3
* is already open at the operating point and no converter starts with both inputs low.
Vph0 ph0_src 0 PULSE(0 {vdd} 0n 133.3p 133.3p {1.6n-133.3p} 3.2n)
Rph0 ph0_src ph0 100
Vph90 ph90_src 0 PULSE(0 {vdd} 0.8n 133.3p 133.3p {1.6n-133.3p} 3.2n)
Rph90 ph90_src ph90 100
Vph180 ph180_src 0 PULSE({vdd} 0 0n 133.3p 133.3p {1.6n-133.3p} 3.2n)
Rph180 ph180_src ph180 100
Vph270 ph270_src 0 PULSE({vdd} 0 0.8n 133.3p 133.3p {1.6n-133.3p} 3.2n)
Rph270 ph270_src ph270 100

* logic clock, a copy of ph0 from its own source
Vclk clk_src 0 PULSE(0 {vdd} 0 133.3p 133.3p {1.6n-133.3p} 3.2n)
Rclk clk_src clk 100

* flop inputs, complementary square waves changing at ph0 fall
Vda da_src 0 PULSE(0 {vdd} 1.6n 133.3p 133.3p {3.2n-133.3p} 6.4n)
Rda da_src da 100
Vdb db_src 0 PULSE({vdd} 0 1.6n 133.3p 133.3p {3.2n-133.3p} 6.4n)
Rdb db_src db 100

* launch flops on the logic supply
* Sel4 j reads da in windows 0 and 2 for even j and in windows 1 and 2 for odd j,
* so every window edge carries a transition in some stream and every bit toggles.
Xff0 d0 dn0 clk da vddl vddl 0 sg13g2_dfrbp_1
Xff1 d1 dn1 clk db vddl vddl 0 sg13g2_dfrbp_1
Xff2 d2 dn2 clk da vddl vddl 0 sg13g2_dfrbp_1
Xff3 d3 dn3 clk db vddl vddl 0 sg13g2_dfrbp_1
Xff4 d4 dn4 clk da vddl vddl 0 sg13g2_dfrbp_1
Xff5 d5 dn5 clk db vddl vddl 0 sg13g2_dfrbp_1
Xff6 d6 dn6 clk da vddl vddl 0 sg13g2_dfrbp_1
Xff7 d7 dn7 clk db vddl vddl 0 sg13g2_dfrbp_1
Xff8 d8 dn8 clk db vddl vddl 0 sg13g2_dfrbp_1
Xff9 d9 dn9 clk da vddl vddl 0 sg13g2_dfrbp_1
Xff10 d10 dn10 clk db vddl vddl 0 sg13g2_dfrbp_1
Xff11 d11 dn11 clk da vddl vddl 0 sg13g2_dfrbp_1
Xff12 d12 dn12 clk db vddl vddl 0 sg13g2_dfrbp_1
Xff13 d13 dn13 clk da vddl vddl 0 sg13g2_dfrbp_1
Xff14 d14 dn14 clk db vddl vddl 0 sg13g2_dfrbp_1
Xff15 d15 dn15 clk da vddl vddl 0 sg13g2_dfrbp_1
Xff16 d16 dn16 clk da vddl vddl 0 sg13g2_dfrbp_1
Xff17 d17 dn17 clk da vddl vddl 0 sg13g2_dfrbp_1
Xff18 d18 dn18 clk da vddl vddl 0 sg13g2_dfrbp_1
Xff19 d19 dn19 clk da vddl vddl 0 sg13g2_dfrbp_1
Xff20 d20 dn20 clk da vddl vddl 0 sg13g2_dfrbp_1
Xff21 d21 dn21 clk da vddl vddl 0 sg13g2_dfrbp_1
Xff22 d22 dn22 clk da vddl vddl 0 sg13g2_dfrbp_1
Xff23 d23 dn23 clk da vddl vddl 0 sg13g2_dfrbp_1
Xff24 d24 dn24 clk db vddl vddl 0 sg13g2_dfrbp_1
Xff25 d25 dn25 clk db vddl vddl 0 sg13g2_dfrbp_1
Xff26 d26 dn26 clk db vddl vddl 0 sg13g2_dfrbp_1
Xff27 d27 dn27 clk db vddl vddl 0 sg13g2_dfrbp_1
Xff28 d28 dn28 clk db vddl vddl 0 sg13g2_dfrbp_1
Xff29 d29 dn29 clk db vddl vddl 0 sg13g2_dfrbp_1
Xff30 d30 dn30 clk db vddl vddl 0 sg13g2_dfrbp_1
Xff31 d31 dn31 clk db vddl vddl 0 sg13g2_dfrbp_1

* front end
Xfront
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 d16 d17 d18 d19 d20 d21 d22 d23 d24
+ d25 d26 d27 d28 d29 d30 d31 ph0 ph90 ph180 ph270 s0p s0n s1p s1n s2p s2n s3p s3n s4p s4n
+ s5p s5n s6p s6n s7p s7n bias cmos2cml_vcas cmos2cml_vclamp vcc vdd 0 ser32to8

* 8:4 latch clock at CML clock levels through 50 ohm
Vckp ckp_src 0 PULSE({vcc-1.075} {vcc-0.825} 0 66.7p 66.7p {400p-66.7p} 800p)
Rckp ckp_src ckp 50
Vckn ckn_src 0 PULSE({vcc-0.825} {vcc-1.075} 0 66.7p 66.7p {400p-66.7p} 800p)
Rckn ckn_src ckn 50

* 8:4 stage inputs
Xload0 s0p s0n ckp ckn lq0p lq0n bias vccl 0 cml_latch
Xload1 s1p s1n ckp ckn lq1p lq1n bias vccl 0 cml_latch
Xload2 s2p s2n ckp ckn lq2p lq2n bias vccl 0 cml_latch
Xload3 s3p s3n ckp ckn lq3p lq3n bias vccl 0 cml_latch
Xload4 s4p s4n ckp ckn lq4p lq4n bias vccl 0 cml_latch
Xload5 s5p s5n ckp ckn lq5p lq5n bias vccl 0 cml_latch
Xload6 s6p s6n ckp ckn lq6p lq6n bias vccl 0 cml_latch
Xload7 s7p s7n ckp ckn lq7p lq7n bias vccl 0 cml_latch

.tran 10p 19.6n

* window edge to CML crossing, two cycles so both polarities count
* Windows 1 to 3 are read on stream 0 and window 0 on stream 1.
.meas tran delay_w0_c3 TRIG v(ph0) VAL={vdd/2} TD=12.7n RISE=1 TARG par('v(s1p)-v(s1n)') VAL=0 TD=12.8n CROSS=1
.meas tran delay_w1_c3 TRIG v(ph90) VAL={vdd/2} TD=13.5n RISE=1 TARG par('v(s0p)-v(s0n)') VAL=0 TD=13.6n CROSS=1
.meas tran delay_w2_c3 TRIG v(ph180) VAL={vdd/2} TD=14.3n RISE=1 TARG par('v(s0p)-v(s0n)') VAL=0 TD=14.4n CROSS=1
.meas tran delay_w3_c3 TRIG v(ph270) VAL={vdd/2} TD=15.1n RISE=1 TARG par('v(s0p)-v(s0n)') VAL=0 TD=15.2n CROSS=1
.meas tran delay_w0_c4 TRIG v(ph0) VAL={vdd/2} TD=15.9n RISE=1 TARG par('v(s1p)-v(s1n)') VAL=0 TD=16.0n CROSS=1
.meas tran delay_w1_c4 TRIG v(ph90) VAL={vdd/2} TD=16.7n RISE=1 TARG par('v(s0p)-v(s0n)') VAL=0 TD=16.8n CROSS=1
.meas tran delay_w2_c4 TRIG v(ph180) VAL={vdd/2} TD=17.5n RISE=1 TARG par('v(s0p)-v(s0n)') VAL=0 TD=17.6n CROSS=1
.meas tran delay_w3_c4 TRIG v(ph270) VAL={vdd/2} TD=18.3n RISE=1 TARG par('v(s0p)-v(s0n)') VAL=0 TD=18.4n CROSS=1
.meas tran front_delay_min_ns param='1e9*min(min(min(min(min(min(min(delay_w0_c3,delay_w1_c3),delay_w2_c3),delay_w3_c3),delay_w0_c4),delay_w1_c4),delay_w2_c4),delay_w3_c4)'
.meas tran front_delay_max_ns param='1e9*max(max(max(max(max(max(max(delay_w0_c3,delay_w1_c3),delay_w2_c3),delay_w3_c3),delay_w0_c4),delay_w1_c4),delay_w2_c4),delay_w3_c4)'

* bit order, the sign of each stream in the middle of every window of the
* word launched at 9.6 ns, which carries da high
.meas tran level_s0_w0 FIND par('v(s0p)-v(s0n)') AT=13.65n
.meas tran level_s0_w1 FIND par('v(s0p)-v(s0n)') AT=14.45n
.meas tran level_s0_w2 FIND par('v(s0p)-v(s0n)') AT=15.25n
.meas tran level_s0_w3 FIND par('v(s0p)-v(s0n)') AT=16.05n
.meas tran level_s1_w0 FIND par('v(s1p)-v(s1n)') AT=13.65n
.meas tran level_s1_w1 FIND par('v(s1p)-v(s1n)') AT=14.45n
.meas tran level_s1_w2 FIND par('v(s1p)-v(s1n)') AT=15.25n
.meas tran level_s1_w3 FIND par('v(s1p)-v(s1n)') AT=16.05n
.meas tran bit_order_errors param='(1-(1)*sgn(level_s0_w0))/2+(1-(-1)*sgn(level_s0_w1))/2+(1-(1)*sgn(level_s0_w2))/2+(1-(-1)*sgn(level_s0_w3))/2+(1-(-1)*sgn(level_s1_w0))/2+(1-(1)*sgn(level_s1_w1))/2+(1-(1)*sgn(level_s1_w2))/2+(1-(-1)*sgn(level_s1_w3))/2'

* capture on buffered ph270 against the launch on ph0
* d0 follows da and d31 follows db, so the two cycles cover both edges.
.meas tran t270_c3 WHEN v(xfront.bph270)={vdd/2} TD=11.8n RISE=1
.meas tran td0_c3 WHEN v(d0)={vdd/2} TD=9.6n CROSS=1
.meas tran td0_n3 WHEN v(d0)={vdd/2} TD=12.8n CROSS=1
.meas tran setup_d0_c3 param='t270_c3-td0_c3'
.meas tran hold_d0_c3 param='td0_n3-t270_c3'
.meas tran td31_c3 WHEN v(d31)={vdd/2} TD=9.6n CROSS=1
.meas tran td31_n3 WHEN v(d31)={vdd/2} TD=12.8n CROSS=1
.meas tran setup_d31_c3 param='t270_c3-td31_c3'
.meas tran hold_d31_c3 param='td31_n3-t270_c3'
.meas tran t270_c4 WHEN v(xfront.bph270)={vdd/2} TD=15.0n RISE=1
.meas tran td0_c4 WHEN v(d0)={vdd/2} TD=12.8n CROSS=1
.meas tran td0_n4 WHEN v(d0)={vdd/2} TD=16.0n CROSS=1
.meas tran setup_d0_c4 param='t270_c4-td0_c4'
.meas tran hold_d0_c4 param='td0_n4-t270_c4'
.meas tran td31_c4 WHEN v(d31)={vdd/2} TD=12.8n CROSS=1
.meas tran td31_n4 WHEN v(d31)={vdd/2} TD=16.0n CROSS=1
.meas tran setup_d31_c4 param='t270_c4-td31_c4'
.meas tran hold_d31_c4 param='td31_n4-t270_c4'
.meas tran capture_setup_ns param='1e9*min(min(min(setup_d0_c3,setup_d31_c3),setup_d0_c4),setup_d31_c4)'
.meas tran capture_hold_ns param='1e9*min(min(min(hold_d0_c3,hold_d31_c3),hold_d0_c4),hold_d31_c4)'

* thin-oxide stress in converters 0 and 1 and in sel4 0
.meas tran vlv_c0p_db MAX v(xfront.xc2c0.ein) FROM=3.2n TO=19.6n
.meas tran vlv_c0p_dg MAX par('v(xfront.xc2c0.ein)-v(xfront.y0)') FROM=3.2n TO=19.6n
.meas tran vlv_c0p_gd MAX par('v(xfront.y0)-v(xfront.xc2c0.ein)') FROM=3.2n TO=19.6n
.meas tran vlv_c0p_ds MAX par('v(xfront.xc2c0.ein)-v(xfront.xc2c0.src)') FROM=3.2n TO=19.6n
.meas tran vlv_c0p_gs MAX par('v(xfront.y0)-v(xfront.xc2c0.src)') FROM=3.2n TO=19.6n
.meas tran vlv_c0p_gb MAX v(xfront.y0) FROM=3.2n TO=19.6n
.meas tran vlv_c0n_db MAX v(xfront.xc2c0.einb) FROM=3.2n TO=19.6n
.meas tran vlv_c0n_dg MAX par('v(xfront.xc2c0.einb)-v(xfront.yb0)') FROM=3.2n TO=19.6n
.meas tran vlv_c0n_gd MAX par('v(xfront.yb0)-v(xfront.xc2c0.einb)') FROM=3.2n TO=19.6n
.meas tran vlv_c0n_ds MAX par('v(xfront.xc2c0.einb)-v(xfront.xc2c0.src)') FROM=3.2n TO=19.6n
.meas tran vlv_c0n_gs MAX par('v(xfront.yb0)-v(xfront.xc2c0.src)') FROM=3.2n TO=19.6n
.meas tran vlv_c0n_gb MAX v(xfront.yb0) FROM=3.2n TO=19.6n
.meas tran vlv_c1p_db MAX v(xfront.xc2c1.ein) FROM=3.2n TO=19.6n
.meas tran vlv_c1p_dg MAX par('v(xfront.xc2c1.ein)-v(xfront.y1)') FROM=3.2n TO=19.6n
.meas tran vlv_c1p_gd MAX par('v(xfront.y1)-v(xfront.xc2c1.ein)') FROM=3.2n TO=19.6n
.meas tran vlv_c1p_ds MAX par('v(xfront.xc2c1.ein)-v(xfront.xc2c1.src)') FROM=3.2n TO=19.6n
.meas tran vlv_c1p_gs MAX par('v(xfront.y1)-v(xfront.xc2c1.src)') FROM=3.2n TO=19.6n
.meas tran vlv_c1p_gb MAX v(xfront.y1) FROM=3.2n TO=19.6n
.meas tran vlv_c1n_db MAX v(xfront.xc2c1.einb) FROM=3.2n TO=19.6n
.meas tran vlv_c1n_dg MAX par('v(xfront.xc2c1.einb)-v(xfront.yb1)') FROM=3.2n TO=19.6n
.meas tran vlv_c1n_gd MAX par('v(xfront.yb1)-v(xfront.xc2c1.einb)') FROM=3.2n TO=19.6n
.meas tran vlv_c1n_ds MAX par('v(xfront.xc2c1.einb)-v(xfront.xc2c1.src)') FROM=3.2n TO=19.6n
.meas tran vlv_c1n_gs MAX par('v(xfront.yb1)-v(xfront.xc2c1.src)') FROM=3.2n TO=19.6n
.meas tran vlv_c1n_gb MAX v(xfront.yb1) FROM=3.2n TO=19.6n
* sel4's own stress is taken over every device from a saved run with saptx.measure,
* because its inner nodes are not ports
.meas tran lv_cmos2cml_vmax_v param='max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(vlv_c0p_db,vlv_c0p_dg),vlv_c0p_gd),vlv_c0p_ds),vlv_c0p_gs),vlv_c0p_gb),vlv_c0n_db),vlv_c0n_dg),vlv_c0n_gd),vlv_c0n_ds),vlv_c0n_gs),vlv_c0n_gb),vlv_c1p_db),vlv_c1p_dg),vlv_c1p_gd),vlv_c1p_ds),vlv_c1p_gs),vlv_c1p_gb),vlv_c1n_db),vlv_c1n_dg),vlv_c1n_gd),vlv_c1n_ds),vlv_c1n_gs),vlv_c1n_gb)'

* supply currents over four whole cycles
.meas tran ivdd_avg AVG i(Vvdd) FROM=6.4n TO=19.2n
.meas tran ivcc_avg AVG i(Vvcc) FROM=6.4n TO=19.2n
.meas tran vdd_ma param='-1e3*ivdd_avg'
.meas tran vcc_ma param='-1e3*ivcc_avg'

.end
