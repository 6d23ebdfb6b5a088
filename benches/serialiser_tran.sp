Serialiser transient, 8:4, 4:2 and final stage with their clocks
* cells: cml_latch, cml_mux, final_mux, spiral_fm, clk_buffer, dcc, predriver, spiral_pd

.include $ROOT/lane/ser8to4.sp
.include $ROOT/lane/ser4to2.sp
.include $ROOT/lane/final_stage.sp
.include $ROOT/lane/clocks.sp

* supplies
Vcc vcc 0 {vcc}
Vdd vdd 0 {vdd}

* bias line, one diode-connected unit
* The 1 Mohm is the bench source's own output resistance. Without a DC path
* beside the diode-connected unit the operating point fails at some corners.
Ibias vcc bias 100u
Rbias vcc bias 1meg
XMbias bias bias 0 0 sg13_hv_nmos w=16u l=1u ng=2 as=5.44p ad=2.72p ps=33.4u pd=16.7u

* The operating point of the whole serialiser fails at typical without a
* starting value on the bias line, which every sink hangs on.
.nodeset v(bias)=1

* duty code at zero offset
Vcode code 0 0

* clocks at CML data levels through 50 ohm, rising edges on multiples of 800 ps
* Each source waits one period, less half its edge, so that the mid-points of
* all rising edges fall on the 800 ps grid.
Vck5gp cksrc5p 0 PULSE({vcc-0.25} {vcc} {200p-20.83p} 41.67p 41.67p {100p-41.67p} 200p)
Vck5gn cksrc5n 0 PULSE({vcc} {vcc-0.25} {200p-20.83p} 41.67p 41.67p {100p-41.67p} 200p)
Vck2g5p cksrc2p 0 PULSE({vcc-0.25} {vcc} {400p-33.33p} 66.67p 66.67p {200p-66.67p} 400p)
Vck2g5n cksrc2n 0 PULSE({vcc} {vcc-0.25} {400p-33.33p} 66.67p 66.67p {200p-66.67p} 400p)
Vck1g25p cksrc1p 0 PULSE({vcc-0.25} {vcc} {800p-33.33p} 66.67p 66.67p {400p-66.67p} 800p)
Vck1g25n cksrc1n 0 PULSE({vcc} {vcc-0.25} {800p-33.33p} 66.67p 66.67p {400p-66.67p} 800p)
Rck5gp cksrc5p ck5gp 50
Rck5gn cksrc5n ck5gn 50
Rck2g5p cksrc2p ck2g5p 50
Rck2g5n cksrc2n ck2g5n 50
Rck1g25p cksrc1p ck1g25p 50
Rck1g25n cksrc1n ck1g25n 50

Xclocks ck5gp ck5gn ck2g5p ck2g5n ck1g25p ck1g25n code code code code code code
+ clk5p clk5n clk2p clk2n clk1p clk1n bias vcc vdd 0 clocks

* wire to the duty detector, wire load estimate of 100 um each
* The detector's own input is not in this testbench.
Cw_det_p clk5p 0 15f
Cw_det_n clk5n 0 15f

