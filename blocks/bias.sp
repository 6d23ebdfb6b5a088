* Bias generator

* Extra ports: rext is the pin of the external precision resistor. enh is en shifted to vcc
* levels (vcc when enabled, vss when disabled), for sg13_hv pMOS switches. cmos2cml_vcas and
* cmos2cml_vclamp are the cmos2cml cascode base and drain clamp gate. ffe_bias is the FFE sink
* gate, regulated by replica pairs on the three predriver outputs (pre_p to post_n).
.subckt bias en rext bias vcas vcc vdd vss enh cmos2cml_vcas cmos2cml_vclamp ffe_bias
+ pre_p pre_n main_p main_n post_p post_n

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
* A weak pull-up holds kick high until Qsk, a copy of Q2, carries the core's PTAT current,
* and kick pulls pg down until then. When disabled, Msd holds kick low against the pull-up.
* The pull-up gate sits on vss, because on enb its long gate coupled the enable edge into
* kick (0.46 V below vss). Sensing na with an nMOS left a second operating point, with the
* core's current in R1 alone and both HBTs off (na 0.39 V, vref 0.39 V at typ), because
* the nMOS held kick low from 0.39 V up. Qsk's current reaches kick through two mirrors,
* so it stays out of saturation. Pulling kick down directly, it saturated at 0.59 V of Vbc.
* Qsk sits on nc, one R0 drop below na, and Mk1 is wide. As a double Q1 on na, Qsk
* reached 0.37 V of Vbc at slow_cold, because the core's start-up overshoot pulled nsk
* down through a narrow Mk1.
XMsw kick vss vdd vdd sg13_lv_pmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u    ; 1.1 to 2.4 uA, under a third of Mk4's
XQsk nsk nc vss vss npn13G2 Nx=8
XMk1 nsk nsk vdd vdd sg13_lv_pmos w=16u l=1u ng=2 as=2.72p ad=2.72p ps=17.4u pd=17.4u
XMk2 nsm nsk vdd vdd sg13_lv_pmos w=16u l=1u ng=2 as=2.72p ad=2.72p ps=17.4u pd=17.4u
XMk3 nsm nsm vss vss sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMk4 kick nsm vss vss sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u    ; twice Qsk's current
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

* vcas replica of the pad's low level
* The low pad sits the absolute FFE current times the calibrated termination below vcc,
* a drop that follows neither rppd nor temperature. A unit sink through 4.0 kohm gives the
* same kind of drop, because the unit follows 1/rppd, and puts vcas 0.40 V below vcc.
XRrep vcc nr vss rppd w=1u l=15.2u b=0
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

* cmos2cml cascode line, same replica and follower with a 6.3 kohm drop
* The line sits about 0.6 V below vcc. Lower, the off-side cascode, which carries only
* its drain bleed, nears 1.6 V of Vce at fast_cold. The drain clamps, not this line,
* keep the thin-oxide drains down. The follower and its replica keep their wells on vcc.
XRrep2 vcc nr2 vss rppd w=1u l=24u b=0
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

* Reference voltage
* A copy of the core current into rppd gives 1.0 V, a fixed fraction of the bandgap
* voltage. It sits on vcc, because the pin's amplifier needs the headroom.
XMpv vref npd vcc vcc sg13_hv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XRv vref vss vss rppd w=0.5u l=92.2u b=0
XCvref vref vss cap_cmim w=20u l=20u

