* Bias generator

* Extra ports: enh is en shifted to vcc levels (vcc when enabled, vss when disabled), for
* sg13_hv pMOS switches. cmos2cml_vcas is the cmos2cml cascode base, 0.74 to 0.83 V below
* vcc over the corners (about 2/3 of vcc).
.subckt bias en bias vcas vcc vdd vss enh cmos2cml_vcas

* Enable inverter
XMeninvp enb en vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMeninvn enb en vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Level shift to vcc
* The pull-up is 250 kohm, so the disabled state costs 10 uA from vcc.
XRenh vcc enh vss rppd w=0.5u l=480u b=0
XMenh enh enb vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Current-mode bandgap core
* Each branch carries Vbe/R1 + Vt*ln(8)/R0, about 14 uA, with R1/R0 set for a flat current
* from -40 to 125 C. Long devices keep the mirror and pair offsets small.
XP1 na pg vdd vdd sg13_lv_pmos w=8u l=2u ng=2 as=1.36p ad=1.36p ps=10.72u pd=10.72u
XP2 nb pg vdd vdd sg13_lv_pmos w=8u l=2u ng=2 as=1.36p ad=1.36p ps=10.72u pd=10.72u
XQ1 na na vss vss npn13G2 Nx=1
XQ2 nc nc vss vss npn13G2 Nx=8
XR0 nb nc vss rppd w=1u l=41u b=0
XR1a na vss vss rppd w=1u l=290u b=0
XR1b nb vss vss rppd w=1u l=290u b=0

* Error amplifier
XMa1 ota1 nb tail vss sg13_lv_nmos w=4u l=1u ng=1 as=0.68p ad=0.68p ps=8.68u pd=8.68u
XMa2 pg na tail vss sg13_lv_nmos w=4u l=1u ng=1 as=0.68p ad=0.68p ps=8.68u pd=8.68u
XMa3 ota1 ota1 vdd vdd sg13_lv_pmos w=4u l=1u ng=1 as=0.68p ad=0.68p ps=8.68u pd=8.68u
XMa4 pg ota1 vdd vdd sg13_lv_pmos w=4u l=1u ng=1 as=0.68p ad=0.68p ps=8.68u pd=8.68u
XMtail tail ntail vss vss sg13_lv_nmos w=4u l=2u ng=1 as=0.68p ad=0.68p ps=8.68u pd=8.68u
XCcomp pg vdd cap_cmim w=30u l=30u

* Amplifier tail bias from the core
XP4 ntail pg vdd vdd sg13_lv_pmos w=8u l=2u ng=2 as=1.36p ad=1.36p ps=10.72u pd=10.72u
XMnt ntail ntail vss vss sg13_lv_nmos w=4u l=2u ng=1 as=0.68p ad=0.68p ps=8.68u pd=8.68u
* The enb edge couples into the idle ntail and kick nodes, and 150 fF on each holds them
* above vss. Without it ntail reached 1.34 V below vdd at fast_cold.
XCntail ntail vss cap_cmim w=10u l=10u

* Start-up
* A weak pull-up holds kick high while na is low, and kick pulls pg down until the core
* conducts. When disabled, Msd holds kick low against the pull-up. The pull-up gate sits
* on vss, because on enb its long gate coupled the enable edge into kick (0.46 V below vss).
XMsw kick vss vdd vdd sg13_lv_pmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMsk kick na vss vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.34p ad=0.34p ps=4.34u pd=4.34u
XMsd kick enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XCkick kick vss cap_cmim w=10u l=10u
XMss pg kick vss vss sg13_lv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* Power-down
XMoffpg pg en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMofftl ntail enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* Transfer to the vcc side
* The hv diode runs at a seventh of the unit density, so its drain stays low enough for the
* lv pMOS above it at slow_cold.
XP3 nd pg vdd vdd sg13_lv_pmos w=8u l=2u ng=2 as=1.36p ad=1.36p ps=10.72u pd=10.72u
XMnd nd nd vss vss sg13_hv_nmos w=16u l=1u ng=2 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMns npd nd vss vss sg13_hv_nmos w=16u l=1u ng=2 m=7 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMoffnd nd enb vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* vcc mirror and bias line diode
XMpd npd npd vcc vcc sg13_hv_pmos w=20u l=1u ng=2 as=4.25p ad=4.25p ps=24.68u pd=24.68u
XMpb bias npd vcc vcc sg13_hv_pmos w=20u l=1u ng=2 m=2 as=4.25p ad=4.25p ps=24.68u pd=24.68u
XMbd bias bias vss vss sg13_hv_nmos w=16u l=1u ng=1 m=2 as=5.44p ad=5.44p ps=32.68u pd=32.68u
XMoffb bias enb vss vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMoffpd npd enh vcc vcc sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Bias line decoupling
XCbias bias vss cap_cmim w=100u l=100u

