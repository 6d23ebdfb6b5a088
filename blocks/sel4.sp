* 4:1 selector on four phases

.subckt sel4 d0 d1 d2 d3 ph0 ph90 ph180 ph270 y yb vdd gnd

* buffer the flop clocks locally
* The flops load only these inverters, so that ph90 and ph270 carry the same
* load as ph0 and ph180 and every window edge has the same delay.
XMck270a ck270n ph270 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
XMck270b ck270n ph270 gnd gnd sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMck270c ck270p ck270n vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
XMck270d ck270p ck270n gnd gnd sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
XMck90a ck90n ph90 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
XMck90b ck90n ph90 gnd gnd sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMck90c ck90p ck90n vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
XMck90d ck90p ck90n gnd gnd sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u

* capture all four inputs on ph270
* static master-slave flops, transmission gates and clocked feedback
* The flops are static because dynamic flops bootstrap their floating nodes
* well above vdd on each clock edge.
XMa0_1 d0 ck270n ma0 gnd sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMa0_2 d0 ck270p ma0 vdd sg13_lv_pmos w=0.8u l=0.13u as=0.24p ad=0.24p ps=2.2u pd=2.2u
XMa0_3 mba0 ma0 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
XMa0_4 mba0 ma0 gnd gnd sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMa0_5 fa0a ck270n vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u
XMa0_6 ma0 mba0 fa0a vdd sg13_lv_pmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u
XMa0_7 ma0 mba0 fa0b gnd sg13_lv_nmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u
XMa0_8 fa0b ck270p gnd gnd sg13_lv_nmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u
XMa0_9 mba0 ck270p sa0 gnd sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMa0_10 mba0 ck270n sa0 vdd sg13_lv_pmos w=0.8u l=0.13u as=0.24p ad=0.24p ps=2.2u pd=2.2u
XMa0_11 qa0 sa0 vdd vdd sg13_lv_pmos w=1.4u l=0.13u as=0.42p ad=0.42p ps=3.4u pd=3.4u
XMa0_12 qa0 sa0 gnd gnd sg13_lv_nmos w=0.7u l=0.13u as=0.21p ad=0.21p ps=2u pd=2u
XMa0_13 fa0c ck270p vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u
XMa0_14 sa0 qa0 fa0c vdd sg13_lv_pmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u
XMa0_15 sa0 qa0 fa0d gnd sg13_lv_nmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u
XMa0_16 fa0d ck270n gnd gnd sg13_lv_nmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u
XMa0_17 qna0 qa0 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
XMa0_18 qna0 qa0 gnd gnd sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u

XMa1_1 d1 ck270n ma1 gnd sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMa1_2 d1 ck270p ma1 vdd sg13_lv_pmos w=0.8u l=0.13u as=0.24p ad=0.24p ps=2.2u pd=2.2u
XMa1_3 mba1 ma1 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
XMa1_4 mba1 ma1 gnd gnd sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMa1_5 fa1a ck270n vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u
XMa1_6 ma1 mba1 fa1a vdd sg13_lv_pmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u
XMa1_7 ma1 mba1 fa1b gnd sg13_lv_nmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u
XMa1_8 fa1b ck270p gnd gnd sg13_lv_nmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u
XMa1_9 mba1 ck270p sa1 gnd sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMa1_10 mba1 ck270n sa1 vdd sg13_lv_pmos w=0.8u l=0.13u as=0.24p ad=0.24p ps=2.2u pd=2.2u
XMa1_11 qa1 sa1 vdd vdd sg13_lv_pmos w=1.4u l=0.13u as=0.42p ad=0.42p ps=3.4u pd=3.4u
XMa1_12 qa1 sa1 gnd gnd sg13_lv_nmos w=0.7u l=0.13u as=0.21p ad=0.21p ps=2u pd=2u
XMa1_13 fa1c ck270p vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u
XMa1_14 sa1 qa1 fa1c vdd sg13_lv_pmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u
XMa1_15 sa1 qa1 fa1d gnd sg13_lv_nmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u
XMa1_16 fa1d ck270n gnd gnd sg13_lv_nmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u
XMa1_17 qna1 qa1 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
XMa1_18 qna1 qa1 gnd gnd sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u

