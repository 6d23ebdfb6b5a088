* Final 2:1 mux, shunt-peaked
.subckt final_mux ap an bp bn ckp ckn yp yn bias vcc vss

* peaking loads, spiral on the vcc side
XLp vcc midp spiral_fm
XLn vcc midn spiral_fm
* The low output is the switching pair's base-collector bias, and the tail
* recharge at each select edge adds about 40 mV to it, so the swing is held near 0.2 V.
XRp midp yp vss rppd w=4u l=1.85u b=0    ; 135 ohm with the spiral, 200 mV at 1.5 mA
XRn midn yn vss rppd w=4u l=1.85u b=0

* input a, passed while ckp is high
XQ1 yn ap sela vss npn13G2 Nx=1
XQ2 yp an sela vss npn13G2 Nx=1

* input b, passed while ckn is high
XQ3 yn bp selb vss npn13G2 Nx=1
XQ4 yp bn selb vss npn13G2 Nx=1

* select pair
XQ5 sela ckp tail vss npn13G2 Nx=1
XQ6 selb ckn tail vss npn13G2 Nx=1

* tail, 15 bias units
* 53 ohm keeps part of the sink's drain capacitance off the tail, as in cml_latch
XRt tail sink vss rppd w=7.5u l=1.4u b=0
XMt sink bias vss vss sg13_hv_nmos w=16u l=1u ng=2 m=15 as=5.44p ad=2.72p ps=33.4u pd=16.7u
.ends final_mux
