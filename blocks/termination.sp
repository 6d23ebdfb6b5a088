* Output termination

* Each side is a fixed rppd in parallel with four binary legs. A code bit at vcc
* turns its leg off, so the impedance rises with the code and code 15 leaves the
* fixed part alone. The step is about 3% because the switches' on-resistance
* rises by half at slow_hot.

* The switches take about a quarter of each leg. Wider ones would hold the step
* better, but an off leg hangs its switch's drain on the pad through the leg
* resistor, which sets the termination's capacitance at the upper codes.
.subckt termination outp outn code3 code2 code1 code0 vcc vss

* p side, fixed part
XRfp vcc outp vss rppd w=24u l=5.52u b=0    ; 63 ohm, 0.5 mA/um at 12 mA

* p side, binary legs
XMs3p leg3p code3 vcc vcc sg13_hv_pmos w=96u l=0.45u ng=12 as=19.2p ad=19.2p ps=96u pd=96u
XRl3p leg3p outp vss rppd w=4u l=2.03u b=0    ; 250 ohm with its switch
XMs2p leg2p code2 vcc vcc sg13_hv_pmos w=48u l=0.45u ng=6 as=9.6p ad=9.6p ps=48u pd=48u
XRl2p leg2p outp vss rppd w=2u l=2.03u b=0
XMs1p leg1p code1 vcc vcc sg13_hv_pmos w=24u l=0.45u ng=4 as=4.8p ad=4.8p ps=24u pd=24u
XRl1p leg1p outp vss rppd w=1u l=2.03u b=0
XMs0p leg0p code0 vcc vcc sg13_hv_pmos w=12u l=0.45u ng=2 as=2.4p ad=2.4p ps=12u pd=12u
XRl0p leg0p outp vss rppd w=1u l=4.11u b=0

* n side, fixed part
XRfn vcc outn vss rppd w=24u l=5.52u b=0

* n side, binary legs
XMs3n leg3n code3 vcc vcc sg13_hv_pmos w=96u l=0.45u ng=12 as=19.2p ad=19.2p ps=96u pd=96u
XRl3n leg3n outn vss rppd w=4u l=2.03u b=0
XMs2n leg2n code2 vcc vcc sg13_hv_pmos w=48u l=0.45u ng=6 as=9.6p ad=9.6p ps=48u pd=48u
XRl2n leg2n outn vss rppd w=2u l=2.03u b=0
XMs1n leg1n code1 vcc vcc sg13_hv_pmos w=24u l=0.45u ng=4 as=4.8p ad=4.8p ps=24u pd=24u
XRl1n leg1n outn vss rppd w=1u l=2.03u b=0
XMs0n leg0n code0 vcc vcc sg13_hv_pmos w=12u l=0.45u ng=2 as=2.4p ad=2.4p ps=12u pd=12u
XRl0n leg0n outn vss rppd w=1u l=4.11u b=0

.ends termination
