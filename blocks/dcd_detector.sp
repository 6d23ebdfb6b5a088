* Duty-cycle detector

.subckt dcd_detector ckp ckn chop strobe out valid bias vcc vdd vss

* Chop to vcc levels
Xshift chop chv chvb vcc vdd vss dcd_shift

* Limiter input pair, 0.4 mA
* The detector averages a limited copy of the clock, so that its reading follows the
* crossings that the final stage sees. Averaging the clock lines themselves read the
* dcc's DC balance as well, which left 0.5 to 1% of duty error at the ends of its range.
* Each side is four Nx=1 devices in parallel, because the pair's own offset is not
* chopped and one pair of single devices moved the reading by up to 2% of duty.
XQ1a cp ckp le vss npn13G2 Nx=1
XQ1b cp ckp le vss npn13G2 Nx=1
XQ1c cp ckp le vss npn13G2 Nx=1
XQ1d cp ckp le vss npn13G2 Nx=1
XQ2a cn ckn le vss npn13G2 Nx=1
XQ2b cn ckn le vss npn13G2 Nx=1
XQ2c cn ckn le vss npn13G2 Nx=1
XQ2d cn ckn le vss npn13G2 Nx=1
XMt le bias vss vss sg13_hv_nmos w=16u l=1u ng=2 m=4 as=2.72p ad=2.72p ps=17.4u pd=17.4u

* Chopper
* A cascode quad steers the pair's currents into the loads, straight with chop low
* and crossed with chop high. The loads, dividers, filters and comparator then all
* sit behind the chopper, and the mean of the two phases cancels their offsets.
XQ3 ln qa cp vss npn13G2 Nx=1
XQ4 lp qa cn vss npn13G2 Nx=1
XQ5 lp qb cp vss npn13G2 Nx=1
XQ6 ln qb cn vss npn13G2 Nx=1

* quad bases at vcc (on) or 0.8 vcc (off)
* The off level stays well above the quad's emitters, so that its base-emitter
* junctions never see reverse bias near breakdown.
XRqa1 vcc qa vss rppd w=0.5u l=38u b=0    ; 20 kohm
XRqa2 qa chvb vss rppd w=0.5u l=155u b=0    ; 80 kohm
XRqb1 vcc qb vss rppd w=0.5u l=38u b=0
XRqb2 qb chv vss rppd w=0.5u l=155u b=0
XCqa qa vss cap_cmim w=8.2u l=8.2u    ; 0.1 pF, holds the base at 5 GHz
XCqb qb vss cap_cmim w=8.2u l=8.2u

* Loads, 200 mV swing
* The quad's bases sit at vcc, so a 200 mV swing keeps its base-collector bias
* under 0.3 V with margin.
XRlp vcc lp vss rppd w=2u l=3.6u b=0    ; 500 ohm
XRln vcc ln vss rppd w=2u l=3.6u b=0

* limiter to filter, wire load estimate of 30 um each
Cw_lp lp vss 5f
Cw_ln ln vss 5f

* Pre-filter and divider
* Each load is scaled by 0.41 and filtered, which keeps the sg13_lv comparator inputs
* near 0.98 V, and under 1.08 V when the bias is off and the loads sit at vcc.
XR1p lp ap vss rppd w=2u l=454.6u b=0    ; 59 kohm
XR2p ap vss vss rppd w=2u l=315.8u b=0    ; 41 kohm
XR1n ln an vss rppd w=2u l=454.6u b=0
XR2n an vss vss rppd w=2u l=315.8u b=0
XCap ap vss cap_cmim w=11.5u l=11.5u    ; 0.2 pF, tau 5 ns
XCan an vss cap_cmim w=11.5u l=11.5u

* Filter, tau 12 ns
XR3p ap fp vss rppd w=1u l=96u b=0    ; 25 kohm
XR3n an fn vss rppd w=1u l=96u b=0
XCp fp vss cap_cmim w=17.9u l=17.9u    ; 0.48 pF
XCn fn vss cap_cmim w=17.9u l=17.9u

