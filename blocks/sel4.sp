* 4:1 selector on four phases

.subckt sel4 d0 d1 d2 d3 ph0 ph90 ph180 ph270 y yb vdd vss

* capture all four inputs on ph270
* Every latch is a transmission gate into a node held by a weak keeper, and
* every inverter is wider than its driver. No node floats between two off
* devices, and no gate edge outruns the inverter it drives, so the Miller
* kicks stay within a few tens of millivolts of the rails. The keeper must
* stay far weaker than the input gate, or the gate cannot write the latch.
XMmaster0_inn d0 ph90 master0 vss sg13_lv_nmos w=0.15u l=0.13u as=0.045p ad=0.045p ps=0.9u pd=0.9u $ smallest, least charge injection
XMmaster0_inp d0 ph270 master0 vdd sg13_lv_pmos w=0.15u l=0.13u as=0.045p ad=0.045p ps=0.9u pd=0.9u $ smallest, least charge injection
XMmaster0_keepp master0 master0_n vdd vdd sg13_lv_pmos w=0.15u l=0.6u as=0.045p ad=0.045p ps=0.9u pd=0.9u $ weak, so the gate writes over it
XMmaster0_keepn master0 master0_n vss vss sg13_lv_nmos w=0.15u l=0.6u as=0.045p ad=0.045p ps=0.9u pd=0.9u $ weak, so the gate writes over it
XMmaster0_invp master0_n master0 vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u $ wide, slows the storage node edge
XMmaster0_invn master0_n master0 vss vss sg13_lv_nmos w=1.2u l=0.13u as=0.36p ad=0.36p ps=3u pd=3u $ wide, slows the storage node edge
XMslave0_inn master0_n ph270 slave0 vss sg13_lv_nmos w=0.15u l=0.13u as=0.045p ad=0.045p ps=0.9u pd=0.9u $ smallest, least charge injection
XMslave0_inp master0_n ph90 slave0 vdd sg13_lv_pmos w=0.15u l=0.13u as=0.045p ad=0.045p ps=0.9u pd=0.9u $ smallest, least charge injection
XMslave0_keepp slave0 slave0_n vdd vdd sg13_lv_pmos w=0.15u l=0.6u as=0.045p ad=0.045p ps=0.9u pd=0.9u $ weak, so the gate writes over it
XMslave0_keepn slave0 slave0_n vss vss sg13_lv_nmos w=0.15u l=0.6u as=0.045p ad=0.045p ps=0.9u pd=0.9u $ weak, so the gate writes over it
XMslave0_invp slave0_n slave0 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u $ keeper and buffer only
XMslave0_invn slave0_n slave0 vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.18p ad=0.18p ps=1.8u pd=1.8u $ keeper and buffer only
XMslave0_bufp slave0_b slave0_n vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u $ twice its driver, small Miller kick
XMslave0_bufn slave0_b slave0_n vss vss sg13_lv_nmos w=1.2u l=0.13u as=0.36p ad=0.36p ps=3u pd=3u $ twice its driver, small Miller kick
XMslave0_outp slave0_nb slave0_b vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.2p ad=1.2p ps=8.6u pd=8.6u $ twice its driver, small Miller kick
XMslave0_outn slave0_nb slave0_b vss vss sg13_lv_nmos w=2.4u l=0.13u as=0.72p ad=0.72p ps=5.4u pd=5.4u $ twice its driver, small Miller kick

