* Serialiser clock buffers

.subckt clocks ck5gp ck5gn ck2g5p ck2g5n ck1g25p ck1g25n code5 code4 code3 code2 code1 code0
+ clk5p clk5n clk2p clk2n clk1p clk1n bias vcc vdd vss

* duty-cycle corrector ahead of the 5 GHz buffer
* The 5 GHz buffer takes CML data levels (see clk_buffer), so the corrector
* must drive it from its collector loads and not through followers.
Xdcc ck5gp ck5gn dccp dccn code5 code4 code3 code2 code1 code0 bias vcc vdd vss dcc

* 5 GHz buffer, 5 mA for the final stage and the duty detector
Xbuf5 dccp dccn clk5p clk5n buf5_loadp buf5_loadn bias vcc vss clk_buffer size=5

* 2.5 and 1.25 GHz buffers, 2 mA each
* The 2.5 GHz buffer's edges are slowed by 20 to 29 ps, about the delay that the
* corrector adds to clk5. Without it the 4:2 latches sampled their inputs 16 to 26 ps
* early and the final latches theirs 16 to 25 ps late.
Xbuf2 ck2g5p ck2g5n clk2p clk2n buf2_loadp buf2_loadn bias vcc vss clk_buffer size=2
XCbuf2p buf2_loadp vss cap_cmim w=6u l=6u m=2    ; 108 fF on the 260 ohm load
XCbuf2n buf2_loadn vss cap_cmim w=6u l=6u m=2
Xbuf1 ck1g25p ck1g25n clk1p clk1n buf1_loadp buf1_loadn bias vcc vss clk_buffer size=2

* 1.25 GHz buffer loads, 20% lower swing
* The input pair's Vbc is this buffer's swing plus the on-chip vcc droop against the
* clock's high level, so the pair reached 0.32 V at fast_cold with the plain load.
XRbuf1p vcc buf1_loadp vss rppd w=1u l=4.3u b=0    ; 1.18 kohm, four times the buffer's own load
XRbuf1n vcc buf1_loadn vss rppd w=1u l=4.3u b=0

* corrector to buffer, wire load estimate of 50 um each
Cw_dccp dccp vss 8f
Cw_dccn dccn vss 8f

* clock trunks to the stages, wire load estimate of 300 um each
Cw_clk5p clk5p vss 45f
Cw_clk5n clk5n vss 45f
Cw_clk2p clk2p vss 45f
Cw_clk2n clk2n vss 45f
Cw_clk1p clk1p vss 45f
Cw_clk1n clk1n vss 45f

.ends clocks