XMa2_1 d2 ck270n ma2 gnd sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMa2_2 d2 ck270p ma2 vdd sg13_lv_pmos w=0.8u l=0.13u as=0.24p ad=0.24p ps=2.2u pd=2.2u
XMa2_3 mba2 ma2 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
XMa2_4 mba2 ma2 gnd gnd sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMa2_5 fa2a ck270n vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u
XMa2_6 ma2 mba2 fa2a vdd sg13_lv_pmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u
XMa2_7 ma2 mba2 fa2b gnd sg13_lv_nmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u
XMa2_8 fa2b ck270p gnd gnd sg13_lv_nmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u
XMa2_9 mba2 ck270p sa2 gnd sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMa2_10 mba2 ck270n sa2 vdd sg13_lv_pmos w=0.8u l=0.13u as=0.24p ad=0.24p ps=2.2u pd=2.2u
XMa2_11 qa2 sa2 vdd vdd sg13_lv_pmos w=1.4u l=0.13u as=0.42p ad=0.42p ps=3.4u pd=3.4u
XMa2_12 qa2 sa2 gnd gnd sg13_lv_nmos w=0.7u l=0.13u as=0.21p ad=0.21p ps=2u pd=2u
XMa2_13 fa2c ck270p vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u
XMa2_14 sa2 qa2 fa2c vdd sg13_lv_pmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u
XMa2_15 sa2 qa2 fa2d gnd sg13_lv_nmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u
XMa2_16 fa2d ck270n gnd gnd sg13_lv_nmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u
XMa2_17 qna2 qa2 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
XMa2_18 qna2 qa2 gnd gnd sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u

XMa3_1 d3 ck270n ma3 gnd sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMa3_2 d3 ck270p ma3 vdd sg13_lv_pmos w=0.8u l=0.13u as=0.24p ad=0.24p ps=2.2u pd=2.2u
XMa3_3 mba3 ma3 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
XMa3_4 mba3 ma3 gnd gnd sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMa3_5 fa3a ck270n vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u
XMa3_6 ma3 mba3 fa3a vdd sg13_lv_pmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u
XMa3_7 ma3 mba3 fa3b gnd sg13_lv_nmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u
XMa3_8 fa3b ck270p gnd gnd sg13_lv_nmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u
XMa3_9 mba3 ck270p sa3 gnd sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMa3_10 mba3 ck270n sa3 vdd sg13_lv_pmos w=0.8u l=0.13u as=0.24p ad=0.24p ps=2.2u pd=2.2u
XMa3_11 qa3 sa3 vdd vdd sg13_lv_pmos w=1.4u l=0.13u as=0.42p ad=0.42p ps=3.4u pd=3.4u
XMa3_12 qa3 sa3 gnd gnd sg13_lv_nmos w=0.7u l=0.13u as=0.21p ad=0.21p ps=2u pd=2u
XMa3_13 fa3c ck270p vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u
XMa3_14 sa3 qa3 fa3c vdd sg13_lv_pmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u
XMa3_15 sa3 qa3 fa3d gnd sg13_lv_nmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u
XMa3_16 fa3d ck270n gnd gnd sg13_lv_nmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u
XMa3_17 qna3 qa3 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
XMa3_18 qna3 qa3 gnd gnd sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u