XMmaster1_inn d1 ph90 master1 vss sg13_lv_nmos w=0.15u l=0.13u as=0.045p ad=0.045p ps=0.9u pd=0.9u $ smallest, least charge injection
XMmaster1_inp d1 ph270 master1 vdd sg13_lv_pmos w=0.15u l=0.13u as=0.045p ad=0.045p ps=0.9u pd=0.9u $ smallest, least charge injection
XMmaster1_keepp master1 master1_n vdd vdd sg13_lv_pmos w=0.15u l=0.6u as=0.045p ad=0.045p ps=0.9u pd=0.9u $ weak, so the gate writes over it
XMmaster1_keepn master1 master1_n vss vss sg13_lv_nmos w=0.15u l=0.6u as=0.045p ad=0.045p ps=0.9u pd=0.9u $ weak, so the gate writes over it
XMmaster1_invp master1_n master1 vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u $ wide, slows the storage node edge
XMmaster1_invn master1_n master1 vss vss sg13_lv_nmos w=1.2u l=0.13u as=0.36p ad=0.36p ps=3u pd=3u $ wide, slows the storage node edge
XMslave1_inn master1_n ph270 slave1 vss sg13_lv_nmos w=0.15u l=0.13u as=0.045p ad=0.045p ps=0.9u pd=0.9u $ smallest, least charge injection
XMslave1_inp master1_n ph90 slave1 vdd sg13_lv_pmos w=0.15u l=0.13u as=0.045p ad=0.045p ps=0.9u pd=0.9u $ smallest, least charge injection
XMslave1_keepp slave1 slave1_n vdd vdd sg13_lv_pmos w=0.15u l=0.6u as=0.045p ad=0.045p ps=0.9u pd=0.9u $ weak, so the gate writes over it
XMslave1_keepn slave1 slave1_n vss vss sg13_lv_nmos w=0.15u l=0.6u as=0.045p ad=0.045p ps=0.9u pd=0.9u $ weak, so the gate writes over it
XMslave1_invp slave1_n slave1 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u $ keeper and buffer only
XMslave1_invn slave1_n slave1 vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.18p ad=0.18p ps=1.8u pd=1.8u $ keeper and buffer only
XMslave1_bufp slave1_b slave1_n vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u $ twice its driver, small Miller kick
XMslave1_bufn slave1_b slave1_n vss vss sg13_lv_nmos w=1.2u l=0.13u as=0.36p ad=0.36p ps=3u pd=3u $ twice its driver, small Miller kick
XMslave1_outp slave1_nb slave1_b vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.2p ad=1.2p ps=8.6u pd=8.6u $ twice its driver, small Miller kick
XMslave1_outn slave1_nb slave1_b vss vss sg13_lv_nmos w=2.4u l=0.13u as=0.72p ad=0.72p ps=5.4u pd=5.4u $ twice its driver, small Miller kick

XMmaster2_inn d2 ph90 master2 vss sg13_lv_nmos w=0.15u l=0.13u as=0.045p ad=0.045p ps=0.9u pd=0.9u $ smallest, least charge injection
XMmaster2_inp d2 ph270 master2 vdd sg13_lv_pmos w=0.15u l=0.13u as=0.045p ad=0.045p ps=0.9u pd=0.9u $ smallest, least charge injection
XMmaster2_keepp master2 master2_n vdd vdd sg13_lv_pmos w=0.15u l=0.6u as=0.045p ad=0.045p ps=0.9u pd=0.9u $ weak, so the gate writes over it
XMmaster2_keepn master2 master2_n vss vss sg13_lv_nmos w=0.15u l=0.6u as=0.045p ad=0.045p ps=0.9u pd=0.9u $ weak, so the gate writes over it
XMmaster2_invp master2_n master2 vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u $ wide, slows the storage node edge
XMmaster2_invn master2_n master2 vss vss sg13_lv_nmos w=1.2u l=0.13u as=0.36p ad=0.36p ps=3u pd=3u $ wide, slows the storage node edge
XMslave2_inn master2_n ph270 slave2 vss sg13_lv_nmos w=0.15u l=0.13u as=0.045p ad=0.045p ps=0.9u pd=0.9u $ smallest, least charge injection
XMslave2_inp master2_n ph90 slave2 vdd sg13_lv_pmos w=0.15u l=0.13u as=0.045p ad=0.045p ps=0.9u pd=0.9u $ smallest, least charge injection
XMslave2_keepp slave2 slave2_n vdd vdd sg13_lv_pmos w=0.15u l=0.6u as=0.045p ad=0.045p ps=0.9u pd=0.9u $ weak, so the gate writes over it
XMslave2_keepn slave2 slave2_n vss vss sg13_lv_nmos w=0.15u l=0.6u as=0.045p ad=0.045p ps=0.9u pd=0.9u $ weak, so the gate writes over it
XMslave2_invp slave2_n slave2 vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u $ wide, slows the storage node edge
XMslave2_invn slave2_n slave2 vss vss sg13_lv_nmos w=1.2u l=0.13u as=0.36p ad=0.36p ps=3u pd=3u $ wide, slows the storage node edge