* 1.25 Gb/s streams, serial PRBS7 bit 8k+j on stream j, changing 400 ps
* after each ck1g25 rise
Vs0p src0p 0 PWL(0 {vcc-0.25} 2.750n {vcc-0.25} 2.850n {vcc} 3.550n {vcc} 3.650n {vcc-0.25} 4.350n {vcc-0.25}
+ 4.450n {vcc} 5.150n {vcc} 5.250n {vcc-0.25} 7.550n {vcc-0.25} 7.650n {vcc} 10.750n {vcc}
+ 10.850n {vcc-0.25} 12.350n {vcc-0.25} 12.450n {vcc} 13.150n {vcc} 13.250n {vcc-0.25} 15.550n {vcc-0.25}
+ 15.650n {vcc})
Vs0n src0n 0 PWL(0 {vcc} 2.750n {vcc} 2.850n {vcc-0.25} 3.550n {vcc-0.25} 3.650n {vcc} 4.350n {vcc}
+ 4.450n {vcc-0.25} 5.150n {vcc-0.25} 5.250n {vcc} 7.550n {vcc} 7.650n {vcc-0.25} 10.750n {vcc-0.25}
+ 10.850n {vcc} 12.350n {vcc} 12.450n {vcc-0.25} 13.150n {vcc-0.25} 13.250n {vcc} 15.550n {vcc}
+ 15.650n {vcc-0.25})
Vs1p src1p 0 PWL(0 {vcc-0.25} 2.750n {vcc-0.25} 2.850n {vcc} 3.550n {vcc} 3.650n {vcc-0.25} 4.350n {vcc-0.25}
+ 4.450n {vcc} 5.950n {vcc} 6.050n {vcc-0.25} 7.550n {vcc-0.25} 7.650n {vcc} 9.950n {vcc}
+ 10.050n {vcc-0.25} 10.750n {vcc-0.25} 10.850n {vcc} 11.550n {vcc} 11.650n {vcc-0.25} 12.350n {vcc-0.25}
+ 12.450n {vcc} 13.150n {vcc} 13.250n {vcc-0.25} 14.750n {vcc-0.25} 14.850n {vcc})
Vs1n src1n 0 PWL(0 {vcc} 2.750n {vcc} 2.850n {vcc-0.25} 3.550n {vcc-0.25} 3.650n {vcc} 4.350n {vcc}
+ 4.450n {vcc-0.25} 5.950n {vcc-0.25} 6.050n {vcc} 7.550n {vcc} 7.650n {vcc-0.25} 9.950n {vcc-0.25}
+ 10.050n {vcc} 10.750n {vcc} 10.850n {vcc-0.25} 11.550n {vcc-0.25} 11.650n {vcc} 12.350n {vcc}
+ 12.450n {vcc-0.25} 13.150n {vcc-0.25} 13.250n {vcc} 14.750n {vcc} 14.850n {vcc-0.25})
Vs2p src2p 0 PWL(0 {vcc-0.25} 1.950n {vcc-0.25} 2.050n {vcc} 5.950n {vcc} 6.050n {vcc-0.25} 6.750n {vcc-0.25}
+ 6.850n {vcc} 7.550n {vcc} 7.650n {vcc-0.25} 10.750n {vcc-0.25} 10.850n {vcc} 13.150n {vcc}
+ 13.250n {vcc-0.25} 15.550n {vcc-0.25} 15.650n {vcc})
Vs2n src2n 0 PWL(0 {vcc} 1.950n {vcc} 2.050n {vcc-0.25} 5.950n {vcc-0.25} 6.050n {vcc} 6.750n {vcc}
+ 6.850n {vcc-0.25} 7.550n {vcc-0.25} 7.650n {vcc} 10.750n {vcc} 10.850n {vcc-0.25} 13.150n {vcc-0.25}
+ 13.250n {vcc} 15.550n {vcc} 15.650n {vcc-0.25})
Vs3p src3p 0 PWL(0 {vcc-0.25} 2.750n {vcc-0.25} 2.850n {vcc} 3.550n {vcc} 3.650n {vcc-0.25} 5.150n {vcc-0.25}
+ 5.250n {vcc} 5.950n {vcc} 6.050n {vcc-0.25} 7.550n {vcc-0.25} 7.650n {vcc} 9.150n {vcc}
+ 9.250n {vcc-0.25} 9.950n {vcc-0.25} 10.050n {vcc} 11.550n {vcc} 11.650n {vcc-0.25} 12.350n {vcc-0.25}
+ 12.450n {vcc} 13.150n {vcc} 13.250n {vcc-0.25} 13.950n {vcc-0.25} 14.050n {vcc} 15.550n {vcc}
+ 15.650n {vcc-0.25})
Vs3n src3n 0 PWL(0 {vcc} 2.750n {vcc} 2.850n {vcc-0.25} 3.550n {vcc-0.25} 3.650n {vcc} 5.150n {vcc}
+ 5.250n {vcc-0.25} 5.950n {vcc-0.25} 6.050n {vcc} 7.550n {vcc} 7.650n {vcc-0.25} 9.150n {vcc-0.25}
+ 9.250n {vcc} 9.950n {vcc} 10.050n {vcc-0.25} 11.550n {vcc-0.25} 11.650n {vcc} 12.350n {vcc}
+ 12.450n {vcc-0.25} 13.150n {vcc-0.25} 13.250n {vcc} 13.950n {vcc} 14.050n {vcc-0.25} 15.550n {vcc-0.25}
+ 15.650n {vcc})
Vs4p src4p 0 PWL(0 {vcc-0.25} 1.150n {vcc-0.25} 1.250n {vcc} 2.750n {vcc} 2.850n {vcc-0.25} 3.550n {vcc-0.25}
+ 3.650n {vcc} 6.750n {vcc} 6.850n {vcc-0.25} 7.550n {vcc-0.25} 7.650n {vcc} 9.150n {vcc}
+ 9.250n {vcc-0.25} 11.550n {vcc-0.25} 11.650n {vcc} 13.150n {vcc} 13.250n {vcc-0.25} 13.950n {vcc-0.25}
+ 14.050n {vcc} 14.750n {vcc} 14.850n {vcc-0.25})
Vs4n src4n 0 PWL(0 {vcc} 1.150n {vcc} 1.250n {vcc-0.25} 2.750n {vcc-0.25} 2.850n {vcc} 3.550n {vcc}
+ 3.650n {vcc-0.25} 6.750n {vcc-0.25} 6.850n {vcc} 7.550n {vcc} 7.650n {vcc-0.25} 9.150n {vcc-0.25}
+ 9.250n {vcc} 11.550n {vcc} 11.650n {vcc-0.25} 13.150n {vcc-0.25} 13.250n {vcc} 13.950n {vcc}
+ 14.050n {vcc-0.25} 14.750n {vcc-0.25} 14.850n {vcc})
Vs5p src5p 0 PWL(0 {vcc-0.25} 1.150n {vcc-0.25} 1.250n {vcc} 1.950n {vcc} 2.050n {vcc-0.25} 3.550n {vcc-0.25}
+ 3.650n {vcc} 4.350n {vcc} 4.450n {vcc-0.25} 5.150n {vcc-0.25} 5.250n {vcc} 7.550n {vcc}
+ 7.650n {vcc-0.25} 8.350n {vcc-0.25} 8.450n {vcc} 10.750n {vcc} 10.850n {vcc-0.25} 12.350n {vcc-0.25}
+ 12.450n {vcc} 13.950n {vcc} 14.050n {vcc-0.25} 15.550n {vcc-0.25} 15.650n {vcc})
Vs5n src5n 0 PWL(0 {vcc} 1.150n {vcc} 1.250n {vcc-0.25} 1.950n {vcc-0.25} 2.050n {vcc} 3.550n {vcc}
+ 3.650n {vcc-0.25} 4.350n {vcc-0.25} 4.450n {vcc} 5.150n {vcc} 5.250n {vcc-0.25} 7.550n {vcc-0.25}
+ 7.650n {vcc} 8.350n {vcc} 8.450n {vcc-0.25} 10.750n {vcc-0.25} 10.850n {vcc} 12.350n {vcc}
+ 12.450n {vcc-0.25} 13.950n {vcc-0.25} 14.050n {vcc} 15.550n {vcc} 15.650n {vcc-0.25})
Vs6p src6p 0 PWL(0 {vcc} 1.150n {vcc} 1.250n {vcc-0.25} 2.750n {vcc-0.25} 2.850n {vcc} 3.550n {vcc}
+ 3.650n {vcc-0.25} 4.350n {vcc-0.25} 4.450n {vcc} 5.150n {vcc} 5.250n {vcc-0.25} 5.950n {vcc-0.25}
+ 6.050n {vcc} 6.750n {vcc} 6.850n {vcc-0.25} 7.550n {vcc-0.25} 7.650n {vcc} 13.150n {vcc}
+ 13.250n {vcc-0.25})
Vs6n src6n 0 PWL(0 {vcc-0.25} 1.150n {vcc-0.25} 1.250n {vcc} 2.750n {vcc} 2.850n {vcc-0.25} 3.550n {vcc-0.25}
+ 3.650n {vcc} 4.350n {vcc} 4.450n {vcc-0.25} 5.150n {vcc-0.25} 5.250n {vcc} 5.950n {vcc}
+ 6.050n {vcc-0.25} 6.750n {vcc-0.25} 6.850n {vcc} 7.550n {vcc} 7.650n {vcc-0.25} 13.150n {vcc-0.25}
+ 13.250n {vcc})
Vs7p src7p 0 PWL(0 {vcc-0.25} 5.150n {vcc-0.25} 5.250n {vcc} 5.950n {vcc} 6.050n {vcc-0.25} 9.950n {vcc-0.25}
+ 10.050n {vcc} 11.550n {vcc} 11.650n {vcc-0.25} 14.750n {vcc-0.25} 14.850n {vcc} 15.550n {vcc}
+ 15.650n {vcc-0.25})
Vs7n src7n 0 PWL(0 {vcc} 5.150n {vcc} 5.250n {vcc-0.25} 5.950n {vcc-0.25} 6.050n {vcc} 9.950n {vcc}
+ 10.050n {vcc-0.25} 11.550n {vcc-0.25} 11.650n {vcc} 14.750n {vcc} 14.850n {vcc-0.25} 15.550n {vcc-0.25}
+ 15.650n {vcc})