* capture d2 and d3 again on ph90
* Windows 2 and 3 start after ph270 has already reloaded the first flops, so
* they read these second flops, which hold still from ph90 to the next ph90.
XMb2_1 qa2 ck90n mb2 gnd sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMb2_2 qa2 ck90p mb2 vdd sg13_lv_pmos w=0.8u l=0.13u as=0.24p ad=0.24p ps=2.2u pd=2.2u
XMb2_3 mbb2 mb2 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
XMb2_4 mbb2 mb2 gnd gnd sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMb2_5 fb2a ck90n vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u
XMb2_6 mb2 mbb2 fb2a vdd sg13_lv_pmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u
XMb2_7 mb2 mbb2 fb2b gnd sg13_lv_nmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u
XMb2_8 fb2b ck90p gnd gnd sg13_lv_nmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u
XMb2_9 mbb2 ck90p sb2 gnd sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMb2_10 mbb2 ck90n sb2 vdd sg13_lv_pmos w=0.8u l=0.13u as=0.24p ad=0.24p ps=2.2u pd=2.2u
XMb2_11 qb2 sb2 vdd vdd sg13_lv_pmos w=1.4u l=0.13u as=0.42p ad=0.42p ps=3.4u pd=3.4u
XMb2_12 qb2 sb2 gnd gnd sg13_lv_nmos w=0.7u l=0.13u as=0.21p ad=0.21p ps=2u pd=2u
XMb2_13 fb2c ck90p vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u
XMb2_14 sb2 qb2 fb2c vdd sg13_lv_pmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u
XMb2_15 sb2 qb2 fb2d gnd sg13_lv_nmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u
XMb2_16 fb2d ck90n gnd gnd sg13_lv_nmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u
XMb2_17 qnb2 qb2 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
XMb2_18 qnb2 qb2 gnd gnd sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u

XMb3_1 qa3 ck90n mb3 gnd sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMb3_2 qa3 ck90p mb3 vdd sg13_lv_pmos w=0.8u l=0.13u as=0.24p ad=0.24p ps=2.2u pd=2.2u
XMb3_3 mbb3 mb3 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
XMb3_4 mbb3 mb3 gnd gnd sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMb3_5 fb3a ck90n vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u
XMb3_6 mb3 mbb3 fb3a vdd sg13_lv_pmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u
XMb3_7 mb3 mbb3 fb3b gnd sg13_lv_nmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u
XMb3_8 fb3b ck90p gnd gnd sg13_lv_nmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u
XMb3_9 mbb3 ck90p sb3 gnd sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMb3_10 mbb3 ck90n sb3 vdd sg13_lv_pmos w=0.8u l=0.13u as=0.24p ad=0.24p ps=2.2u pd=2.2u
XMb3_11 qb3 sb3 vdd vdd sg13_lv_pmos w=1.4u l=0.13u as=0.42p ad=0.42p ps=3.4u pd=3.4u
XMb3_12 qb3 sb3 gnd gnd sg13_lv_nmos w=0.7u l=0.13u as=0.21p ad=0.21p ps=2u pd=2u
XMb3_13 fb3c ck90p vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u
XMb3_14 sb3 qb3 fb3c vdd sg13_lv_pmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u
XMb3_15 sb3 qb3 fb3d gnd sg13_lv_nmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u
XMb3_16 fb3d ck90n gnd gnd sg13_lv_nmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u
XMb3_17 qnb3 qb3 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
XMb3_18 qnb3 qb3 gnd gnd sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u

* invert the phases locally
* Each window ends one inverter delay after the next phase rises, so adjacent
* windows overlap slightly and y never sees a gap between them.
XMiph0p nph0 ph0 vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
XMiph0n nph0 ph0 gnd gnd sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
XMiph90p nph90 ph90 vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
XMiph90n nph90 ph90 gnd gnd sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
XMiph180p nph180 ph180 vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
XMiph180n nph180 ph180 gnd gnd sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
XMiph270p nph270 ph270 vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
XMiph270n nph270 ph270 gnd gnd sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u

* window gates, ph(90k) high and the next phase low
* The phases sit at the output end of each stack because they switch last.
XMwt0p1 wt0 qa0 vdd vdd sg13_lv_pmos w=1.5u l=0.13u as=0.45p ad=0.45p ps=3.6u pd=3.6u
XMwt0p2 wt0 ph0 vdd vdd sg13_lv_pmos w=1.5u l=0.13u as=0.45p ad=0.45p ps=3.6u pd=3.6u
XMwt0p3 wt0 nph90 vdd vdd sg13_lv_pmos w=1.5u l=0.13u as=0.45p ad=0.45p ps=3.6u pd=3.6u
XMwt0n1 wt0 ph0 wt0a gnd sg13_lv_nmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
XMwt0n2 wt0a nph90 wt0b gnd sg13_lv_nmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
XMwt0n3 wt0b qa0 gnd gnd sg13_lv_nmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
XMwc0p1 wc0 qna0 vdd vdd sg13_lv_pmos w=1.5u l=0.13u as=0.45p ad=0.45p ps=3.6u pd=3.6u
XMwc0p2 wc0 ph0 vdd vdd sg13_lv_pmos w=1.5u l=0.13u as=0.45p ad=0.45p ps=3.6u pd=3.6u
XMwc0p3 wc0 nph90 vdd vdd sg13_lv_pmos w=1.5u l=0.13u as=0.45p ad=0.45p ps=3.6u pd=3.6u
XMwc0n1 wc0 ph0 wc0a gnd sg13_lv_nmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
XMwc0n2 wc0a nph90 wc0b gnd sg13_lv_nmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
XMwc0n3 wc0b qna0 gnd gnd sg13_lv_nmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u