XMmaster3_inn d3 ph90 master3 vss sg13_lv_nmos w=0.15u l=0.13u as=0.045p ad=0.045p ps=0.9u pd=0.9u $ smallest, least charge injection
XMmaster3_inp d3 ph270 master3 vdd sg13_lv_pmos w=0.15u l=0.13u as=0.045p ad=0.045p ps=0.9u pd=0.9u $ smallest, least charge injection
XMmaster3_keepp master3 master3_n vdd vdd sg13_lv_pmos w=0.15u l=0.6u as=0.045p ad=0.045p ps=0.9u pd=0.9u $ weak, so the gate writes over it
XMmaster3_keepn master3 master3_n vss vss sg13_lv_nmos w=0.15u l=0.6u as=0.045p ad=0.045p ps=0.9u pd=0.9u $ weak, so the gate writes over it
XMmaster3_invp master3_n master3 vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u $ wide, slows the storage node edge
XMmaster3_invn master3_n master3 vss vss sg13_lv_nmos w=1.2u l=0.13u as=0.36p ad=0.36p ps=3u pd=3u $ wide, slows the storage node edge
XMslave3_inn master3_n ph270 slave3 vss sg13_lv_nmos w=0.15u l=0.13u as=0.045p ad=0.045p ps=0.9u pd=0.9u $ smallest, least charge injection
XMslave3_inp master3_n ph90 slave3 vdd sg13_lv_pmos w=0.15u l=0.13u as=0.045p ad=0.045p ps=0.9u pd=0.9u $ smallest, least charge injection
XMslave3_keepp slave3 slave3_n vdd vdd sg13_lv_pmos w=0.15u l=0.6u as=0.045p ad=0.045p ps=0.9u pd=0.9u $ weak, so the gate writes over it
XMslave3_keepn slave3 slave3_n vss vss sg13_lv_nmos w=0.15u l=0.6u as=0.045p ad=0.045p ps=0.9u pd=0.9u $ weak, so the gate writes over it
XMslave3_invp slave3_n slave3 vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u $ wide, slows the storage node edge
XMslave3_invn slave3_n slave3 vss vss sg13_lv_nmos w=1.2u l=0.13u as=0.36p ad=0.36p ps=3u pd=3u $ wide, slows the storage node edge

* capture d2 and d3 again on ph90
* The ph270 slave is also the ph90 master, so these inputs pass three latches.
XMretime2_inn slave2_n ph90 retime2 vss sg13_lv_nmos w=0.15u l=0.13u as=0.045p ad=0.045p ps=0.9u pd=0.9u $ smallest, least charge injection
XMretime2_inp slave2_n ph270 retime2 vdd sg13_lv_pmos w=0.15u l=0.13u as=0.045p ad=0.045p ps=0.9u pd=0.9u $ smallest, least charge injection
XMretime2_keepp retime2 retime2_n vdd vdd sg13_lv_pmos w=0.15u l=0.6u as=0.045p ad=0.045p ps=0.9u pd=0.9u $ weak, so the gate writes over it
XMretime2_keepn retime2 retime2_n vss vss sg13_lv_nmos w=0.15u l=0.6u as=0.045p ad=0.045p ps=0.9u pd=0.9u $ weak, so the gate writes over it
XMretime2_invp retime2_n retime2 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u $ keeper and buffer only
XMretime2_invn retime2_n retime2 vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.18p ad=0.18p ps=1.8u pd=1.8u $ keeper and buffer only
XMretime2_bufp retime2_b retime2_n vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u $ twice its driver, small Miller kick
XMretime2_bufn retime2_b retime2_n vss vss sg13_lv_nmos w=1.2u l=0.13u as=0.36p ad=0.36p ps=3u pd=3u $ twice its driver, small Miller kick
XMretime2_outp retime2_nb retime2_b vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.2p ad=1.2p ps=8.6u pd=8.6u $ twice its driver, small Miller kick
XMretime2_outn retime2_nb retime2_b vss vss sg13_lv_nmos w=2.4u l=0.13u as=0.72p ad=0.72p ps=5.4u pd=5.4u $ twice its driver, small Miller kick

