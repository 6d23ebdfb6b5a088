* Duty-cycle corrector

.subckt dcc inp inn outp outn code5 code4 code3 code2 code1 code0 bias vcc vdd vss
.param iunitw=1u iunitl=2u cload=10u

* Input followers
* The pair takes its input one Vbe down, so the DAC's drop on the loads never pushes
* the pair's base-collector junction forward. Driven straight from data levels it
* reached 0.34 V of Vbc at code -32.
XQfp vcc inp basep vss npn13G2 Nx=1
XQfn vcc inn basen vss npn13G2 Nx=1
XMfp basep bias vss vss sg13_hv_nmos w=16u l=1u ng=1 m=2 as=5.44p ad=5.44p ps=32.68u pd=32.68u
XMfn basen bias vss vss sg13_hv_nmos w=16u l=1u ng=1 m=2 as=5.44p ad=5.44p ps=32.68u pd=32.68u

* Collector loads, 220 ohm at the 1.5 mA tail
* The edge shaping below leaves 0.21 to 0.28 V of single-ended swing at 5 GHz.
XRp vcc outp vss rppd w=3u l=2.27u b=0
XRn vcc outn vss rppd w=3u l=2.27u b=0

* Edge shaping
* The loads are slowed to a near-sine edge, so that a DAC step of a few mV moves
* the crossing by 0.25 ps.
XCp outp vss cap_cmim w={cload} l={cload}
XCn outn vss cap_cmim w={cload} l={cload}

* Input pair under cascodes
* The followers put the pair's emitters two Vbe below vcc, so a bare pair saw 1.68 V
* (typ) to 1.81 V (slow_cold) of Vce. The cascodes hold its collectors near vcc - 1.0 V.
XQ1 cascn basep tail vss npn13G2 Nx=2
XQ2 cascp basen tail vss npn13G2 Nx=2
XQc1 outn cbase cascn vss npn13G2 Nx=2
XQc2 outp cbase cascp vss npn13G2 Nx=2
XMt tail bias vss vss sg13_hv_nmos w=16u l=1u ng=1 m=15 as=5.44p ad=5.44p ps=32.68u pd=32.68u

* Cascode base, one bias unit through 1.5 kohm
* Both follow rppd, so the base sits 0.15 V below vcc at every corner. The cap ties it
* to vcc so that it moves with the loads.
XRcb vcc cbase vss rppd w=1u l=5.5u b=0
XMcb cbase bias vss vss sg13_hv_nmos w=16u l=1u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u
XCcb cbase vcc cap_cmim w=20u l=20u

* Code buffers
* The steering switches' gate-drain capacitance carries the 5 GHz swing onto the gate
* lines. Minimum inverters on every bit let bit 5's lines overshoot the rails by 40 mV,
* and the inverters saw 1.34 V at fast_cold. Each buffer therefore has two inverter units
* per DAC unit, which holds every line within 3 mV of its rail. The DAC's step and code
* 0 stay within 0.02% of the period, and the swing grows by 2%.
XIb0 code0 c0 cb0 vdd vss dcc_inv_pair units=2
XIb1 code1 c1 cb1 vdd vss dcc_inv_pair units=4
XIb2 code2 c2 cb2 vdd vss dcc_inv_pair units=8
XIb3 code3 c3 cb3 vdd vss dcc_inv_pair units=16
XIb4 code4 c4 cb4 vdd vss dcc_inv_pair units=32
XIb5 code5 c5 cb5 vdd vss dcc_inv_pair units=64

* DAC reference
* The DAC units are 1u/2u, so they take their gate from 18 of their own kind carrying one
* bias unit. Mirrored straight from the 16u/1u bias line, their ratio moved by a third
* between typ and slow_cold.
XMrefs refsink bias vss vss sg13_hv_nmos w=16u l=1u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u
XMrefp refsink refsink vcc vcc sg13_hv_pmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMrefm dacbias refsink vcc vcc sg13_hv_pmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMrefd dacbias dacbias vss vss sg13_hv_nmos w={iunitw} l={iunitl} ng=1 m=18 as=0.5p ad=0.5p ps=3u pd=3u

* Offset DAC
* Each bit steers 2^k unit currents into the outn load when set, or into the outp load
* when clear. The sign bit steers the other way, and one fixed unit on outp cancels the
* odd remainder, so the differential current is exactly 2*code units.
XD0 outn outp c0 cb0 dacbias vss dcc_dac_cell m=1 width={iunitw} length={iunitl}
XD1 outn outp c1 cb1 dacbias vss dcc_dac_cell m=2 width={iunitw} length={iunitl}
XD2 outn outp c2 cb2 dacbias vss dcc_dac_cell m=4 width={iunitw} length={iunitl}
XD3 outn outp c3 cb3 dacbias vss dcc_dac_cell m=8 width={iunitw} length={iunitl}
XD4 outn outp c4 cb4 dacbias vss dcc_dac_cell m=16 width={iunitw} length={iunitl}
XD5 outp outn c5 cb5 dacbias vss dcc_dac_cell m=32 width={iunitw} length={iunitl}
XMfix outp dacbias vss vss sg13_hv_nmos w={iunitw} l={iunitl} ng=1 as=0.5p ad=0.5p ps=3u pd=3u

* Centring current
* Eight units on outn move code 0 up by four LSB, because the buffer alone gives 49%
* for a 50% input at every corner and the range would otherwise be lopsided.
XMcentre outn dacbias vss vss sg13_hv_nmos w={iunitw} l={iunitl} ng=1 m=8 as=0.5p ad=0.5p ps=3u pd=3u
.ends dcc

* Complementary code pair on vdd
.subckt dcc_inv_pair in out outb vdd vss units=1
XMpb outb in vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m={units} as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMnb outb in vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m={units} as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMp out outb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m={units} as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMn out outb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m={units} as=0.17p ad=0.17p ps=1.68u pd=1.68u
.ends dcc_inv_pair

* One DAC unit: sink and steering pair, thick oxide because the drains sit near vcc
.subckt dcc_dac_cell set clear on off bias vss width=1u length=2u
XMs source bias vss vss sg13_hv_nmos w={width} l={length} ng=1 as=0.5p ad=0.5p ps=3u pd=3u
XMon set on source vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMoff clear off source vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends dcc_dac_cell
