* cells for the flattening tests
.subckt inv in out vdd_local
Xmp out in vdd_local vdd_local sg13_lv_pmos w=2u l=0.13u
+ as=1p ad=1p ps=4u pd=4u
Xmn out in gnd 0 sg13_lv_nmos w = 1u l=0.13u ng=1 ; pull-down
.ends

.SUBCKT pair inp inn outp outn tail params: gain=1
XQ1 outp inp tail gnd npn13G2 Nx=1
XQ2 outn inn tail 0
+ npn13G2
+ Nx={gain*1} ; unit emitter
XRl1 vcc outp gnd rppd w=1u l=2u b=0
XRl2 vcc outn gnd rppd w=1u l=2u b=0
XCt tail 0 cap_cmim w=5u l=5u
.ENDS pair