* Absolute unit, vref across rext
* The amplifier holds the pin at vref, so Mx carries vref/rext (100 uA with 10.0 kohm).
* Its tail comes from npd rather than the bias line, because the line settles about
* 100 ns after the core and the loop must be up before the clocks start.
XMpt ntd npd vcc vcc sg13_hv_pmos w=20u l=1u ng=2 as=4.25p ad=4.25p ps=24.68u pd=24.68u
XMtd ntd ntd vss vss sg13_hv_nmos w=20u l=1u ng=2 as=4.25p ad=4.25p ps=24.68u pd=24.68u
XMot otail ntd vss vss sg13_hv_nmos w=20u l=1u ng=2 as=4.25p ad=4.25p ps=24.68u pd=24.68u
XMo1 oa rext otail vss sg13_hv_nmos w=20u l=1u ng=2 as=4.25p ad=4.25p ps=24.68u pd=24.68u
XMo2 og vref otail vss sg13_hv_nmos w=20u l=1u ng=2 as=4.25p ad=4.25p ps=24.68u pd=24.68u
XMo3 oa oa vcc vcc sg13_hv_pmos w=20u l=1u ng=2 as=4.25p ad=4.25p ps=24.68u pd=24.68u
XMo4 og oa vcc vcc sg13_hv_pmos w=20u l=1u ng=2 as=4.25p ad=4.25p ps=24.68u pd=24.68u
* Mx and its copies are two devices per unit for a low saturation voltage, so the
* replica copies keep their current with 0.3 V of drain headroom at slow_cold.
XMx rext og vcc vcc sg13_hv_pmos w=80u l=2u ng=8 m=2 as=17p ad=17p ps=97.4u pd=97.4u
XRz og ncz vss rppd w=1u l=3.6u b=0
XCc ncz rext cap_cmim w=26u l=26u
XMoffog og enh vcc vcc sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMofftd ntd enb vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Unit-ready detector
* An eighth-unit copy of Mx into 100 kohm reaches about 1.3 V once the absolute unit flows,
* and hold falls when it passes the threshold of Mhold, at about half the unit. hold, not
* en, releases the replica loop and the follower's supply, because the unit starts 170 to
* 340 ns after en and the loop has nothing to regulate before it.
XMus usense og vcc vcc sg13_hv_pmos w=20u l=2u ng=2 as=4.25p ad=4.25p ps=24.68u pd=24.68u
XRus usense vss vss rppd w=0.5u l=200u b=0
XRhold vcc hold vss rppd w=0.5u l=480u b=0
XMhold hold usense vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMreadyp ready hold vcc vcc sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMreadyn ready hold vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Five copies of the absolute unit, three for the replicas and two for the fold
XMpr nfold og vcc vcc sg13_hv_pmos w=80u l=2u ng=8 m=10 as=17p ad=17p ps=97.4u pd=97.4u

* Replica segments
* Each is a tenth of an FFE segment: one emitter pair on a predriver's outputs over one
* sink unit, with the collectors joined under a cascode on vcas as the segments' are.
* The unit's drain sits where a segment's tail does, because 700 ohm takes off the pair's
* smaller Vbe at a tenth of the current. The loop then sets ffe_bias so that the unit
* carries exactly the absolute unit at the tail's own voltage. The FFE sinks are not
* saturated at the cold corners, so a plain mirror would lose up to 8%.
XQrpa nrc pre_p rta vss npn13G2 Nx=1
XQrna nrc pre_n rta vss npn13G2 Nx=1
XRda rta rsa vss rppd w=2u l=5u b=0
XMra rsa ffe_bias vss vss sg13_hv_nmos w=16u l=1u ng=2 as=2.72p ad=2.72p ps=17.4u pd=17.4u
XQrpb nrc main_p rtb vss npn13G2 Nx=1
XQrnb nrc main_n rtb vss npn13G2 Nx=1
XRdb rtb rsb vss rppd w=2u l=5u b=0
XMrb rsb ffe_bias vss vss sg13_hv_nmos w=16u l=1u ng=2 as=2.72p ad=2.72p ps=17.4u pd=17.4u
XQrpc nrc post_p rtc vss npn13G2 Nx=1
XQrnc nrc post_n rtc vss npn13G2 Nx=1
XRdc rtc rsc vss rppd w=2u l=5u b=0
XMrc rsc ffe_bias vss vss sg13_hv_nmos w=16u l=1u ng=2 as=2.72p ad=2.72p ps=17.4u pd=17.4u
XQrc nfold vcas nrc vss npn13G2 Nx=2