XMretime3_inn slave3_n ph90 retime3 vss sg13_lv_nmos w=0.15u l=0.13u as=0.045p ad=0.045p ps=0.9u pd=0.9u $ smallest, least charge injection
XMretime3_inp slave3_n ph270 retime3 vdd sg13_lv_pmos w=0.15u l=0.13u as=0.045p ad=0.045p ps=0.9u pd=0.9u $ smallest, least charge injection
XMretime3_keepp retime3 retime3_n vdd vdd sg13_lv_pmos w=0.15u l=0.6u as=0.045p ad=0.045p ps=0.9u pd=0.9u $ weak, so the gate writes over it
XMretime3_keepn retime3 retime3_n vss vss sg13_lv_nmos w=0.15u l=0.6u as=0.045p ad=0.045p ps=0.9u pd=0.9u $ weak, so the gate writes over it
XMretime3_invp retime3_n retime3 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u $ keeper and buffer only
XMretime3_invn retime3_n retime3 vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.18p ad=0.18p ps=1.8u pd=1.8u $ keeper and buffer only
XMretime3_bufp retime3_b retime3_n vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u $ twice its driver, small Miller kick
XMretime3_bufn retime3_b retime3_n vss vss sg13_lv_nmos w=1.2u l=0.13u as=0.36p ad=0.36p ps=3u pd=3u $ twice its driver, small Miller kick
XMretime3_outp retime3_nb retime3_b vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.2p ad=1.2p ps=8.6u pd=8.6u $ twice its driver, small Miller kick
XMretime3_outn retime3_nb retime3_b vss vss sg13_lv_nmos w=2.4u l=0.13u as=0.72p ad=0.72p ps=5.4u pd=5.4u $ twice its driver, small Miller kick

* select by phase
* ph0 and ph180 choose between windows 0 and 3 and between 1 and 2, then ph90
* and ph270 choose the pair. Every mux node is driven through a gate that is on.
* Equal n and p keep each gate's injection balanced. The pair gates are kept
* small because their charge is only cancelled when ph90 and ph270 switch
* together. At the first ph90 rise after the phases start from low, 1 um pair
* gates kicked a high mux node 83 mV over vdd at fast_cold.
XMymux0n slave0_nb ph0 ymux03 vss sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u $ equal n and p, injections cancel
XMymux0p slave0_nb ph180 ymux03 vdd sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u $ equal n and p, injections cancel
XMymux3n retime3_b ph180 ymux03 vss sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u $ equal n and p, injections cancel
XMymux3p retime3_b ph0 ymux03 vdd sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u $ equal n and p, injections cancel
XMymux1n slave1_nb ph0 ymux12 vss sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u $ equal n and p, injections cancel
XMymux1p slave1_nb ph180 ymux12 vdd sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u $ equal n and p, injections cancel
XMymux2n retime2_b ph180 ymux12 vss sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u $ equal n and p, injections cancel
XMymux2p retime2_b ph0 ymux12 vdd sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u $ equal n and p, injections cancel
XMymux03n ymux03 ph270 ymux vss sg13_lv_nmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u $ small, less charge on a lone ph90 edge
XMymux03p ymux03 ph90 ymux vdd sg13_lv_pmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u $ small, less charge on a lone ph90 edge
XMymux12n ymux12 ph90 ymux vss sg13_lv_nmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u $ small, less charge on a lone ph90 edge
XMymux12p ymux12 ph270 ymux vdd sg13_lv_pmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u $ small, less charge on a lone ph90 edge
XMymux_prep ymux_b ymux vdd vdd sg13_lv_pmos w=1.5u l=0.13u as=0.45p ad=0.45p ps=3.6u pd=3.6u $ light load on the mux
XMymux_pren ymux_b ymux vss vss sg13_lv_nmos w=0.8u l=0.13u as=0.24p ad=0.24p ps=2.2u pd=2.2u $ light load on the mux
XMymux_outp y ymux_b vdd vdd sg13_lv_pmos w=6u l=0.13u as=1.8p ad=1.8p ps=12.6u pd=12.6u $ 32 um cmos2cml input gate
XMymux_outn y ymux_b vss vss sg13_lv_nmos w=3u l=0.13u as=0.9p ad=0.9p ps=6.6u pd=6.6u $ 32 um cmos2cml input gate