XMwt1p1 wt1 qa1 vdd vdd sg13_lv_pmos w=1.5u l=0.13u as=0.45p ad=0.45p ps=3.6u pd=3.6u
XMwt1p2 wt1 ph90 vdd vdd sg13_lv_pmos w=1.5u l=0.13u as=0.45p ad=0.45p ps=3.6u pd=3.6u
XMwt1p3 wt1 nph180 vdd vdd sg13_lv_pmos w=1.5u l=0.13u as=0.45p ad=0.45p ps=3.6u pd=3.6u
XMwt1n1 wt1 ph90 wt1a gnd sg13_lv_nmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
XMwt1n2 wt1a nph180 wt1b gnd sg13_lv_nmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
XMwt1n3 wt1b qa1 gnd gnd sg13_lv_nmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
XMwc1p1 wc1 qna1 vdd vdd sg13_lv_pmos w=1.5u l=0.13u as=0.45p ad=0.45p ps=3.6u pd=3.6u
XMwc1p2 wc1 ph90 vdd vdd sg13_lv_pmos w=1.5u l=0.13u as=0.45p ad=0.45p ps=3.6u pd=3.6u
XMwc1p3 wc1 nph180 vdd vdd sg13_lv_pmos w=1.5u l=0.13u as=0.45p ad=0.45p ps=3.6u pd=3.6u
XMwc1n1 wc1 ph90 wc1a gnd sg13_lv_nmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
XMwc1n2 wc1a nph180 wc1b gnd sg13_lv_nmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
XMwc1n3 wc1b qna1 gnd gnd sg13_lv_nmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u

XMwt2p1 wt2 qb2 vdd vdd sg13_lv_pmos w=1.5u l=0.13u as=0.45p ad=0.45p ps=3.6u pd=3.6u
XMwt2p2 wt2 ph180 vdd vdd sg13_lv_pmos w=1.5u l=0.13u as=0.45p ad=0.45p ps=3.6u pd=3.6u
XMwt2p3 wt2 nph270 vdd vdd sg13_lv_pmos w=1.5u l=0.13u as=0.45p ad=0.45p ps=3.6u pd=3.6u
XMwt2n1 wt2 ph180 wt2a gnd sg13_lv_nmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
XMwt2n2 wt2a nph270 wt2b gnd sg13_lv_nmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
XMwt2n3 wt2b qb2 gnd gnd sg13_lv_nmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
XMwc2p1 wc2 qnb2 vdd vdd sg13_lv_pmos w=1.5u l=0.13u as=0.45p ad=0.45p ps=3.6u pd=3.6u
XMwc2p2 wc2 ph180 vdd vdd sg13_lv_pmos w=1.5u l=0.13u as=0.45p ad=0.45p ps=3.6u pd=3.6u
XMwc2p3 wc2 nph270 vdd vdd sg13_lv_pmos w=1.5u l=0.13u as=0.45p ad=0.45p ps=3.6u pd=3.6u
XMwc2n1 wc2 ph180 wc2a gnd sg13_lv_nmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
XMwc2n2 wc2a nph270 wc2b gnd sg13_lv_nmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
XMwc2n3 wc2b qnb2 gnd gnd sg13_lv_nmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u

