* CML clock buffer

* The load nodes are ports, so that a parent can slow the edges with a cap on them.
.subckt clk_buffer inp inn outp outn loadp loadn bias vcc vss size=2

* loads, width scaled with the tail for a constant swing
XRp vcc loadp vss rppd w={size*1u} l=2.0u b=0
XRn vcc loadn vss rppd w={size*1u} l=2.0u b=0

* input pair on CML data levels
* The inputs must sit at CML data levels (high at vcc). Driven at the clock
* level instead, the off side reaches 1.8 V of Vce at slow_cold and the tail
* sink is left 0.18 V.
XQ1 loadn inp tail vss npn13G2 Nx=1
XQ2 loadp inn tail vss npn13G2 Nx=1

* tail, 0.4 mA per size step
* The resistor keeps the sink's drain capacitance off the tail. Without it the
* tail dip at each input crossing pulled a current spike through the pair, and
* the load undershoot took the input pair's base-collector bias to 0.36 V.
XRt tail sink vss rppd w={size*1u} l=3.7u b=0    ; 0.4 V, sink drain near 1 V at slow_cold
XMt sink bias vss vss sg13_hv_nmos w=16u l=1u ng=2 m={4*size} as=5.44p ad=2.72p ps=33.4u pd=16.7u

* followers down to the clock level
XQ3 vcc loadp outp vss npn13G2 Nx=2
XQ4 vcc loadn outn vss npn13G2 Nx=2
XMfp outp bias vss vss sg13_hv_nmos w=16u l=1u ng=2 m={3*size} as=5.44p ad=2.72p ps=33.4u pd=16.7u
XMfn outn bias vss vss sg13_hv_nmos w=16u l=1u ng=2 m={3*size} as=5.44p ad=2.72p ps=33.4u pd=16.7u
.ends clk_buffer