* Preamp, gain about 12
* It keeps the latch's kickback off the filter and divides the latch's offset, which
* alone spread the trip by 7 mV (sigma at the filter) over mismatch samples. The pair
* is sized for matching although its offset is chopped, because an offset that moves
* one phase's trip past the end of the dcc range is not cancelled.
XMa pa fp ptail vss sg13_lv_nmos w=40u l=2u ng=4 as=3.4p ad=3.4p ps=44u pd=44u
XMb pb fn ptail vss sg13_lv_nmos w=40u l=2u ng=4 as=3.4p ad=3.4p ps=44u pd=44u
XMpt ptail bias vss vss sg13_hv_nmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u    ; 50 uA
XRpa vdd pa vss rppd w=1u l=61.6u b=0    ; 16 kohm, 0.4 V drop
XRpb vdd pb vss rppd w=1u l=61.6u b=0
XCpa pa vss cap_cmim w=8u l=8u    ; 96 fF against kickback
XCpb pb vss cap_cmim w=8u l=8u

* Latch and outputs
* out is high when fp is above fn. The preamp inverts, so its p side drives the
* latch's n input.
Xlatch pb pa strobe out valid vdd vss dcd_latch

.ends dcd_detector

* Chop to vcc levels, both polarities
.subckt dcd_shift in out outb vcc vdd vss
XMip inb in vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMin inb in vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMna set in vss vss sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMnb rst inb vss vss sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMpa set rst vcc vcc sg13_hv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMpb rst set vcc vcc sg13_hv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMop out set vcc vcc sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMon out set vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMbp outb out vcc vcc sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMbn outb out vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends dcd_shift

* Clocked comparator: StrongARM latch, hold and drivers
.subckt dcd_latch inp inn strobe out valid vdd vss
* strobe driver
* The latch drives its own strobe gates through Rd, so that no placed logic cell
* sharpens the edge. A sharp edge lifted o1 and o2 past the sg13_lv limit.
XMd1p strobeb strobe vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMd1n strobeb strobe vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u
XMd2p drive strobeb vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMd2n drive strobeb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XRd drive clock vss rppd w=0.5u l=9.6u b=0    ; 5 kohm

* tail
XMt tail clock vss vss sg13_lv_nmos w=4u l=0.13u as=0.68p ad=0.68p ps=8.68u pd=8.68u

* input pair and cross-coupled pairs
XM1 x1 inp tail vss sg13_lv_nmos w=8u l=0.5u ng=2 as=1.36p ad=1.36p ps=10.7u pd=10.7u
XM2 x2 inn tail vss sg13_lv_nmos w=8u l=0.5u ng=2 as=1.36p ad=1.36p ps=10.7u pd=10.7u
XM3 o1 o2 x1 vss sg13_lv_nmos w=2u l=0.13u as=0.34p ad=0.34p ps=4.34u pd=4.34u
XM4 o2 o1 x2 vss sg13_lv_nmos w=2u l=0.13u as=0.34p ad=0.34p ps=4.34u pd=4.34u
XM5 o1 o2 vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.34p ad=0.34p ps=4.34u pd=4.34u
XM6 o2 o1 vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.34p ad=0.34p ps=4.34u pd=4.34u
* reset
* The x nodes reset through M3 and M4 only. With their own reset pMOS they
* overshot to 1.71 V at the strobe's rising edge.
XMr1 o1 clock vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMr2 o2 clock vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* buffers, so that o1 and o2 see the same load whatever the held state
* They and the set nMOS are weak so that the keeper flips slowly. A faster flip
* pulled q or qb 80 mV below vss through the keeper's own gates.
XMb1p o1b o1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMb1n o1b o1 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMb2p o2b o2 vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMb2n o2b o2 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* hold: q rises when o1 falls
* A set nMOS pulls one side of a keeper down. Gated stacks here let their middle
* nodes float, and charge from the switching gates drove them 0.2 V past the rails.
XMs1 qb o1b vss vss sg13_lv_nmos w=0.4u l=0.13u as=0.14p ad=0.14p ps=1.48u pd=1.48u    ; overrides the keeper pMOS
XMs2 q o2b vss vss sg13_lv_nmos w=0.4u l=0.13u as=0.14p ad=0.14p ps=1.48u pd=1.48u
XMk1p q qb vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMk1n q qb vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u
XMk2p qb q vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMk2n qb q vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u

* waiting while o1b and o2b are both low
* o1b and o2b are never high together, so mid always has a path to a rail.
XMwa mid o1b vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMwb waiting o2b mid vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMwn1 waiting o1b vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMwn2 waiting o2b vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* drivers
XMqp qn q vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMqn qn q vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMop out qn vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMon out qn vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMvp valid waiting vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMvn valid waiting vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends dcd_latch