* vcas replica
* A unit sink through 3.7 kohm gives vcc - 0.37 V. Both currents come from rppd ratios,
* so the drop holds over the rppd corners.
XRrep vcc nr vss rppd w=1u l=14u b=0
XMr1 vin vin nr nr sg13_hv_pmos w=20u l=0.5u ng=2 as=4.25p ad=4.25p ps=24.68u pd=24.68u
XMrs vin bias vss vss sg13_hv_nmos w=16u l=1u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u

* vcas flipped follower
* M1 matches the replica device, so vcas sits at nr. M2 supplies the cascode base current.
XMf1 nx vin vcas vcas sg13_hv_pmos w=20u l=0.5u ng=2 as=4.25p ad=4.25p ps=24.68u pd=24.68u
XMfs nx bias vss vss sg13_hv_nmos w=16u l=1u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u
XMf2 vcas nx vcc vcc sg13_hv_pmos w=40u l=0.5u ng=4 as=8.5p ad=8.5p ps=48.68u pd=48.68u
* Decouple to vcc, so that the line follows vcc bounce as the replica does
XCvcas vcas vcc cap_cmim w=60u l=60u
XMoffx nx enh vcc vcc sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMoffv vcas enh vcc vcc sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* cmos2cml cascode line, same replica and follower with a 7.3 kohm drop
* The line sits 0.67 to 0.73 V below vcc. Lower, the off-side cascode, which carries
* only its emitter bleed, saw more than 1.6 V of Vce at the cold corners.
* The follower and its replica keep their wells on vcc.
XRrep2 vcc nr2 vss rppd w=1u l=28u b=0
XMr2 vin2 vin2 nr2 vcc sg13_hv_pmos w=20u l=0.5u ng=2 as=4.25p ad=4.25p ps=24.68u pd=24.68u
XMrs2 vin2 bias vss vss sg13_hv_nmos w=16u l=1u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u
XMg1 nx2 vin2 cmos2cml_vcas vcc sg13_hv_pmos w=20u l=0.5u ng=2 as=4.25p ad=4.25p ps=24.68u pd=24.68u
XMgs nx2 bias vss vss sg13_hv_nmos w=16u l=1u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u
XMg2 cmos2cml_vcas nx2 vcc vcc sg13_hv_pmos w=20u l=0.5u ng=2 as=4.25p ad=4.25p ps=24.68u pd=24.68u
XCvcas2 cmos2cml_vcas vcc cap_cmim w=40u l=40u
XMoffx2 nx2 enh vcc vcc sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMoffi2 vin2 enh vcc vcc sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Disabled level of the cmos2cml line
* A 200 kohm divider holds the line at 0.72 vcc when the follower is off. Pulled to vss,
* the line left the cmos2cml cascodes with the whole of vcc across them in standby, and
* near vcc it would lift their emitters past 1.32 V on the thin-oxide input pair.
XRdiv1 vcc cmos2cml_vcas vss rppd w=0.5u l=108u b=0
XRdiv2 cmos2cml_vcas vss vss rppd w=0.5u l=277u b=0
.ends bias