XMbmux0n slave0_b ph0 bmux03 vss sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u $ equal n and p, injections cancel
XMbmux0p slave0_b ph180 bmux03 vdd sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u $ equal n and p, injections cancel
XMbmux3n retime3_nb ph180 bmux03 vss sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u $ equal n and p, injections cancel
XMbmux3p retime3_nb ph0 bmux03 vdd sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u $ equal n and p, injections cancel
XMbmux1n slave1_b ph0 bmux12 vss sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u $ equal n and p, injections cancel
XMbmux1p slave1_b ph180 bmux12 vdd sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u $ equal n and p, injections cancel
XMbmux2n retime2_nb ph180 bmux12 vss sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u $ equal n and p, injections cancel
XMbmux2p retime2_nb ph0 bmux12 vdd sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u $ equal n and p, injections cancel
XMbmux03n bmux03 ph270 bmux vss sg13_lv_nmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u $ small, less charge on a lone ph90 edge
XMbmux03p bmux03 ph90 bmux vdd sg13_lv_pmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u $ small, less charge on a lone ph90 edge
XMbmux12n bmux12 ph90 bmux vss sg13_lv_nmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u $ small, less charge on a lone ph90 edge
XMbmux12p bmux12 ph270 bmux vdd sg13_lv_pmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u $ small, less charge on a lone ph90 edge
XMbmux_prep bmux_b bmux vdd vdd sg13_lv_pmos w=1.5u l=0.13u as=0.45p ad=0.45p ps=3.6u pd=3.6u $ light load on the mux
XMbmux_pren bmux_b bmux vss vss sg13_lv_nmos w=0.8u l=0.13u as=0.24p ad=0.24p ps=2.2u pd=2.2u $ light load on the mux
XMbmux_outp yb bmux_b vdd vdd sg13_lv_pmos w=6u l=0.13u as=1.8p ad=1.8p ps=12.6u pd=12.6u $ 32 um cmos2cml input gate
XMbmux_outn yb bmux_b vss vss sg13_lv_nmos w=3u l=0.13u as=0.9p ad=0.9p ps=6.6u pd=6.6u $ 32 um cmos2cml input gate

* storage, buffer and output loads of the capture chain
* Each inverter here overshot its rails by up to 57 mV when its input switched at
* fast_cold, because it drove little more than its own Miller capacitance. These
* loads take that to 33 mV. They sit off the window-to-output path.
XCkslave0_nb slave0_nb vss cap_cmim w=3.6u l=3.6u
XCkslave1_nb slave1_nb vss cap_cmim w=3.6u l=3.6u
XCkretime2_nb retime2_nb vss cap_cmim w=3.6u l=3.6u
XCkretime3_nb retime3_nb vss cap_cmim w=3.6u l=3.6u
XCkslave0_b slave0_b vss cap_cmim w=2.6u l=2.6u
XCkslave1_b slave1_b vss cap_cmim w=2.6u l=2.6u
XCkretime2_b retime2_b vss cap_cmim w=2.6u l=2.6u
XCkretime3_b retime3_b vss cap_cmim w=2.6u l=2.6u
XCkslave0_n slave0_n vss cap_cmim w=3.2u l=3.2u
XCkslave1_n slave1_n vss cap_cmim w=3.2u l=3.2u
XCkretime2_n retime2_n vss cap_cmim w=3.2u l=3.2u
XCkretime3_n retime3_n vss cap_cmim w=3.2u l=3.2u
XCkmaster0_n master0_n vss cap_cmim w=3.2u l=3.2u
XCkmaster1_n master1_n vss cap_cmim w=3.2u l=3.2u
XCkmaster2_n master2_n vss cap_cmim w=3.2u l=3.2u
XCkmaster3_n master3_n vss cap_cmim w=3.2u l=3.2u

.ends sel4
