* CMOS to CML converter

.subckt cmos2cml in inb outp outn bias vcas vclamp vcc vdd vss

* collector loads, 250 mV at 0.3 mA
XRp vcc outp vss rppd w=1u l=3u b=0
XRn vcc outn vss rppd w=1u l=3u b=0

* cascodes, base on the vcas line (about 0.6 V below vcc)
* The line must be a passive divider of vcc while the bias is disabled, so that the
* cascodes never see the whole of vcc in standby.
XQp outn vcas cep vss npn13G2 Nx=1
XQn outp vcas cen vss npn13G2 Nx=1

* drain clamps under the cascodes
* The cascode emitters follow vcc, and at 125 C with vcc 2.625 V the off side reached
* 1.34 V on the thin-oxide drain. The clamp gate line sits a fixed height above vss, so
* each drain stays near 1.1 V at most with only its bleed flowing, whatever vcc does.
XMcp cep vclamp ein vss sg13_hv_nmos w=20u l=0.45u ng=2 as=4.25p ad=4.25p ps=24.68u pd=24.68u
XMcn cen vclamp einb vss sg13_hv_nmos w=20u l=0.45u ng=2 as=4.25p ad=4.25p ps=24.68u pd=24.68u

* thin-oxide input pair, sources near 0.5 V
XMp ein in src vss sg13_lv_nmos w=32u l=0.13u ng=16 as=5.44p ad=5.44p ps=49.6u pd=49.6u
XMn einb inb src vss sg13_lv_nmos w=32u l=0.13u ng=16 as=5.44p ad=5.44p ps=49.6u pd=49.6u

* neutralising capacitors, about the pair's Cgd
* A rising gate starts below its device's threshold, so through Cgd it lifts the
* drain while the clamp cannot pull it down. The falling opposite gate cancels it.
XCnp ein inb cap_cmim w=2.6u l=2.6u
XCnn einb in cap_cmim w=2.6u l=2.6u

* tail sink, three bias units
XMt src bias vss vss sg13_hv_nmos w=16u l=1u m=3 as=5.44p ad=5.44p ps=32.7u pd=32.7u

* drain bleeds
* About 10 uA always flows in each clamp and cascode, so that the off side's drain
* sits at the clamp's own level and cannot float up.
XMbp ein vdd vss vss sg13_hv_nmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMbn einb vdd vss vss sg13_hv_nmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* cascode emitter bleeds
* A few uA keep each emitter defined while its clamp is off, as in standby, so
* that it never floats between two off devices.
XMbcp cep vdd vss vss sg13_hv_nmos w=0.5u l=4u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMbcn cen vdd vss vss sg13_hv_nmos w=0.5u l=4u as=0.17p ad=0.17p ps=1.68u pd=1.68u

.ends cmos2cml