* stream source impedance, a cmos2cml collector load per side
XRs0p src0p s0p 0 rppd w=1u l=3u b=0
XRs0n src0n s0n 0 rppd w=1u l=3u b=0
XRs1p src1p s1p 0 rppd w=1u l=3u b=0
XRs1n src1n s1n 0 rppd w=1u l=3u b=0
XRs2p src2p s2p 0 rppd w=1u l=3u b=0
XRs2n src2n s2n 0 rppd w=1u l=3u b=0
XRs3p src3p s3p 0 rppd w=1u l=3u b=0
XRs3n src3n s3n 0 rppd w=1u l=3u b=0
XRs4p src4p s4p 0 rppd w=1u l=3u b=0
XRs4n src4n s4n 0 rppd w=1u l=3u b=0
XRs5p src5p s5p 0 rppd w=1u l=3u b=0
XRs5n src5n s5n 0 rppd w=1u l=3u b=0
XRs6p src6p s6p 0 rppd w=1u l=3u b=0
XRs6n src6n s6n 0 rppd w=1u l=3u b=0
XRs7p src7p s7p 0 rppd w=1u l=3u b=0
XRs7n src7n s7n 0 rppd w=1u l=3u b=0

* converter to 8:4 wires, wire load estimate of 100 um each
Cw_s0p s0p 0 15f
Cw_s0n s0n 0 15f
Cw_s1p s1p 0 15f
Cw_s1n s1n 0 15f
Cw_s2p s2p 0 15f
Cw_s2n s2n 0 15f
Cw_s3p s3p 0 15f
Cw_s3n s3n 0 15f
Cw_s4p s4p 0 15f
Cw_s4n s4n 0 15f
Cw_s5p s5p 0 15f
Cw_s5n s5n 0 15f
Cw_s6p s6p 0 15f
Cw_s6n s6n 0 15f
Cw_s7p s7p 0 15f
Cw_s7n s7n 0 15f

