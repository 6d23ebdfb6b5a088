* Predriver

* The inputs sit at vcc when high, so the load drop of the conducting side is
* the switching pair's base-collector forward bias. The load is sized for 0.28 V
* of it at the slow corners, which leaves about 0.23 V of swing at typical.
.subckt predriver inp inn outp outn bias vcc vss

* peaking loads, spiral on the vcc side
XLp vcc midp spiral_pd
XLn vcc midn spiral_pd
XRp midp colp vss rppd w=4u l=1.5u b=0    ; 115 ohm with the spiral
XRn midn coln vss rppd w=4u l=1.5u b=0

* switching pair
XQp coln inp tail vss npn13G2 Nx=2    ; 1 mA per emitter when switched
XQn colp inn tail vss npn13G2 Nx=2

* tail, 20 bias units
* The resistor keeps the sink's drain capacitance off the tail. Without it the
* tail dip at each input crossing pulled a current spike through the pair, and
* the collector undershoot took the base-collector bias to 0.35 V.
XRt tail sink vss rppd w=4u l=3.6u b=0    ; 250 ohm, sink drain still near 0.9 V at slow_cold
XMt sink bias vss vss sg13_hv_nmos w=16u l=1u ng=2 m=20 as=2.72p ad=2.72p ps=17.4u pd=17.4u

* 0.13 V shift ahead of the followers
XRsp colp basep vss rppd w=1u l=2.15u b=0    ; 630 ohm at 0.2 mA
XRsn coln basen vss rppd w=1u l=2.15u b=0
XMsp basep bias vss vss sg13_hv_nmos w=16u l=1u ng=2 m=2 as=2.72p ad=2.72p ps=17.4u pd=17.4u
XMsn basen bias vss vss sg13_hv_nmos w=16u l=1u ng=2 m=2 as=2.72p ad=2.72p ps=17.4u pd=17.4u

* emitter followers, one FFE bank each
XQfp vcc basep outp vss npn13G2 Nx=1
XQfn vcc basen outn vss npn13G2 Nx=1
XMfp outp bias vss vss sg13_hv_nmos w=16u l=1u ng=2 m=8 as=2.72p ad=2.72p ps=17.4u pd=17.4u    ; 0.8 mA, rest of the 4 mA
XMfn outn bias vss vss sg13_hv_nmos w=16u l=1u ng=2 m=8 as=2.72p ad=2.72p ps=17.4u pd=17.4u

.ends predriver
