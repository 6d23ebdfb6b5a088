* 32:8 CMOS front end

.subckt ser32to8
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 d16 d17 d18 d19 d20 d21 d22 d23 d24
+ d25 d26 d27 d28 d29 d30 d31 ph0 ph90 ph180 ph270 s0p s0n s1p s1n s2p s2n s3p s3n s4p s4n
+ s5p s5n s6p s6n s7p s7n bias cmos2cml_vcas cmos2cml_vclamp vcc vdd vss

* phase buffers
Xbuf_ph0 ph0 bph0 vdd vss phase_buffer
Xbuf_ph90 ph90 bph90 vdd vss phase_buffer
Xbuf_ph180 ph180 bph180 vdd vss phase_buffer
Xbuf_ph270 ph270 bph270 vdd vss phase_buffer

* buffered phase wires, wire load estimate of 500 um each past eight sel4
Cw_ph0 bph0 vss 100f
Cw_ph90 bph90 vss 100f
Cw_ph180 bph180 vss 100f
Cw_ph270 bph270 vss 100f

* selectors, sel4 j takes d[j], d[j+8], d[j+16] and d[j+24]
Xsel0 d0 d8 d16 d24 bph0 bph90 bph180 bph270 y0 yb0 vdd vss sel4
Xsel1 d1 d9 d17 d25 bph0 bph90 bph180 bph270 y1 yb1 vdd vss sel4
Xsel2 d2 d10 d18 d26 bph0 bph90 bph180 bph270 y2 yb2 vdd vss sel4
Xsel3 d3 d11 d19 d27 bph0 bph90 bph180 bph270 y3 yb3 vdd vss sel4
Xsel4 d4 d12 d20 d28 bph0 bph90 bph180 bph270 y4 yb4 vdd vss sel4
Xsel5 d5 d13 d21 d29 bph0 bph90 bph180 bph270 y5 yb5 vdd vss sel4
Xsel6 d6 d14 d22 d30 bph0 bph90 bph180 bph270 y6 yb6 vdd vss sel4
Xsel7 d7 d15 d23 d31 bph0 bph90 bph180 bph270 y7 yb7 vdd vss sel4

* data bus from the logic, wire load estimate of 250 um each
Cw_d0 d0 vss 50f
Cw_d1 d1 vss 50f
Cw_d2 d2 vss 50f
Cw_d3 d3 vss 50f
Cw_d4 d4 vss 50f
Cw_d5 d5 vss 50f
Cw_d6 d6 vss 50f
Cw_d7 d7 vss 50f
Cw_d8 d8 vss 50f
Cw_d9 d9 vss 50f
Cw_d10 d10 vss 50f
Cw_d11 d11 vss 50f
Cw_d12 d12 vss 50f
Cw_d13 d13 vss 50f
Cw_d14 d14 vss 50f
Cw_d15 d15 vss 50f
Cw_d16 d16 vss 50f
Cw_d17 d17 vss 50f
Cw_d18 d18 vss 50f
Cw_d19 d19 vss 50f
Cw_d20 d20 vss 50f
Cw_d21 d21 vss 50f
Cw_d22 d22 vss 50f
Cw_d23 d23 vss 50f
Cw_d24 d24 vss 50f
Cw_d25 d25 vss 50f
Cw_d26 d26 vss 50f
Cw_d27 d27 vss 50f
Cw_d28 d28 vss 50f
Cw_d29 d29 vss 50f
Cw_d30 d30 vss 50f
Cw_d31 d31 vss 50f

* converters
Xc2c0 y0 yb0 s0p s0n bias cmos2cml_vcas cmos2cml_vclamp vcc vdd vss cmos2cml
Xc2c1 y1 yb1 s1p s1n bias cmos2cml_vcas cmos2cml_vclamp vcc vdd vss cmos2cml
Xc2c2 y2 yb2 s2p s2n bias cmos2cml_vcas cmos2cml_vclamp vcc vdd vss cmos2cml
Xc2c3 y3 yb3 s3p s3n bias cmos2cml_vcas cmos2cml_vclamp vcc vdd vss cmos2cml
Xc2c4 y4 yb4 s4p s4n bias cmos2cml_vcas cmos2cml_vclamp vcc vdd vss cmos2cml
Xc2c5 y5 yb5 s5p s5n bias cmos2cml_vcas cmos2cml_vclamp vcc vdd vss cmos2cml
Xc2c6 y6 yb6 s6p s6n bias cmos2cml_vcas cmos2cml_vclamp vcc vdd vss cmos2cml
Xc2c7 y7 yb7 s7p s7n bias cmos2cml_vcas cmos2cml_vclamp vcc vdd vss cmos2cml

* selector to converter wires, wire load estimate of 50 um each
Cw_y0 y0 vss 10f
Cw_yb0 yb0 vss 10f
Cw_y1 y1 vss 10f
Cw_yb1 yb1 vss 10f
Cw_y2 y2 vss 10f
Cw_yb2 yb2 vss 10f
Cw_y3 y3 vss 10f
Cw_yb3 yb3 vss 10f
Cw_y4 y4 vss 10f
Cw_yb4 yb4 vss 10f
Cw_y5 y5 vss 10f
Cw_yb5 yb5 vss 10f
Cw_y6 y6 vss 10f
Cw_yb6 yb6 vss 10f
Cw_y7 y7 vss 10f
Cw_yb7 yb7 vss 10f

* CML outputs toward the 8:4 stage, wire load estimate of 100 um each
Cw_s0p s0p vss 20f
Cw_s0n s0n vss 20f
Cw_s1p s1p vss 20f
Cw_s1n s1n vss 20f
Cw_s2p s2p vss 20f
Cw_s2n s2n vss 20f
Cw_s3p s3p vss 20f
Cw_s3n s3n vss 20f
Cw_s4p s4p vss 20f
Cw_s4n s4n vss 20f
Cw_s5p s5p vss 20f
Cw_s5n s5n vss 20f
Cw_s6p s6p vss 20f
Cw_s6n s6n vss 20f
Cw_s7p s7p vss 20f
Cw_s7n s7n vss 20f

.ends ser32to8