* Fold to the loop node
* Mcg is two copies of the vcas replica device at two units, so nfold sits at nr, where
* the pad's low level sits, and Qrc sees the Vbc of a segment's cascode at every supply.
* Mcg carries the two fold units less any replica current beyond three, and Mcs takes two
* absolute units back out of ncr. Mcs is mirrored from a copy of the fold branch, so that
* Mpa sees the drain voltage of Mpr and the fold units cancel. With one fold unit the
* start-up overshoot of the replicas cut Mcg off, and nfold fell 0.63 V below vcas.
* The 10 pF on ncr sets the loop's dominant pole.
XMcg ncr vin nfold nfold sg13_hv_pmos w=20u l=0.5u ng=2 m=2 as=4.25p ad=4.25p ps=24.68u pd=24.68u
XMpa nfa og vcc vcc sg13_hv_pmos w=80u l=2u ng=8 m=4 as=17p ad=17p ps=97.4u pd=97.4u
XMcga nda vin nfa nfa sg13_hv_pmos w=20u l=0.5u ng=2 m=2 as=4.25p ad=4.25p ps=24.68u pd=24.68u
XMda nda nda vss vss sg13_hv_nmos w=16u l=1u ng=1 m=2 as=5.44p ad=5.44p ps=32.68u pd=32.68u
XMcs ncr nda vss vss sg13_hv_nmos w=16u l=1u ng=1 m=2 as=5.44p ad=5.44p ps=32.68u pd=32.68u
XCcr ncr vss cap_cmim w=82u l=82u
XMoffcr ncr hold vss vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMofff nfold ready vcc vcc sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Replica collectors until ready
* The predriver outputs rise with the bias line until their follower sinks conduct, and
* the replica bases reached 0.36 V below vcc at slow_cold. A wide pMOS diode holds nrc
* about 0.55 V below vcc until ready. Switched to vcc, nrc left the replicas at 1.72 V
* of Vce as the loop released.
XMrcd nrcd nrcd vcc vcc sg13_hv_pmos w=40u l=0.45u ng=4 as=8.5p ad=8.5p ps=48.68u pd=48.68u
XMoffrc nrc ready nrcd vcc sg13_hv_pmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* FFE gate follower
* ncr rises when the replicas sink less than three absolute units, and the follower
* lifts ffe_bias. An HBT follower, because an sg13_hv nMOS there lost 0.3 V to body
* effect. Mls lifts the follower's base one Vsg above ncr, which sits under nfold.
* The base is fed from the collector through Rcb, so the collector never falls below the
* base, and it rises above it only by Mls's current times 500 ohm, under 0.3 V. A plain
* resistor to the supply left the collector at vcc with the emitter near vss after the
* release.
XMsfc nsfc hold vcc vcc sg13_hv_pmos w=20u l=0.45u ng=2 as=4.25p ad=4.25p ps=24.68u pd=24.68u    ; about 20 mV at 100 uA
XRfc nsfc nfc vss rppd w=1u l=3.8u b=0
XCfc nfc vss cap_cmim w=20u l=20u
XRcb nfc nfb vss rppd w=1u l=1.9u b=0
XMls vss ncr nfb nfb sg13_hv_pmos w=40u l=0.5u ng=4 as=8.5p ad=8.5p ps=48.68u pd=48.68u
XMofffb nfb hold vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* The follower drives ffe_bias directly at two units. An emitter resistor there put a pole
* near 15 MHz under the loop's crossover, and the start-up overshot by 90 mV at e_cold.
XQfb nfc nfb ffe_bias vss npn13G2 Nx=1
XMfbs ffe_bias bias vss vss sg13_hv_nmos w=16u l=1u ng=1 m=2 as=5.44p ad=5.44p ps=32.68u pd=32.68u
XCffe ffe_bias vss cap_cmim w=60u l=60u
XMoffffe ffe_bias hold vss vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* cmos2cml drain clamp gate
* 20 uA through a double-width copy of the clamp and 55 kohm puts each clamp's source
* at about 1.1 V above vss when it carries its 10 uA bleed, whatever vcc and temperature.
XMpc cmos2cml_vclamp npd vcc vcc sg13_hv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMcr cmos2cml_vclamp cmos2cml_vclamp nvx vss sg13_hv_nmos w=40u l=0.45u ng=4 as=8.5p ad=8.5p ps=48.68u pd=48.68u
XRx nvx vss vss rppd w=0.5u l=105u b=0
XCvclamp cmos2cml_vclamp vss cap_cmim w=20u l=20u
XMoffvc cmos2cml_vclamp enb vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends bias
