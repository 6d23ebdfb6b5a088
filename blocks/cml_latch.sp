* CML latch
.subckt cml_latch dp dn ckp ckn qp qn bias vcc vss tail=4 load=4.1u

* loads, 2 um wide rppd of {load} length
XRp vcc qp vss rppd w=2u l={load} b=0
XRn vcc qn vss rppd w=2u l={load} b=0

* track pair
XQ1 qn dp track vss npn13G2 Nx=1
XQ2 qp dn track vss npn13G2 Nx=1

* hold pair
XQ3 qn qp hold vss npn13G2 Nx=1
XQ4 qp qn hold vss npn13G2 Nx=1

* clock pair, transparent while ckp is high
XQ5 track ckp tail vss npn13G2 Nx=1
XQ6 hold ckn tail vss npn13G2 Nx=1

* tail, {tail} bias units
* The resistor, 800/tail ohm, keeps part of the sink's drain capacitance off
* the tail. The tail dips at each clock crossing, and without it the recharge
* current overshot the output by 70 mV, which took the hold pair's
* base-collector bias over 0.3 V. It drops 80 mV, all that the sink can spare
* under the final stage at slow_cold.
XRt tail sink vss rppd w={tail*0.5u} l=1.4u b=0
XMt sink bias vss vss sg13_hv_nmos w=16u l=1u ng=2 m={tail} as=5.44p ad=2.72p ps=33.4u pd=16.7u
.ends cml_latch