* serialiser
Xser8to4 s0p s0n s1p s1n s2p s2n s3p s3n s4p s4n s5p s5n s6p s6n s7p s7n
+ clk1p clk1n f0p f0n f1p f1n f2p f2n f3p f3n bias vcc 0 ser8to4
Xser4to2 f0p f0n f1p f1n f2p f2n f3p f3n clk2p clk2n evenp evenn oddp oddn bias vcc 0 ser4to2
Xfinal evenp evenn oddp oddn clk5p clk5n prep pren mainp mainn postp postn bias vcc 0 final_stage

* predriver loads, outputs with a wire load estimate of 130 um each
Xpd_pre prep pren pdpre_p pdpre_n bias vcc 0 predriver
Xpd_main mainp mainn pdmain_p pdmain_n bias vcc 0 predriver
Xpd_post postp postn pdpost_p pdpost_n bias vcc 0 predriver
Cpd1 pdpre_p 0 20f
Cpd2 pdpre_n 0 20f
Cpd3 pdmain_p 0 20f
Cpd4 pdmain_n 0 20f
Cpd5 pdpost_p 0 20f
Cpd6 pdpost_n 0 20f

.control
tran 1p 18n 0 2p
let span_ns = 18
print span_ns
wrdata serialiser_tran.txt v(mainp)-v(mainn) v(prep)-v(pren) v(postp)-v(postn)

* boundary nets: streams, ck1g25, 8:4 outputs, ck2g5, 4:2 outputs, ck5g
wrdata serialiser_nets.txt v(s0p)-v(s0n) v(s1p)-v(s1n) v(s2p)-v(s2n) v(s3p)-v(s3n) v(s4p)-v(s4n) v(s5p)-v(s5n) v(s6p)-v(s6n) v(s7p)-v(s7n) v(clk1p)-v(clk1n) v(f0p)-v(f0n) v(f1p)-v(f1n) v(f2p)-v(f2n) v(f3p)-v(f3n) v(clk2p)-v(clk2n) v(evenp)-v(evenn) v(oddp)-v(oddn) v(clk5p)-v(clk5n)
.endc

.end
