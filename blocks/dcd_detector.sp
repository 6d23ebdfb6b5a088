* Duty-cycle detector

.subckt dcd_detector ckp ckn chop strobe out valid bias vcc vdd vss

* Chop level shifter
Xshift chop chv chvb vcc vdd vss dcd_shift

* Limiter, 0.4 mA
* The detector averages a limited copy of the clock, so that its reading follows the
* crossings that the final stage sees. Averaging the clock lines themselves read the
* dcc's DC balance as well, which left 0.5 to 1% of duty error at the ends of its range.
XQ1 ln ckp le vss npn13G2 Nx=1
XQ2 lp ckn le vss npn13G2 Nx=1
XRlp lt lp vss rppd w=2u l=4.55u b=0    ; 625 ohm, 250 mV swing
XRln lt ln vss rppd w=2u l=4.55u b=0
XRshift vcc lt vss rppd w=4u l=13.58u b=0    ; 900 ohm, keeps Vce under 1.5 V
XMt le bias vss vss sg13_hv_nmos w=16u l=1u ng=2 m=4 as=2.72p ad=2.72p ps=17.4u pd=17.4u

* limiter to filter, wire load estimate of 30 um each
Cw_lp lp vss 5f
Cw_ln ln vss 5f

* Pre-filter and divider
* Each limiter output is scaled by 0.477 and filtered ahead of the chopper, so the
* switches pass a DC level and carry no DC current. The divider keeps the sg13_lv
* comparator inputs near 0.96 V, and under 1.26 V when the bias is off and the
* limiter's collectors sit at vcc.
XR1p lp ap vss rppd w=2u l=403.2u b=0    ; 52.3 kohm, wide for matching
XR2p ap vss vss rppd w=2u l=367.7u b=0    ; 47.7 kohm
XR1n ln an vss rppd w=2u l=403.2u b=0
XR2n an vss vss rppd w=2u l=367.7u b=0
XCap ap vss cap_cmim w=11.5u l=11.5u    ; 0.2 pF, tau 5 ns
XCan an vss cap_cmim w=11.5u l=11.5u

* Chopper
* chop low passes the ckp side to fp and chop high swaps the two sides, so the
* filtered difference changes sign with chop while the comparator's own offset
* keeps its sign. sg13_hv pMOS, because the divided level follows vcc in standby.
XMsa swp chv ap vcc sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMsb swn chv an vcc sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMsc swn chvb ap vcc sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMsd swp chvb an vcc sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* Filter after the chopper, tau 12 ns
XR3p swp fp vss rppd w=1u l=96u b=0    ; 25 kohm
XR3n swn fn vss rppd w=1u l=96u b=0
XCp fp vss cap_cmim w=17.9u l=17.9u    ; 0.48 pF
XCn fn vss cap_cmim w=17.9u l=17.9u

* Preamp, gain about 12
* It keeps the latch's kickback off the filter and divides the latch's offset, which
* alone spread the trip by 7 mV (sigma at the filter) over mismatch samples.
XMa pa fp ptail vss sg13_lv_nmos w=20u l=2u ng=2 as=1.7p ad=1.7p ps=22u pd=22u
XMb pb fn ptail vss sg13_lv_nmos w=20u l=2u ng=2 as=1.7p ad=1.7p ps=22u pd=22u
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
XMt tail strobe vss vss sg13_lv_nmos w=4u l=0.13u as=0.68p ad=0.68p ps=8.68u pd=8.68u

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
XMr1 o1 strobe vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMr2 o2 strobe vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* buffers, so that o1 and o2 see the same load whatever the held state
XMb1p o1b o1 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMb1n o1b o1 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMb2p o2b o2 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMb2n o2b o2 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* hold: q rises when o1 falls
* A set nMOS pulls one side of a keeper down. Gated stacks here let their middle
* nodes float, and charge from the switching gates drove them 0.2 V past the rails.
XMs1 qb o1b vss vss sg13_lv_nmos w=0.8u l=0.13u as=0.27p ad=0.27p ps=2.28u pd=2.28u    ; overrides the keeper pMOS
XMs2 q o2b vss vss sg13_lv_nmos w=0.8u l=0.13u as=0.27p ad=0.27p ps=2.28u pd=2.28u
XMk1p q qb vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMk1n q qb vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u
XMk2p qb q vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMk2n qb q vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u

* waiting while o1b and o2b are both low
* o1b and o2b are never high together, so mid always has a path to a rail.
XMwa mid o1b vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMwb waiting o2b mid vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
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