XMwt3p1 wt3 qb3 vdd vdd sg13_lv_pmos w=1.5u l=0.13u as=0.45p ad=0.45p ps=3.6u pd=3.6u
XMwt3p2 wt3 ph270 vdd vdd sg13_lv_pmos w=1.5u l=0.13u as=0.45p ad=0.45p ps=3.6u pd=3.6u
XMwt3p3 wt3 nph0 vdd vdd sg13_lv_pmos w=1.5u l=0.13u as=0.45p ad=0.45p ps=3.6u pd=3.6u
XMwt3n1 wt3 ph270 wt3a gnd sg13_lv_nmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
XMwt3n2 wt3a nph0 wt3b gnd sg13_lv_nmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
XMwt3n3 wt3b qb3 gnd gnd sg13_lv_nmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
XMwc3p1 wc3 qnb3 vdd vdd sg13_lv_pmos w=1.5u l=0.13u as=0.45p ad=0.45p ps=3.6u pd=3.6u
XMwc3p2 wc3 ph270 vdd vdd sg13_lv_pmos w=1.5u l=0.13u as=0.45p ad=0.45p ps=3.6u pd=3.6u
XMwc3p3 wc3 nph0 vdd vdd sg13_lv_pmos w=1.5u l=0.13u as=0.45p ad=0.45p ps=3.6u pd=3.6u
XMwc3n1 wc3 ph270 wc3a gnd sg13_lv_nmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
XMwc3n2 wc3a nph0 wc3b gnd sg13_lv_nmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
XMwc3n3 wc3b qnb3 gnd gnd sg13_lv_nmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u

* output NAND4s, each into a 32 um cmos2cml input gate
XMotp0 y wt0 vdd vdd sg13_lv_pmos w=6u l=0.13u as=1.8p ad=1.8p ps=12.6u pd=12.6u
XMotp1 y wt1 vdd vdd sg13_lv_pmos w=6u l=0.13u as=1.8p ad=1.8p ps=12.6u pd=12.6u
XMotp2 y wt2 vdd vdd sg13_lv_pmos w=6u l=0.13u as=1.8p ad=1.8p ps=12.6u pd=12.6u
XMotp3 y wt3 vdd vdd sg13_lv_pmos w=6u l=0.13u as=1.8p ad=1.8p ps=12.6u pd=12.6u
XMotn0 y wt0 ota gnd sg13_lv_nmos w=10u l=0.13u as=3p ad=3p ps=20.6u pd=20.6u
XMotn1 ota wt1 otb gnd sg13_lv_nmos w=10u l=0.13u as=3p ad=3p ps=20.6u pd=20.6u
XMotn2 otb wt2 otc gnd sg13_lv_nmos w=10u l=0.13u as=3p ad=3p ps=20.6u pd=20.6u
XMotn3 otc wt3 gnd gnd sg13_lv_nmos w=10u l=0.13u as=3p ad=3p ps=20.6u pd=20.6u

XMocp0 yb wc0 vdd vdd sg13_lv_pmos w=6u l=0.13u as=1.8p ad=1.8p ps=12.6u pd=12.6u
XMocp1 yb wc1 vdd vdd sg13_lv_pmos w=6u l=0.13u as=1.8p ad=1.8p ps=12.6u pd=12.6u
XMocp2 yb wc2 vdd vdd sg13_lv_pmos w=6u l=0.13u as=1.8p ad=1.8p ps=12.6u pd=12.6u
XMocp3 yb wc3 vdd vdd sg13_lv_pmos w=6u l=0.13u as=1.8p ad=1.8p ps=12.6u pd=12.6u
XMocn0 yb wc0 oca gnd sg13_lv_nmos w=10u l=0.13u as=3p ad=3p ps=20.6u pd=20.6u
XMocn1 oca wc1 ocb gnd sg13_lv_nmos w=10u l=0.13u as=3p ad=3p ps=20.6u pd=20.6u
XMocn2 ocb wc2 occ gnd sg13_lv_nmos w=10u l=0.13u as=3p ad=3p ps=20.6u pd=20.6u
XMocn3 occ wc3 gnd gnd sg13_lv_nmos w=10u l=0.13u as=3p ad=3p ps=20.6u pd=20.6u

.ends sel4
