* Impedance calibration comparator

.subckt zcal rref code3 code2 code1 code0 extend1 extend0 strobe out valid bias vcc vdd vss

* Code level shifters
Xs3 code3 trim3 trimb3 vcc vdd vss zcal_shift
Xs2 code2 trim2 trimb2 vcc vdd vss zcal_shift
Xs1 code1 trim1 trimb1 vcc vdd vss zcal_shift
Xs0 code0 trim0 trimb0 vcc vdd vss zcal_shift
Xse1 extend1 ext1 extb1 vcc vdd vss zcal_shift
Xse0 extend0 ext0 extb0 vcc vdd vss zcal_shift

* Replica fixed part
* The replica is one side of the termination at 1/10 scale. 662 ohm is one LSB
* above a tenth of the termination's 63 ohm, because the extend1 leg below
* normally carries that LSB.
XRf vcc rep vss rppd w=2.4u l=5.86u b=0

* Replica binary legs
* Switch widths are a tenth of the termination's. Leg resistors are 0.8 um wide
* to stay above the kit's minimum, with lengths for ten times the leg's value.
XMs3 leg3 trim3 vcc vcc sg13_hv_pmos w=9.6u l=0.45u ng=2 as=1.92p ad=1.92p ps=9.6u pd=9.6u
XRl3 leg3 rep vss rppd w=0.8u l=4.36u b=0    ; 1490 ohm
XMs2 leg2 trim2 vcc vcc sg13_hv_pmos w=4.8u l=0.45u ng=1 as=0.96p ad=0.96p ps=5.6u pd=5.6u
XRl2 leg2 rep vss rppd w=0.8u l=8.97u b=0    ; 2980 ohm
XMs1 leg1 trim1 vcc vcc sg13_hv_pmos w=2.4u l=0.45u ng=1 as=0.48p ad=0.48p ps=3.2u pd=3.2u
XRl1 leg1 rep vss rppd w=0.8u l=18.16u b=0    ; 5950 ohm
XMs0 leg0 trim0 vcc vcc sg13_hv_pmos w=1.2u l=0.45u ng=1 as=0.24p ad=0.24p ps=2u pd=2u
XRl0 leg0 rep vss rppd w=0.8u l=34.83u b=0    ; 11.3 kohm

* Half-LSB leg, always on
* It makes the replica at code k read as the termination at k - 1/2, so the
* search, which keeps the highest code reading below the reference, ends on the
* code nearest 500 ohm rather than the one below it.
XMsh legh vss vcc vcc sg13_hv_pmos w=0.6u l=0.45u ng=1 as=0.12p ad=0.12p ps=1.4u pd=1.4u
XRlh legh rep vss rppd w=0.8u l=69.93u b=0

* End-code legs
* extend0 switches one more LSB in below code 0, and extend1 takes one out above
* code 15, for the logic's end-code check.
XMsl legl extb0 vcc vcc sg13_hv_pmos w=1.2u l=0.45u ng=1 as=0.24p ad=0.24p ps=2u pd=2u
XRll legl rep vss rppd w=0.8u l=34.83u b=0
XMsu legu ext1 vcc vcc sg13_hv_pmos w=1.2u l=0.45u ng=1 as=0.24p ad=0.24p ps=2u pd=2u
XRlu legu rep vss rppd w=0.8u l=34.83u b=0

* Series resistor, 5.6 kohm
* It sets about 0.38 mA through the replica and the reference.
XRs rep rref vss rppd w=1u l=21.4u b=0

* Sum network
* sense = (rep + rref) / 2.5 and ref = vcc / 2.5, so sense - ref has the sign of
* the reference drop less the replica drop, whatever the series resistor and the
* supply. The 100 kohm legs to vss keep both near 1 V for the preamp. Rc
* returns the current that the sense leg takes to vss, so the replica and the
* reference carry the same current.
XRa1 rep sense vss rppd w=2u l=385.5u b=0    ; 50 kohm, wide for matching
XRa2 rref sense vss rppd w=2u l=385.5u b=0
XRag sense vss vss rppd w=2u l=771u b=0      ; 100 kohm
XRb1 vcc ref vss rppd w=2u l=385.5u b=0
XRb2 ref vss vss rppd w=2u l=385.5u b=0
XRbg ref vss vss rppd w=2u l=771u b=0
XRc vcc rref vss rppd w=1u l=893.5u b=0      ; 231 kohm

* Preamp, gain about 4.5
* Large input devices, because the kit gives npn13G2 a 10% area mismatch per
* device, which would leave an HBT pair with several mV of offset. The pair is
* sg13_hv, because sense rises to about 2 vcc / 2.5 (2.1 V at fast_cold) when
* rref is open. It is wide and short to keep at least the gain of the sg13_lv
* pair it replaced, and its tail sits at 0.16 V at slow_cold.
XMa pa sense ptail vss sg13_hv_nmos w=80u l=1u ng=8 as=13.6p ad=13.6p ps=82.7u pd=82.7u
XMb pb ref ptail vss sg13_hv_nmos w=80u l=1u ng=8 as=13.6p ad=13.6p ps=82.7u pd=82.7u
XMpt ptail bias vss vss sg13_hv_nmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u    ; 50 uA
XRpa vdd pa vss rppd w=1u l=46.2u b=0    ; 12 kohm
XRpb vdd pb vss rppd w=1u l=46.2u b=0

* Kickback caps
* The latch's input pair kicks the preamp outputs by about 0.25 V at every strobe,
* and the preamp's own gate-drain capacitance carried that into sense and ref.
XCpa pa vss cap_cmim w=8u l=8u    ; 96 fF
XCpb pb vss cap_cmim w=8u l=8u

* Latch and outputs
* out is high when the replica reads above the reference.
Xlatch pa pb strobe out valid vdd vss zcal_latch

.ends zcal

* Trim bit to vcc levels, both polarities
.subckt zcal_shift in out outb vcc vdd vss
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
.ends zcal_shift

* Clocked comparator: StrongARM latch, hold and drivers
* strobe high evaluates. out is high when inp was above inn at the rising edge.
.subckt zcal_latch inp inn strobe out valid vdd vss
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
.ends zcal_latch
