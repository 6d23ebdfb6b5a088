* CML 2:1 mux
.subckt cml_mux ap an bp bn ckp ckn yp yn bias vcc vss tail=4 load=4.1u

* loads, 2 um wide rppd of {load} length
XRp vcc yp vss rppd w=2u l={load} b=0
XRn vcc yn vss rppd w=2u l={load} b=0

* input a, passed while ckp is high
XQ1 yn ap sela vss npn13G2 Nx=1
XQ2 yp an sela vss npn13G2 Nx=1

* input b, passed while ckn is high
XQ3 yn bp selb vss npn13G2 Nx=1
XQ4 yp bn selb vss npn13G2 Nx=1

* select pair
XQ5 sela ckp tail vss npn13G2 Nx=1
XQ6 selb ckn tail vss npn13G2 Nx=1

* tail, {tail} bias units
* The resistor, 800/tail ohm, keeps part of the sink's drain capacitance off
* the tail, as in cml_latch.
XRt tail sink vss rppd w={tail*0.5u} l=1.4u b=0
XMt sink bias vss vss sg13_hv_nmos w=16u l=1u ng=2 m={tail} as=5.44p ad=2.72p ps=33.4u pd=16.7u
.ends cml_mux
