* CMOS to CML converter

.subckt cmos2cml in inb outp outn bias vcas vcc vdd vss

* collector loads, 250 mV at 0.3 mA
XRp vcc outp vss rppd w=1u l=3u b=0
XRn vcc outn vss rppd w=1u l=3u b=0

* cascodes, base on the vcas line (about 0.67 vcc)
* The vcas port is an addition to the architecture's list. It must be a passive
* divider of vcc that stays up when the bias is disabled, because a line that
* rose toward vcc would lift the input pair's drains past 1.32 V.
XQp outn vcas ein vss npn13G2 Nx=1
XQn outp vcas einb vss npn13G2 Nx=1

* thin-oxide input pair, sources near 0.5 V
XMp ein in src vss sg13_lv_nmos w=32u l=0.13u ng=16 as=5.44p ad=5.44p ps=49.6u pd=49.6u
XMn einb inb src vss sg13_lv_nmos w=32u l=0.13u ng=16 as=5.44p ad=5.44p ps=49.6u pd=49.6u

* neutralising capacitors, about the pair's Cgd
* A rising gate starts below its device's threshold, so through Cgd it lifts the
* drain while the cascode cannot pull it down. The falling opposite gate cancels it.
XCnp ein inb cap_cmim w=2.6u l=2.6u
XCnn einb in cap_cmim w=2.6u l=2.6u

* tail sink, three bias units
XMt src bias vss vss sg13_hv_nmos w=16u l=1u m=3 as=5.44p ad=5.44p ps=32.7u pd=32.7u

* emitter bleeds
* About 10 uA always flows in each cascode, so that the emitter of the off side
* cannot float up toward vcas and put more than 1.32 V on the input pair.
XMbp ein vdd vss vss sg13_hv_nmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMbn einb vdd vss vss sg13_hv_nmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u

.ends cmos2cml
