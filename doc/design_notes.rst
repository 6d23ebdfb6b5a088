Design notes
============

Each note records a failure met while the lane was designed, with its cause
and its fix. Figures name the bench and corner that showed them, and all of
them come from schematic simulation.

Lane and bench
--------------

Stand-in lane gave every bit inverted
   The first behavioural stand-in of the data path carried PRBS7 over the
   long channel with 39 of 127 bits wrong. The stand-in sank current on the
   positive pad for a one, so the far end read the complement. Swapping its
   output currents gave 0 errors over 127 bits, a 163 mV and 0.86 UI eye at
   typical (stand-in run, not kept). The transistor lane keeps the same
   polarity: a one leaves txp high.

Stand-in delay line loaded its own tap
   The stand-in's post tap read the main tap's delay line through a second
   50 ohm line, which halved the tap and reflected, and the eye fell to 44 mV.
   A buffer between the two lines fixed it. The case shows that the eye
   measurement sees a tap error of that size.

Lane deck meters read the wrong sign
   The lane's energy measurement refused the first run because the meters'
   current was positive while power flowed into the lane. The measurement
   wants a supply's own current, which ngspice reports negative, so the lane
   bench negates its meters' readings.

Lane operating point failed at three corners
   After the dcc and bias changes the lane's operating point failed at typ,
   slow_cold and fast_cold, with every gmin and source stepping method and
   with nodesets on the bias block alone. The bandgap core has a second,
   zero-current state, and the HBT self-heating model met NaN on the first
   guess. The lane bench now powers the lane up with every clock parked and
   gives the end state of that run as nodesets to the lane's own operating
   point. The ramps themselves met the same NaN (in the dcc input followers,
   the clock buffers and the output cascode) at one corner or another, so the
   power-up runs with the HBTs' self-heating off and tries a fixed list of
   ramps in turn (100, 300 and 1000 ns, each without and with a 1e12 ohm
   shunt on every node). The lane's own run keeps the full model.

Lane stopped when the clocks started
   Both typical lane runs with the absolute FFE unit stopped with "Timestep
   too small" in the output cascode, 2.1 and 0.2 ns after the clocks started
   at 400 ns, after the self-heating model's NaN note. In the second run
   every bias line had settled (``ffe_bias`` 0.99 V, pads 0.57 V apart), so
   the stop is numerical and lies in the lane bench's time step and
   tolerances, not in a bias level.

Attempts at the device stress rows
   ``hbt_stress``: the first lanes gave 1.68 V (typ), 1.81 V (slow_cold) and
   1.79 V (fast_cold) across the bare dcc pair. Cascodes at vcc - 0.12 V
   brought the dcc under 1.0 V in a block bench, but that lane's operating
   point failed. Cascodes at vcc - 0.15 V in a lane that starts from the
   supply ramp give at most 1.14 V (typ), 1.05 V (slow_hot), 1.18 V
   (slow_cold) and 1.20 V (fast_cold) over every dcc and 5 GHz buffer HBT
   (``benches/dcc_tran.sp``), but no lane run with them has finished yet.
   ``lv_mos_stress``: the first lane gave 1.34 V at typ (cmos2cml drain to
   bulk) and 1.35 V at fast_cold (sel4). The drain clamps and the sel4 loads
   of the notes under Front end are the fixes, with the block figures given
   there. No lane run with them has finished yet.

   Recorded attempts on the two device stress rows (lane runs, schematic):

   ============================================  ===========================================  ===========================================
   Attempt                                       ``lv_mos_stress`` at fast_cold               ``hbt_vbc``, largest over the corners
   ============================================  ===========================================  ===========================================
   1. clamps, sel4 loads, dcc cascodes           1.327 V, a dcc code buffer pMOS              0.418 V, bias replica cascode (fast_cold)
   2. replica drop, channel, code buffers        1.3213 V, a sel4 mux nMOS source to gate     0.586 V, start-up sense HBT (slow_hot)
   3. start-up sense mirrored onto kick          1.3213 V, the same device                    0.318 V, clock buffer input (fast_cold)
   4. sel4 pair gates, 1.25 GHz buffer swing     1.3086 V, met                                0.308 V, final mux (fast_cold)
   5. final mux load 135 ohm, whole-run stress   1.307 V, met                                 0.306 V, retiming latch xodd1 (fast_cold)
   6. retiming latches at 208 mV (withdrawn)     1.308 V, met                                 0.291 V, but 19.4 mV of eye at slow_hot
   7. bias block mended, xodd1 at l=0.86u        1.308 V, met                                 0.304 V, retiming latch xodd4 (fast_cold)
   8. every retiming latch at l=0.86u again      not run                                      19.8 mV of eye at slow_hot, not run further
   9. blended latch bias, old landing            1.308 V, met                                 0.294 V with a second landing at fast_cold
   10. the blend, landing to 0.03 ns (kept)      1.308 V, met                                 0.294 V, 2.5 GHz clock buffer (fast_cold), met
   ============================================  ===========================================  ===========================================

   From attempt 5 on, the ``hbt_vbc`` column gives the largest Vbc from the
   clock start on. Over the whole run the bias block's standby set the row
   (0.86 to 1.02 V) until attempt 7, which mended it. From attempt 7 on the
   column is the whole run, and ``hbt_stress`` is met at every corner
   (1.263 to 1.475 V). The notes "Retiming latches' swing follows the bias
   line" and the bias block's notes give attempts 7 to 10. Attempt 10 meets
   both rows at every corner.

   The sel4 figure of attempts 2 and 3 was not rail bounce. It came once, at
   the first ph90 rise after the clocks start, in all eight sel4 at once.
   The lane parks the four phases low, so ph270 does not fall at that edge as
   it does in steady operation, and the second-level mux gates kicked a high
   mux node 78 mV over vdd with the rail near 1.24 V. Those gates are now
   0.3 um wide (from 1 um), which took a hand deck of the eight sel4 started
   as in the lane from 1.345 to 1.306 V at fast_cold, with 0 to 12 ps more
   delay at the mux node. ``front_tran`` then gave no bit-order error at
   fast_cold and slow_cold, and a front delay of 0.494 to 0.597 ns at
   slow_cold against its 0.6 ns bound.

   The 1.25 GHz buffer's input pair takes the CML clock, whose high level
   follows the board's vcc, while its collector swings below the chip's vcc,
   which at fast_cold stood up to 38 mV under the board's. Its Vbc was the
   buffer's swing (0.29 V peak at fast_cold) plus that droop. Parallel loads
   of 1.18 kohm lower that buffer's swing by 20% with its base level, tail
   and Vce unchanged, and the pair fell to 0.265 V. The final mux's switching
   pair (0.308 V over the compared bits) had stood behind it at fast_cold and
   now sets the row. Outside the compared bits the output cascode and a
   predriver reach 0.310 and 0.321 V at the clock start, which no row
   judges. Attempt 4 is the lane
   at fast_cold (``signoff sim``, 3284 CPU s, schematic): 0 errors of 127,
   193.7 mV, 0.818 UI, Vce 1.457 V, bounce 50.2 mV.

Rail bounced by 100 mV with 400 pF of decoupling
   The first typical lane run showed the on-chip 1.2 V rail moving between
   1.12 and 1.22 V, with a dip of about 80 mV at every ph0 edge. The logic's
   edge charge of four lanes (about 43 pC in 0.5 ns) passed through the
   damping resistor, because only 10% of the decoupling sat directly on the
   rail. The decoupling is now 800 pF per lane with 20% direct and the rest
   behind 1.8 ohm, a Q of 0.91 to 1.01 at 227 to 252 MHz (benches/rail_z.sp).

Lane run as one transient
   The power-up with its 2482 nodesets and the lane's own operating point cost
   3204 CPU s at typ, and at slow_hot every power-up ramp stopped. The lane now
   runs one transient with ``uic`` from the supply ramp to the last bit, with
   the HBTs' self-heating on throughout. The supplies, the bench levels and
   the neighbours' currents ramp from 0 over 100 ns, en rises at 120 ns, the
   clocks stay parked until 900 ns and the data is launched from there. These
   attempts led to it (hand runs of the lane deck, schematic):

   =====================================================  ==================================================  ======
   Settings                                               Outcome                                             CPU s
   =====================================================  ==================================================  ======
   slow_hot, maximum step 1 ns, en with the supplies      stopped at 62.7 ns, timestep too small in the       69
                                                          output cascode after NaN in its self-heating
   as above, en held low until 120 ns                     same stop at 62.7 ns                                62
   slow_hot, maximum step 0.2 ns                          ramp passed; bias line at 0.65 V at 400 ns          192
   typ, maximum step 0.2 ns, clocks from 400 ns           stopped 16.9 ns into the data, same NaN             1261
   slow_hot, ramp with a corner every 0.5 ns, maximum     passed to 700 ns, 893 of 1222 points in the ramp    166
   step 2 ns
   as above, a corner every 1 ns                          passed at slow_hot (463 points in the ramp) and     92
                                                          at typ, then stopped at typ at 70.5 ns once the
                                                          dcd_detector was in the lane top
   maximum step 2 ns into the clock start, PULSE or       stopped within 0.7 ns of the clock start at typ     220 to
   tanh clocks, typ and slow_hot                          and slow_hot, each time after NaN in an HBT's       336
                                                          self-heating
   as above with method=trap                              stopped 1.6 ns after the clock start                267
   PULSE clocks, trtol=1                                  passed 6 ns of data, but the clock corners held     828
                                                          the step near 1.3 ps (4014 points)
   a source corner every 20 ps from one word before       passed 6 ns of data with a 0.85 ps median step      660
   the clocks                                             (3880 points)
   tanh clocks, corners closing in on the clock start,    stopped 0.2 ns after the clock start in a           220
   trtol=7                                                dcd_detector HBT
   as above with trtol=1, slow_hot                        passed 6 ns of data with a 4.4 ps median step       575
   as above with KLU, typ and slow_hot                    had not reached the clock start after 2100 s
   =====================================================  ==================================================  ======

   The ramp keeps a corner every 0.5 ns. The step must shrink before the
   first clock edge and the truncation error must be held tightly (trtol=1)
   while the clocks run, or the self-heating model meets NaN. The clocks are
   tanh-shaped sines with the interface's 20 to 80% edges, because a PULSE
   source cuts the step to a tenth at each of its corners. With these
   settings the lane ran to its last bit at typ, slow_hot and fast_cold
   (``signoff sim``), its transient taking 3093, 1830 and 4203 CPU s. The
   cost is in the data: at typ 16,500 accepted and 7,800 rejected steps over
   the 22.4 ns, about 37 ms per Newton iteration.

Tolerance loosened after the clock start
   ngspice takes an option changed while a paused run waits (``stop when``,
   ``option``, ``resume``) from the next step on, so the lane now keeps
   trtol=1 through the first word after the clocks start and then runs at
   trtol=3. On the tree before this stage's bias changes that cut typ from
   3868 to 2640 CPU s and slow_hot from 2337 to 1471 s, with the eye within
   1.2 mV and every stress figure within 1 mV (hand runs of the lane deck,
   schematic). trtol=5 stopped 0.2 ns after the switch at typ, in the
   self-heating model of the dcd_detector's limiter HBT. Device load takes
   67% of the transient's CPU time, factoring 26%. In the clean-clone run of
   this stage the typ lane also stopped at trtol=3, 0.9 ns after the switch
   and in the same HBT, while slow_hot, slow_cold and fast_cold ran through
   (1555, 2843 and 3673 CPU s). typ therefore kept trtol=1 throughout, and a
   relaxed run that aborts is repeated without relaxing.

   typ now relaxes to trtol=2 after the first word. On the same deck it
   passed with 0 errors, an eye 0.4 mV lower and every stress figure within
   0.7 mV, in 2665 CPU s against 3150 s (``signoff sim`` of ``lane`` at typ,
   schematic). method=trap after the first word cut fast_cold by a quarter
   but moved its Vbc by 6.4 mV, and stopped at slow_hot on the NaN, so it is
   not used.

   The device that every stop names, ``xlane.xdcd.xq2``, is only the first
   to read the NaN. ngspice loads npn13G2 instances in reverse netlist order,
   and it is the last one in the deck. An idle npn13G2 on ``vss_chip`` placed
   after it was named instead at the same instant, and the same device on
   node 0 alone was not reached (hand probes at slow_hot with trap). The NaN
   therefore fills the lane's solution from a source not yet found, and the
   earlier notes that blame the detector's limiter or the output cascode
   should be read this way.

Lane slowest at fast_cold
   At the same trtol fast_cold takes 2.6 times as many steps in the data as
   slow_hot (median step 1.5 against 3.7 ps), at the same 36 to 38 ms per
   Newton iteration. The extra steps follow each 5 GHz edge, where the dcc
   cascode rings for 15 to 25 mV at about 40 GHz and the chip's rails ring
   together on the 1 nH package pins near 35 GHz (6.9 mV rms above 20 GHz at
   fast_cold against 1.2 mV at slow_hot). A probe with 50 ohm across each pin
   took 17% fewer steps, so the package accounts for part of the cost only.
   The bench's package has 0.1 ohm a pin and no other loss. No transient
   setting found brings the lane near 900 CPU s a corner.

Two bit errors at slow_hot
   The first lane run to reach the data at slow_hot gave 2 errors over 127
   bits and a closed eye (-23 mV). Bits 93 and 139, each a one after three
   zeros, left the pads as zeros, so the one arrived a UI late. The sel4
   streams, the 8:4 streams and the 4:2 even and odd streams were all correct
   at their own bit centres, but with as little as 30 to 35 mV at those
   instants, and the main and post final-mux outputs already carried both
   errors (13 mV of margin on main). The final stage therefore misses its
   timing at slow_hot. That run placed a source corner every 1 ns on the
   ramp. The clean-clone run of ``.ci/run``, with a corner every 0.5 ns and
   the same data part, gave 0 errors over 127 bits and a 147 mV, 0.80 UI eye
   at slow_hot. The lane's outcome there therefore turns on a margin of tens
   of millivolts inside the final stage, which stays open as a case in
   ``signoff/pending``. A run with PULSE clocks at slow_hot was not made.

Final hand-over sampled late
   clk5 passes through the dcc, whose slowed edges put it 21 to 33 ps behind
   clk2 at the stage pins, while clk2 and clk1 each pass through one plain
   clk_buffer. The final latches therefore sampled the 4:2 streams 16 to 25 ps
   late, with 75 to 84 ps left on the hold side, and the 4:2 latches sampled
   the 8:4 streams 16 to 26 ps early. The 2.5 GHz buffer now carries 108 fF
   per side on its load nodes, which delays clk2 by 20 to 29 ps with the same rppd
   and MIM corners as the dcc's own edge shaping. Both hand-overs now sample
   within 6 ps of their bit middle at every corner, with 94 to 104 ps on each
   side of the final hand-over and 194 to 205 ps on each side of the 4:2
   hand-over (hand runs of ``benches/serialiser_tran.sp`` with the 100 uA
   bench unit and self-heating off, schematic). At slow_hot a skew sweep of
   ck5g gave 0 errors from -92 to +95 ps. The bench never reproduced the two
   errors of the slow_hot lane run, and its streams carried 215 to 253 mV at
   the final latches' sampling edges.

Clock-buffer caps behind an .if
   The 2.5 GHz buffer's shaping caps were first written inside the buffer
   behind ``.if (edge > 0)``, with a zero multiplier on the other two
   buffers. ngspice alone honoured the condition, but the cell netlist that
   ``signoff`` writes moves every dot line of a subcircuit ahead of its
   devices, so the caps stood in every buffer, at m=0 in two of them, and
   every lane's operating point met a singular matrix at their node. The
   buffer's load nodes are now ports, and the clocks parent places the caps.

Lane stopped at 301 ns after the follower's supply switch
   With the FFE follower's supply switch in the bias block, the typical lane
   stopped at 301 ns, before the clocks started, with a time step too small
   in the dcd_detector's limiter HBT (hand run of the lane deck at the
   committed settings). The same tree's model bench found the bandgap core
   in its second state at typ. With the start-up that senses the core's
   current, the typical lane runs to its last bit (clean-clone run).

Bench flip-flops were half the lane's sg13_lv devices
   The 32 kit flip-flops (sg13g2_dfrbp_1) that launch d[31:0] held 1088 of the
   2034 sg13_lv devices. Each is now the flop's own two output inverters,
   copied from the kit's standard-cell SPICE, with the slave node (net5)
   driven by a source at the time and edge that a short characterisation of
   the kit flop gives at the run's corner. The characterisation clocks one
   kit flop from the bench's ph0 source, with the lane's phase buffer and 31
   more clock pins (2.8 fF each, typical Liberty) on ph0 and the bus wire
   estimate on Q. Its clock to Q is 361/314 ps (rising/falling) at typ,
   489/437 ps at slow_hot, 484/424 ps at slow_cold and 264/238 ps at fast_cold.
   The 32 stand-ins hold 128 devices.

dcc pair at 1.70 V of Vce
   The dcc's input followers put its pair's emitters two Vbe below vcc, and
   the first typical lane run found 1.70 V across the pair. Cascodes with
   their base at vcc - 0.12 V brought every dcc HBT under 1.0 V in a block
   bench, but with them the lane's operating point never converged, with any
   stepping method, nodesets, a bleed on the cascode emitters or the cascode
   bases on vcc. The dcc was returned to its version without cascodes, and
   the first lane's rows gave 1.68 V at typ, 1.81 V at slow_cold and 1.79 V
   at fast_cold. The lane now runs as one transient from the supply ramp with
   no operating point of its own, so the cascodes are back, with their base
   at vcc - 0.15 V. At 0.12 V the cascode's base-collector bias reached
   0.280 V at code -32 (typ), and 0.15 V balances it against the pair's.

cmos2cml cascodes with the whole of vcc in standby
   With the bias disabled, the cmos2cml cascode line went to gnd and the
   cascodes saw 2.625 V of Vce at fast_cold (standby bench, whose ramp also
   runs the HBTs without self-heating, since they carry almost no current). The line is now
   held at 0.72 vcc by a 200 kohm divider while disabled (1.51 V of Vce), and
   its enabled level moved from vcc - 0.80 V to vcc - 0.70 V so that the
   off-side cascode, which carries only its emitter bleed, stays under 1.6 V
   at the cold corners.

Stress rows saw only the data span
   The lane saved nothing before 900 ns, so a typical deck run from 0 showed
   2.108 V of Vce on the bias follower xbias.xqfb and 0.954 V of Vbc on the
   replica cascode xbias.xqrc that no row had seen. The lane now saves from
   t = 0 without linearising (94 MB and 13,341 accepted points at typ, where
   a 4 ps grid would take about 1.6 GB), takes the stress figures over every
   accepted point and interpolates only the data span.

Balanced holding latches stopped the slow_hot power-up
   With the clocks parked, twelve latches hold and start exactly balanced
   (c0 to c3 of the 8:4 stage, ae, be, ao and bo of the 4:2 stage, and e1,
   e3, o1 and o3 of the final stage). At slow_hot the bias line reached their
   regeneration threshold about 459 ns in, the 4:2 latches began to move from
   roundoff, and the run stopped with 'Timestep too small' in a device that
   was only the first to read the disturbance (xdcd.xq6 or the output
   cascode). Seeding the final stage's four alone, a 0.5 ns maximum step,
   smooth enable edges and a later turn-on all stopped the same way. A 20 uA
   bench current into one output of each of the twelve until 850 ns carries
   the power-up through at every corner (lane power-up runs to 903.2 ns,
   schematic). The same seeds cured a KLU stop at 344.6 ns at typ.

FFE pairs forward-biased during the power-up
   The predrivers' outputs rise ahead of the collector bus while the bias
   block's standby holds vcas low (see the bias block's replica cascode), so
   the FFE switching pairs see about 0.65 V of Vbc from 58 to 313 ns at typ
   and 0.56 V at slow_hot (xout.xpost0.xqp). The bench with the enables
   tied high showed it too (0.626 V up to 394 ns). It is not mended yet and
   goes with the bias block's standby clamps.

Typical lane aborted at trtol=2 under KLU
   The typical lane relaxed to trtol=2 one word after the clock start met
   NaN in the self-heating model of the duty detector's xq6 at 916.8 ns and
   was repeated at trtol=1 (1540 CPU s lost, 2031 CPU s for the repeat). It
   now runs at trtol=1 throughout.

KLU on the lane
   KLU ran the lane's power-up and first word 1.59 times faster than Sparse
   at typ and 1.56 times at slow_hot, with the same accepted points and
   stress figures to four digits, and held at all four corners with the
   latch seeds. The lane runs on KLU and repeats a run that aborts on
   Sparse. The pulse runs keep Sparse, because KLU always failed their
   operating point (singular matrix at xout.xpre2.tail).

Termination bench slowed by gmin stepping
   With the peaked predriver, the output impedance deck's operating point
   failed dynamic gmin stepping in some fast_cold and slow_cold mismatch
   samples and reached the bench's 10 minute limit before the transient
   operating point took over, and one fast_cold sample then met NaN in the
   HBTs' self-heating and failed. Skipping gmin stepping cured those samples
   but stalled the typical slow_hot deck in the clean-clone run. The deck now
   runs with the HBTs' self-heating off and a 1 Tohm shunt on every node,
   which solved every deck tried (fast_cold, slow_cold and slow_hot, typical
   and mismatch samples) in 17 to 65 CPU s and moves the impedance by
   0.02 ohm.

Channel netlist check failed on a fresh machine
   On a new machine with newer numpy and scipy wheels, the regenerated short
   channel differed from the committed netlist: its 0.5 mohm series resistors
   moved by 30% and every other element by about 0.1%, while its loss moved
   by less than 0.001 dB. The least-squares fit is not unique in those
   elements. ``make channels`` and the unit test now compare the committed
   netlist with a fresh fit by its nodes, its delay (within 0.1 ps) and its
   insertion loss with pads up to 20 GHz (within 0.01 dB), and the netlists
   were left as committed.

Serialiser
----------

Bias line had no DC path
   The operating point failed at typ with NaN on the bias line, because an
   ideal 100 uA bench source into the diode-connected unit left no DC path
   during gmin stepping. The bench source got a 1 Mohm output resistance and a
   nodeset on the bias line.

clk_buffer input Vbc reached 0.36 V
   The tail dipped at each input crossing and pulled a current spike that
   undershot the load. An rppd of 1000/size ohm between the tail and the sink,
   two-finger sinks and a 2.0 um load fixed it.

Latch hold-pair Vbc reached 0.33 V at typ and 0.35 V at slow_cold
   The output overshot by about 70 mV at each clock edge while the tail
   capacitance recharged. An 800/tail ohm rppd in each tail and a swing cut
   from 250 to 225 mV bring Vbc to 0.290 V or less.

Final mux node capacitance read 15 fF instead of 26.7 fF
   The shorting stand-in for the spiral was included after the real
   ``spiral_fm``, and ngspice used the first definition. The node was measured
   again with a file that holds only the short.

1.5 mA loads needed rppd 0.45 um long
   At 1 um width the final-stage loads fell below a practical length. Every
   latch and mux load was moved to 2 um width.

Predriver and spirals
---------------------

Predriver Vbc overshoot at switching
   Transient Vbc reached 0.35 V at typ and 0.37 V at slow_cold against 0.26 to
   0.28 V in DC. The tail dipped at each input crossing and the sink's drain
   capacitance pulled a current spike through the pair. A 250 ohm rppd between
   the tail and the sink gives 0.28 V at slow_cold.

Predriver Vbc at the limit
   The first 121 ohm load gave a DC Vbc of 0.299 V at slow_hot and slow_cold.
   Shortening the rppd from 1.6 to 1.5 um (115 ohm) gives 0.276 V.

Spiral model lost its inductance above 10 GHz
   The first skin-effect fit moved most of a 0.58 nH spiral into its R-L
   branch, so the model's L fell to 0.09 nH above 10 GHz. A skin formula for a
   strip fed from both faces, fitted with L held, keeps R within 5% and L
   within 3% up to 10 GHz.

Self-heating shows as group delay at 100 MHz
   The kit's HBT model includes self-heating with a time constant of about
   5 ns, which adds about 25 ps of group delay at 100 MHz against 1 GHz in the
   predriver. A rise smaller than that above 100 MHz would read 0 in
   ``delay_peaking_ps``. Taken from 1 GHz instead, the delay still only falls
   at every corner (predriver_ac, all four corners).

Spiral inductance from the drawn conductor
   ``saptx.spiral`` now also draws each spiral as straight segments (turns,
   10 um feeds, a TopMetal1 underpass and a column of four TopVia2 cuts) and
   sums their partial inductances (Greenhouse's method: every bar's self term
   and every parallel pair's mutual term, signed by current direction). The
   sum is tested against Ruehli's exact bar, Grover's parallel filaments in
   both current directions, Grover's square loop and a Neumann integral of two
   turns. It gives 0.170 nH for spiral_pd and 0.223 nH for spiral_fm against
   0.197 and 0.257 nH from the modified Wheeler expression, 14% less. The
   closed form is a fit with no width term beyond the fill ratio and counts
   the two turns as fully coupled, while at 37 to 43 um they couple with
   k = 0.47. The two methods agree within 8% from 100 um up and cross near
   150 um. The spirals in this tree are still sized with the closed form,
   because the sum belongs with their drawn geometry. ``make spirals``
   prints both values.

Peaked predriver candidate
   A predriver with its dominant pole on the peaked collector (one-emitter
   pair on 0.8 mA into 250 to 279 ohm, the level shift bypassed by a 0.94 pF
   MIM capacitor, three-emitter followers on 1.4 mA) was drawn by a klayout.db
   script, with the spirals as the kit's ``inductor2`` device, and passed the
   kit's DRC and LVS in signoff. On its extracted layout predriver_ac gave
   16.8 GHz at typ and 11.3 GHz at slow_hot with a 1.27 nH spiral, against
   10.3 and 8.2 GHz with the spirals shorted, and at most 0.009 dB of peaking.
   In the lane it failed twice. The collector's step response overshot by
   15 to 22%, which took the output cascode's Vbc to 0.318 V at typ, 0.307 V
   at slow_cold and 0.372 V at fast_cold. The spiral at 0.6 of its flat
   value cut that overshoot to 2 to 6% in a transient testbench, and no lane
   has run on it. The slow_hot power-up also stopped with 'Timestep too
   small' 457 to 471 ns in, which a smaller step, a larger gmin and node
   shunts did not cure. The stop is not the predriver's own. Four latches of
   the final stage (e1, e3, o1 and o3) hold with the clocks parked, start
   exactly balanced, and regenerate from a roundoff-sized imbalance once the
   bias line passes about 0.85 V. With the earlier predriver they flip in the
   same window when given the same 10 nA nudge, and unnudged their imbalance
   happened not to grow. A weak sink on one output of each latch
   (sg13_hv_nmos w=0.3u l=10u on the bias line, 0.08 to 0.21 uA) gives them
   a defined start and carried the extracted predriver through the slow_hot
   power-up (hand runs to 700 ns, not a lane). Run side by side at typ to
   906.4 ns, the new predriver costs 1.21 times the transient CPU of the
   earlier one as schematic and 1.23 times as extracted, where each
   multi-finger sink becomes single-finger devices. The 4079 to 4700 s of
   lane transient first measured ran on a loaded machine, on which the same
   deck took 33 to 46 ms per iteration. The lane keeps the earlier predriver
   until the latch fix and the 0.6 shrink have run at every corner.

Collector overshoot with no spiral
   The first sizing of the peaked predriver (500 ohm tail resistor, no
   emitter resistors, follower sinks on the output) overshot 6.2% at the
   collector with the spiral shorted, and 7.2 to 8.7% at 0.5 to 1.0 of the
   flat spiral (predriver_ac, typ). The tail dipped at each input crossing
   and its recovery pulled extra current through the side turning on.
   100 ohm emitter resistors and a 1 kohm tail resistor took it under 5%.

Follower sinks rang the output
   The 14-unit sinks on the follower outputs doubled the followers'
   capacitive load. A 200 ohm resistor between each output and its sink took
   the output overshoot from 3% to 0.1% (predriver_ac, typ).

Collector peaking from the followers' input
   The bank's capacitance makes each follower's input a negative resistance.
   Through the shift's bypass capacitor it raised the collector's load from
   256 ohm at 1 GHz to 294 ohm at 30 GHz (typ, spiral shorted), so the
   collector peaked 0.19 to 0.77 dB over the band at 0.8 of the flat spiral,
   whatever the shrink, and 0.075 dB with the spiral shorted. Recorded
   attempts (predriver_ac, schematic):

   1. 0.7, 0.8 and 1.0 of the flat spiral: 0.32, 0.34 and 0.66 dB at typ,
      0.77 dB at fast_cold at 0.8. At 0.7 the spiral added only 21.9% of
      bandwidth.
   2. A 5 kohm and 2 fF damper across the collectors with a 0.433 nH
      spiral: 0.005 dB at typ, slow_hot and slow_cold, but 0.48 dB at 30 GHz
      at fast_cold. Series resistors between the followers and the bank
      (25 to 75 ohm) and smaller followers cost more bandwidth than they
      removed peaking.
   3. A 100 ohm resistor in series with each follower base, a 3.6 kohm and
      3 fF damper, and three turns of 2 um at 0.7 of the damped node's flat
      value (0.483 nH): at most 0.006 dB at every corner and 0.014 dB at
      125 C with both supplies high, overshoot 0.6 to 1.7%, and the spiral
      adds 28.7% of bandwidth at typ. This is the design.

   Note that a damper whose corner lies inside the band also reads as no
   peaking, only because it lowers the gain at the 100 MHz reference. It
   left 3% of a step after 1 ns, so its corner stays well above the 5 GHz data band (near 15 GHz here, and the step then settles as without the damper).

Step failed at slow_hot with the trapezoidal rule
   predriver_ac's large-signal step stopped with 'Timestep too small' in an
   npn13G2 at slow_hot. The deck runs with method=gear.

Final mux switching pair over 0.3 V at fast_cold
   The mux's low output is its switching pair's Vbc, and the tail recharges
   through the pair at each select edge, which added about 35 mV and gave
   0.308 V on xmux_main.xq2. A 135 ohm load (rppd l=1.85u) takes the pair to
   0.223 to 0.268 V over the corners with the sink headroom unchanged
   (output_path bench, schematic). The mux then swings 198 to 229 mV into the
   predriver, which still switches it fully.

Mux output excursion is tail recharge, not peaking
   At fast_cold the final mux outputs moved 18.0% past their settled level
   with a 0.166 nH spiral and 18.1% with 0.116 nH, and 15 to 16.6% at select
   edges where the data did not change, while final_mux_ac stayed flat. A
   smaller spiral cannot bring this under 5%. It is the select pair's tail
   recharge, and the mux's two stacked levels leave no headroom for a larger
   tail resistor.

Dummy latch over 0.3 V
   The final stage's dummy latch xeven4 drives nothing, so its swing was the
   largest, and it reached 0.3015 V of Vbc at fast_cold. Its load is 0.8 um
   now (212 mV of swing against 245 mV on e3 at slow_hot).

Retiming latch over 0.3 V at fast_cold
   With the final mux at 135 ohm, the lane's largest Vbc after the clock start
   at fast_cold moved to the final stage's retiming latch xodd1, 0.306 V on
   its hold pair (xq4) at 922.26 ns, and serialiser_tran read 0.3047 V on the
   same latch. The hold pair's Vbc is the latch's swing plus the tail's
   recharge at the clock edge, as in the mux. A 208 mV swing (rppd l=0.86u,
   225 mV before) took the output path's worst latch from 0.2997 to 0.2831 V
   and the fast_cold lane's to 0.291 V, but in the clean-clone run the
   slow_hot lane's eye fell from 137.9 to 19.4 mV (0.61 UI, 36 ps more
   latency), so the latches are back at 225 mV and the miss stands in
   ``signoff/pending``. A change here needs the lane at every corner.

Retiming latches' swing follows the bias line
   In the lanes of attempt 7 the retiming latches' swing, read at the 90th
   percentile of each output over the data, was 0.232 V at slow_hot, 0.250 V
   at slow_cold, 0.262 V at typ and 0.290 V at fast_cold, not the 225 mV
   planned. The bias line follows 1/rppd, but the latch loads' contact
   resistance does not, and the sinks gain current at the fast corner, so
   the swing rises 23% from slow_hot to fast_cold. At fast_cold every latch
   that drives a final mux then reaches 0.300 to 0.304 V of Vbc on its hold
   or track pair (xodd4 at 0.304 V, lane, schematic). xodd1, which drives
   only xodd2, now has a 0.86 um load and reads 0.289 V there.

   A uniform cut to l=0.86u (attempt 8, as attempt 6) again closed the
   slow_hot eye to 19.8 mV with 0 errors. Against the lane at l=0.93u, the
   even chain and o1, o2 carried the same bits, while o3 and o4 moved their
   edges by 60 to 150 ps at 15 places, so the odd chain's hand-over sits on a
   timing edge at slow_hot that a small change of the latches' load crosses.
   Its cause was not traced.

   A blended tail line for the eight latches, one bias-line unit and one
   ``ffe_bias`` unit into an sg13_hv pMOS mirror and a two-unit diode
   (attempt 9), took the output-path bench's largest Vbc at fast_cold from
   0.2997 to 0.281 V, and the lanes at typ, slow_hot and slow_cold gave 0
   errors with their eyes unchanged (178.3, 138.8 and 172.0 mV). The
   fast_cold lane stopped 25 ps after the clock start with 'Timestep too
   small' in the duty detector's xq6, under KLU and under Sparse alike, and
   the output-path bench at slow_hot needed KLU with its second landing. The
   same fast_cold deck with its last landing corner at 0.5 ns before the
   clock start, or with two more corners at 0.1 and 0.03 ns, ran to its last
   bit: 0 errors over 127 bits, 191.0 to 191.7 mV, 0.294 V of Vbc over the
   whole run (the 2.5 GHz clock buffer, with the latches at 0.282 V) and
   1.470 V of Vce (hand runs of the lane deck under KLU, figures from the
   lane's own code, schematic). With that 0.5 ns landing as the lane's own,
   the typical and slow_cold lanes on the blend ran (0 errors, 178.4 and
   172.2 mV, 0.277 and 0.268 V of Vbc), but the slow_hot lane stopped at
   899.85 ns in the same xq6, under KLU and under Sparse. The output-path
   bench now tries each landing with Sparse and then with KLU.

   The lane's landing now keeps its corners at 1 and 0.3 ns and adds the two
   at 0.1 and 0.03 ns before the clock start (attempt 10). With the blend,
   all four lanes ran to their last bit under KLU with no repeat: 0 errors
   over 127 bits at every corner, eyes of 178.3 (typ), 138.7 (slow_hot),
   172.4 (slow_cold) and 191.0 mV (fast_cold), and 0.277, 0.268, 0.268 and
   0.294 V of Vbc over the whole run (``signoff sim`` lane at each corner,
   2006, 1087, 1781 and 2113 CPU s, schematic). At fast_cold the largest Vbc
   is the 2.5 GHz clock buffer's, and the final stage's latches read
   0.282 V. The output-path bench gives 0.263, 0.241, 0.257 and 0.281 V. The
   blend is kept.

Output-path bench stopped at the clock start
   With the HBTs' self-heating on, the bench met NaN in the cascode at
   899.96 ns, and with it off 'Timestep too small' in a predriver follower at
   899.868 ns at typ and slow_hot. The bench retries with landing corners
   0.1 and 0.03 ns before the clocks start.

   At fast, 125 C with both supplies low, every landing under both solvers
   stopped 361.6 ns into the power-up with 'Timestep too small' in the bias
   block's replica pair xqrpa, while its replica loop was still settling. A
   0.5 ns maximum step stopped at 363.5 ns in the bandgap's xq1, and
   gmin=1e-13 at 363.1 ns. A 0.1 ns maximum step ran through, and so did
   the self-heating model on, which then stopped at the clock start as
   before. The bench's last try is therefore the first landing under KLU
   with a 0.1 ns step, which at that crossing gives 0.245 V of Vbc and
   1.163 V of Vce over the data with the extracted predriver, in 516 CPU s
   after 265 CPU s of failed tries (``signoff sim`` output_path at
   fast_cold, hand runs of the same deck for the steps).

   With the extracted predriver the slow_hot bench stops the same way, at
   503.4 ns in the bandgap's xq1 or the replica pair xqrpa, under every
   landing and solver with the 2 ns step, and runs only with the 0.1 ns step
   (clean-clone run on d148430: 312 CPU s of failed tries, then 470 s).
   Neither stop is helped by another landing, because it comes long before
   the first landing corner at 700 ns. KLU as the first solver ran the
   bench at typ in 354 CPU s, slow_cold in 384 s and fast_cold in 491 s,
   against 453, 478 and 583 s for Sparse in the same clean-clone run
   (``signoff sim`` output_path with the solvers' order swapped). Going
   straight to the fine step after a stop before the landing, and KLU
   first, would take about 700 CPU s off CI; neither is in the bench yet.

Design benches on the bias block's unit
   With the bias block's unit in place of the fixed 100 uA, serialiser_tran's
   operating point failed in the bandgap's xbias.xq1 at slow_hot and
   fast_cold, so the bench starts from the supply ramp as the lane does. It
   then passes at slow_hot, reads 0.3047 V of Vbc in xfinal.xodd1.xq2 at
   fast_cold, which the fixed unit had hidden, and stops 1.2 to 2.2 ns after
   the clocks start at typ whatever the landing, tolerance or step. front_tran
   could not reach an operating point at typ with the bias block and keeps
   its fixed unit.

Predriver layout
   ``signoff`` flattens a drawn block before Magic extracts it, and it has no
   black box for an analog block's subcell, so Magic reads each spiral's
   TopMetal2 and TopMetal1 as a wire from vcc to midp and midn. Its LVS then
   reports 20 nets against the schematic's 22, with every device and the
   other nets matched, and a lone spiral cell fails because its schematic
   holds no device. Both stay open in ``signoff/pending`` as tool rows. The
   project's own extraction stands in: the layout is flattened with the
   spiral cells taken out, the kit's KLayout LVS deck gives the devices,
   Magic gives the capacitance, and each spiral goes back as a two-pin black
   box on the nets that touch its drawn terminals, which must be the
   schematic's. ``signoff``'s pex check matches this netlist against the
   schematic.

   A kit marker over the spirals made Magic write a plain resistor, which
   ``signoff`` refuses, and the kit's inductor device measured the square
   spiral as d=0, so neither was kept.

   On the first extraction the collectors carried 8.5 to 9.0 fF of wiring
   and the follower bases 12.5 fF, most of it the 25 um MIM's Metal5 bottom
   plate, which the kit's cap_cmim model leaves out. predriver_ac's
   bandwidth fell from 17.8 to 10.2 GHz at typ and from 10.7 to 7.2 GHz at
   slow_hot, and the spiral's share of it at typ from 28.7 to 16.7% against
   the project row's 25%, because the spiral was sized on the schematic's
   26.2 fF node (``signoff sim`` predriver_ac on the extraction).

   The extraction first read the kit deck's MOS terminals in the order drain,
   gate, source, while the deck writes source, gate, drain, so every junction
   area sat on the other terminal. On the shift sinks the follower base then
   carried the outer diffusions. With the areas on their own terminals the
   collector node reads 46.2 fF at 257.8 ohm at typ (48.0 fF before the
   correction), against the schematic's 26.2 fF.

   spiral_pd was re-sized on the extracted node (step 5 in its design file):
   four turns of 2 um, 0.884 nH, 0.72 of the maximally flat value, because
   0.8 left 0.35 dB of collector peaking at fast_cold. On the extraction
   predriver_ac gives 14.1 GHz at typ (9.1 GHz with the spiral shorted,
   56% share), 8.4 GHz at slow_hot, 11.6 GHz at slow_cold and 23.6 GHz at
   fast_cold, collector peaking at most 0.0054 dB and step overshoot at most
   1.61% (``signoff sim`` predriver_ac at each corner, extracted). The
   spiral's self-resonance with its vcc end grounded fell from 53 to 32 GHz.

   The larger spiral moved its inner terminal 4 um outwards, off the load
   resistor's TopMetal1 landing, which the layout script had placed at a
   fixed distance. DRC stayed clean and the extraction, which then named the
   spirals' nets by hand, did not see the open. The extraction now finds each
   spiral's nets from the metal on its terminals and fails on an end that
   touches no net, and the layout reaches the terminal by a strap wherever
   the spiral's size puts it.

   The extraction keeps Magic's capacitance only between named nets and
   leaves out 10.4 fF that Magic puts on nodes with no label. That part of
   the wiring is missing from every simulation of the extraction, and which
   nodes carry it was not traced.

   A planted slip in a copy of the layout script, the substrate tie's pSD
   drawn flush with its Activ, is caught by DRC (pSD.c1). A follower drawn
   with two emitters instead of three makes the pex check report an error,
   which ``signoff``'s fault check does not count as a catch, and an open or
   a wrong spiral net stops the extraction before any check runs, so neither
   serves as the planted case.

Output stage
------------

Tail sink at 0.22 V
   The ten-unit sink gives 0.80 to 0.87 mA with its drain at 0.22 V, because
   the unit's overdrive is about 0.3 V. The same W/L at l=2u held 0.98 to
   1.01 mA from 0.34 V, but its drain capacitance recharged through the pair
   after every edge, with 12% overshoot and 0.326 V of transient Vbc at typ,
   so the unit's own size was kept.

Output cascode at Nx=8
   At 16 mA the cascode went into high injection and the vcas window at
   108 ohm closed to one point at slow_hot (Vbc 0.303 V). Nx=16 widened the
   window by about 48 mV, at the cost of 33 to 52 fF of collector capacitance.

Termination capacitance rose with the code
   An off leg hangs its switch's drain on the pad through the leg resistor.
   With 160 um switches this reached 73 fF at the slow_cold 108 ohm code;
   switches at 0.6 times that width give 51 fF.

Trim range
   A 2.5% step could not reach 46 ohm per side at slow_hot, because the
   switches' on-resistance rises 1.5 times there. The step is about 3% now.

level_up too slow
   With 0.5u/2u pMOS the output had not fallen 2.8 ns after the input at
   slow_hot. At 1u/1u it switches in 0.5 to 1.5 ns.

DR6 bench figures split
   Solver notes on stderr split the figure lines, so the bench prints every
   figure after its last analysis.

Front end
---------

cmos2cml tail starved at slow_cold
   With an 8 um input pair the sources sat at 0.31 V at vdd 1.08 V, because
   ss cold needs about 0.7 V of Vgs at 300 uA. A 32 um pair gives 0.41 V.

cmos2cml off-side emitter floated up
   The off-side cascode emitter floated to the cascode base less a leakage
   Vbe, 1.39 V at 125 C and 2.625 V with the bias disabled. A vdd-gated
   sg13_hv bleed on each emitter and a lower cascode base fixed it.

Gate coupling lifted the cmos2cml drains
   A rising input gate starts below threshold, because the sources sit about
   0.6 V up, so its Cgd lifted the drain while the cascode could not pull it
   down: 1.52 to 1.59 V at typ. 10 fF neutralising cap_cmim from each drain to
   the opposite gate and a bleed of about 10 uA bring the drain to 1.00 to
   1.20 V.

cmos2cml drain at 1.34 V when hot with high vcc
   The off-side thin-oxide drain sat at ``cmos2cml_vcas`` less the cascode's
   Vbe at its 10 uA bleed. That line follows vcc and the Vbe falls to about
   0.60 V at 125 C, so with vcc at 2.625 V the drain stood at 1.32 V before
   any edge, and the first typical lane run gave 1.34 V drain to bulk. An
   sg13_hv nMOS clamp now sits between each cascode emitter and its drain,
   with its gate on ``cmos2cml_vclamp``, a line built from 1.1 V above vss
   plus a replica clamp's Vgs at the bleed's density. The drain then stays
   near 1.1 V whatever vcc and temperature do (1.13 V in DC and 1.14 V peak
   at 125 C with both supplies high, typ and fast models), and the largest
   thin-oxide voltage of the block, 1.30 V, is now the input gate's own
   overshoot above vdd (``benches/cmos2cml_hot.sp``, row
   ``cmos2cml_hot_lv_stress``). Because the clamp, not the cascode base, now
   holds the drain down, ``cmos2cml_vcas`` moved from vcc - 0.70 V to
   vcc - 0.6 V, which takes the off-side cascode's Vce at fast_cold from
   1.55 V to 1.47 V.

TSPC flip-flops bootstrapped
   The first sel4 used TSPC flip-flops, which bootstrapped their floating
   third-stage nodes to 1.35 V at typ. Static master-slave flip-flops replaced
   them.

sel4 too slow
   The first sel4 gave 0.48 to 0.60 ns from window edge to CML output at typ,
   with a four-high NAND4 pull-down and ph270 carrying twice the load of the
   other phases. A larger phase buffer, a wider NAND4 and local clock
   inverters gave 0.30 to 0.54 ns at every corner.

sel4 inverter outputs kicked 57 mV past the rails
   In the lane at fast_cold, sel4 reached 1.35 V against 1.32 V. On a clean
   1.26 V rail (a design run of eight sel4 with their phase buffers, data
   from 100 ohm and a 60 fF load per output, not kept as a bench) every
   inverter in the capture chain overshot its
   rails by 30 to 57 mV when its input switched, worst at the output
   inverters that drive the mux (``slave0_nb`` and its kind). Three attempts
   at that node gave: half-size output inverters, 63 to 68 mV, because the
   input edge then outruns them; half-size buffers ahead of them, 47 mV
   there, but 50 mV on the storage inverters' outputs, which lost their
   load; a cap_cmim load of 10 to 19 fF on every storage, buffer and output
   node of the capture chain, 33 mV at most. The loads are kept. With them
   ``benches/front_tran.sp`` at slow_cold gives 0.46 to 0.59 ns from window
   edge to CML crossing, 2.06 ns of capture setup and no bit-order error.
   That bench's operating point fails at slow_hot with or without the loads
   (in a cmos2cml cascode), so slow_hot was not run.

Front-end bench started with no window open
   With every phase low at t = 0 no window was open, both cmos2cml inputs
   started low and the tails were off. ph180 and ph270 now start high, as in
   steady state.

sel4 at 1.45 V in the lane
   In the first typical lane run 223 of 1586 sg13_lv devices, all in sel4,
   exceeded 1.32 V (worst 1.452 V): floating mid-stack nodes in the
   clocked-inverter feedback and the NAND stacks were kicked past the rails by
   gate edges. sel4 was redesigned with 108 devices instead of 188:
   transmission-gate latches with a weak keeper on the storage node, two
   buffer inverters between each keeper loop and the mux, and a
   transmission-gate window tree driven by the phases. Its block bench gives
   1.26 V at typ and 1.31 V at fast_cold on a clean rail.

sel4 feedback inverter and storage node kicks
   A separate feedback inverter behind a feedback gate reached 99 mV past
   the rails at typ, and keeper latches with 0.3 um gates reached 107 mV
   below ground at fast_cold from the closing gate's channel charge. A keeper
   driving the storage node directly, 0.15 um gates and a 2.0/1.2 um storage
   inverter fixed both. A keeper of l 0.3 um then held the latches at
   fast_cold against a weakly passed high level, so the keeper is l 0.6 um.

sel4 mux charge and output load
   With the leaf taken from the storage inverter, the ph90 switch dumped mux
   charge into the storage node, 60 to 70 mV past the rail, and a single 9 um
   output inverter on the mux node made that charge large. Two buffer
   inverters before each leaf and a two-stage output buffer fixed it.

sel4 operating point at slow_cold
   With 6.0/3.6 um leaf inverters the slow_cold operating point of the front
   end failed, naming an HBT in cmos2cml. The present sizes converge, but
   only through gmin stepping.

Bias, duty-cycle corrector and decoupling
-----------------------------------------

Bias operating point stalled at slow_cold
   The plain operating point hung in source stepping with the cascode load,
   reporting NaN in the HBT temperature model. A ramped power-up transient
   replaced it, which also proves start-up.

Start-up node pulled below gnd
   The long-gate pull-up on ``enb`` coupled the enable edge into ``kick``,
   taking it 0.46 V below gnd (1.61 V on an sg13_lv device). The pull-up gate
   now sits on gnd and ``kick`` carries 150 fF.

Amplifier tail node pulled below gnd
   The enable edge gave 1.34 V on an sg13_lv device at fast_cold, and 150 fF
   on ``ntail`` fixes it. A slower enable inverter, tried first, left ``enb``
   high-impedance so the level-shift node coupled it to 1.84 V.

Bandgap core held in a second state
   The model bench's long-channel pulses at typ came out a third of their
   size, with no error from ngspice. Its operating point (KLU, after dynamic
   gmin stepping failed) had put the bandgap core in a second state, with
   both HBTs off and the core's current in R1 alone: na at 0.39 V, vref at
   0.39 V, vcas at 2.33 V and 8.8 mA in the terminations. The start-up sensed
   na with an nMOS, which already held ``kick`` low at 0.39 V, so nothing
   pushed the core out. The sensing device is now Qsk, a copy of Q1 at
   twice its area, whose current reaches ``kick`` through two mirrors against
   a 10 um long pull-up of 1.1 to 2.4 uA, so ``kick`` stays high until the
   core's PTAT current flows. Qsk first pulled ``kick`` down directly, which
   left it in saturation at 0.59 V of Vbc in the slow_hot lane run, over the
   0.3 V row. The same deck's operating point now lands on vref 0.98 to
   1.04 V at the four corners, within 2 mV of the old core where that found
   its right state, with Qsk's Vbc at most 0.19 V at slow_cold (hand runs of
   the model bench's long-channel deck, schematic). The pulse bench also
   checks that the pads carry 13 to 19 mA before the first launch, and fails
   otherwise.

cmos2cml cascode line stuck when disabled
   ``cmos2cml_vcas`` sat at 0.8 to 1.36 V and drew 0.1 to 0.2 mA with en low,
   because the follower pMOS had its well on the grounded line and its drain
   junction conducted. The follower and replica wells now go to vcc.

dcc base-collector bias too high
   Driving the input pair straight from data levels gave 0.335 V of Vbc at code
   -32, because the DAC current drops on the loads. Input emitter followers
   bring Vbc to -0.40 V or lower.

dcc gain per LSB varied with corner
   DAC units mirrored from the 16u/1u bias line changed ratio by about a third
   between typ and slow_cold (0.16 against 0.25%/LSB). They now take their gate
   from a local reference of 18 DAC units carrying one bias unit.

dcc centring
   The buffer gave 49% at code 0 for a 50% input at every corner. Eight fixed
   units on ``outn`` centre it.

FFE current followed 1/rppd
   Every sink unit was a bandgap current set by rppd, so the FFE bank carried
   13.1 to 18.6 mA over the corners while the calibrated pad load does not
   move, and the output cascode's base-collector bias reached 0.33 to 0.37 V
   where the unit ran high. The bias block now makes a second, absolute
   unit: an amplifier holds the ``rext`` pin at a 1.0 V reference (the core
   current through rppd, a fixed fraction of the bandgap voltage), and the
   pin's 10.0 kohm sets 100 uA. The FFE sinks are not saturated at the cold
   corners (a unit gives 94% of its current at 0.4 V of drain and 87% at
   0.2 V against its diode), so a plain mirror would still miss by several
   percent. Three replica segments, a tenth of a segment each on the three
   predriver outputs, regulate ``ffe_bias`` until one unit at the tail's own
   voltage carries the absolute unit. The CML stages keep the 1/rppd unit.
   The bank carries 15.98 mA at typ, 15.61 mA at slow_hot, 15.51 mA at
   slow_cold and 16.50 mA at fast_cold, and with Zout forced to 92 and
   108 ohm no output-stage HBT exceeds 0.260, 0.251, 0.243 and 0.275 V of
   Vbc (``benches/output_op.sp`` with the real bias block, whose ``vcas``
   sits 0.39 to 0.42 V below vcc, inside every corner's window, the
   narrowest being 0.37 to 0.44 V at fast_cold). The
   remaining spread is the reference's own, 0.98 V at the slow corners and
   1.04 V at fast_cold.

Reference amplifier railed
   The first absolute unit held the pin at 0.8 V through an nMOS follower
   under a pMOS diode with l = 2 um. The diode's Vsg left the follower 0.3 V
   of drain, so the amplifier's output sat at 2.44 V and the pin at 0.98 V
   against 1.05 V (typ). A 40/1 um diode brought the pin within 2 mV of its
   reference. The unit is now a pMOS source, mirrored straight to the
   replicas, as the note on the FFE loop below describes.

FFE gate follower lost its headroom
   An sg13_hv nMOS follower from the replicas' collector node to
   ``ffe_bias`` lost about 0.3 V to body effect, so the node rose to 2.16 V
   at slow_cold, the replica mirror fell into triode and the bank carried
   14.0 mA. The follower is now an npn13G2 with its collector 0.5 V under vcc,
   and the replica pairs' collectors sit under a cascode on ``vcas``, as the
   segments' do. The replica pairs' Vce fell from 1.74 V to 0.69 V at
   slow_cold.

FFE loop still settling when the clocks started
   In the first lane run with the absolute unit, ``ffe_bias`` was 0.70 V
   instead of 0.97 V when the clocks started at 400 ns, and the pads sat only
   0.1 V below vcc. The core started 130 to 150 ns after ``en``, because the
   start-up pull-up charging ``kick`` was 0.5/10 um, and the pin amplifier,
   whose tail hung on the late bias line, then slewed for another 300 ns.
   The pull-up is now 0.5/2 um, the amplifier drives a pMOS source with
   Miller compensation and its tail comes from the core's own mirror, and
   the replicas' pole capacitor is 10 pF, so in a ramp bench
   with ``en`` at 150 ns the core is up by 200 ns and the pads reach their
   level by 400 ns.

FFE gate follower at 1.76 V of Vce in standby
   With the bias disabled, ``ffe_bias`` is held at vss while the follower's
   collector sits near vcc through its resistor, and the standby bench gave
   1.756 V of Vce in ``xbias.xqfb`` at slow_cold (1.534 V at typ). An
   sg13_hv pMOS now switches the follower's supply off while disabled, on a
   new vcc-level line that is low when enabled (10 uA from vcc). The standby
   bench then gave 1.360 V at slow_cold and 1.483 V at fast_cold, where
   other HBTs set the worst figure (``signoff sim`` of ``standby``).

Replica cascode forward-biased at fast_cold
   The replica cascode Qrc has its base on vcas, which follows vcc, while its
   collector ncr sat one Vbe of the follower Qfb above ``ffe_bias``, which is
   referred to vss. At fast_cold ncr was 0.42 V under vcas, and the lane gave
   0.329 V (typ) and 0.418 V (fast_cold) of Vbc there. A 2.0 kohm rppd in the
   follower's emitter, carrying its one bias unit and bypassed by 5.4 pF so
   that the loop keeps its damping, now lifts ncr by 0.2 V. Without the
   bypass the loop rang with a period of about 100 ns. The replica mirror then
   has about 0.28 V of drain headroom at slow_cold, so the absolute-unit
   devices are twice as wide, and the FFE unit moves by 0.07 to 0.4% over the
   corners. Qrc's Vbc is 0.118, 0.066, -0.114 and 0.200 V at typ, slow_hot,
   slow_cold and fast_cold, and the FFE bias settles by 528 ns at slow_hot
   (hand runs of ``benches/bias_op.sp``, schematic). ncr moves about 0.55 V
   against vcc between slow_cold and the hot crossings with high vcc, more
   than the 0.35 V between Qrc's Vbc and the mirror's headroom, so Qrc still
   reaches 0.35 and 0.41 V at crossings C and D.

Replica cascode and follower saturated in standby
   With en low, the vcas clamp pulled the replica cascode Qrc's base to vcc
   while the ncr clamp pulled its collector toward vss, so about 0.19 mA ran
   through Qrc's base-collector junction and held vcas 0.5 V under vcc. The
   follower Qfb's base sat at 1.13 V with its collector floating. ``bias_op``
   gave 1.000 V of Vbc on Qrc and 0.984 V on Qfb at fast_cold, and through
   vcas the lane's FFE switching pairs took 0.56 to 0.72 V of Vbc during the
   power-up. Qrc's collector now sits on its own node nfold, which a clamp
   holds at vcc in standby, and the follower's base and ``ffe_bias`` are held
   at vss. ``bias_op`` now gives at most 0.150 V of standby Vbc in the block
   (fast_cold), 0.000 V on Qfb, vcas within 1 mV of vcc, and 21 to 27 uA from
   vcc in standby against 164 uA before (schematic, four corners and ten
   crossings).

Follower at 2.3 V of Vce at start-up
   The follower's collector supply followed en at once, while the absolute
   unit starts to flow 170 to 340 ns later, so Qfb reached 2.29 V of Vce at
   typ and 2.35 V at slow_cold (``bias_op``), and 2.10 V in the typical lane.
   A unit-ready detector now releases the replica loop and the follower's
   supply. An eighth-unit copy of the absolute unit runs into 100 kohm, and
   ``hold`` falls when that voltage passes an sg13_hv nMOS threshold. A
   level-shift pMOS sets the follower's base, which is fed from the collector
   through 500 ohm, so the collector never falls under the base. Qfb's
   start-up Vce is now at most 1.169 V (fast_cold) and its Vbc 0.000 V at
   every corner and crossing (``bias_op``, schematic).

Replica cascode collector referred to vss
   Qrc's collector sat at ``ffe_bias`` plus a Vbe plus the emitter drop,
   while its base follows vcc, so its Vbc reached 0.200 V at fast_cold and
   0.414 V at crossing B. The replica loop is now folded. nfold takes five
   copies of the absolute unit, and a copy of the vcas replica pMOS with its
   gate on the replica's gate passes two of them down to ncr, so nfold sits
   where the pad's low level sits, as a segment's collector does. Two units
   leave ncr through a mirror fed from a copy of the fold branch, so the fold
   units cancel. With one fold unit the replicas' start-up overshoot cut the
   fold device off, and nfold fell 0.63 V under vcas at E, -40 C. The
   follower now drives ``ffe_bias`` directly at two units, because its
   emitter resistor put a pole near 15 MHz under the loop's crossover and the
   start-up overshot by 90 mV. Qrc's Vbc is now at most 0.073 V enabled
   (crossing D) and 0.117 V at start-up (E, -40 C), a replica unit carries
   the absolute unit within -0.18 to +1.41%, and ``ffe_bias`` settles 271 to
   540 ns after en (``bias_op``, schematic). The block draws 0.73 mA more
   from vcc when enabled (2.26 mA at typ).

Start-up sensor over 0.3 V at slow_cold
   The bandgap's start-up sensor Qsk sat on na as a double copy of Q1, with
   its collector one Vsg of the diode pMOS Mk1 under vdd. During the core's
   start-up overshoot its current rose several times over, Mk1's Vsg rose
   with it, and Qsk reached 0.370 V of Vbc at slow_cold in ``bias_op`` and
   0.374 V in the slow_cold lane once the standby clamps were mended. Qsk now
   copies Q2 on nc, one R0 drop under na, which overshoots less, and Mk1 and
   Mk2 are twice as wide. Mk4 is twice Mk3, so kick is pulled down with the
   same current as before. Its start-up Vbc is now at most 0.185 V
   (slow_cold, ``signoff sim`` of ``bias_op``). The bench first kept reading
   Qsk's base at na after the base had moved to nc, and gave 0.234 V there,
   so the block's start-up row read high until the bench was corrected.
   Started from the old second operating point (na, nb and nc at
   0.39 V, kick low), the core still reaches its normal point at typ,
   slow_cold, E at -40 C, fast_cold, slow_hot and D, the last two with the
   HBTs' self-heating off (``bias_op``, schematic).

Replica pairs on a stand-in divider
   ``bias_op`` drove the six replica inputs from a divider at 0.6 vcc, above
   a predriver's real high level, and the replica pairs read 0.324 V of Vbc
   at slow_cold. The bench now drives them from one predriver behind a final
   mux held with its p output high. The real predriver showed a start-up
   case that the divider hid. Before its follower sinks conduct, its idle
   outputs rise with the bias line to 0.36 V under vcc at slow_cold, while
   nrc sits a Vbe under vcas, and the replica pairs reached 0.331 V at
   slow_cold and 0.335 V at E, -40 C. A wide pMOS diode, switched in until
   the unit is ready, now holds nrc about 0.55 V under vcc. Switched straight
   to vcc, nrc left the replica pairs at 1.72 V of Vce as the loop released.
   Over the four corners and ten crossings the block's largest Vbc is now
   0.104 V in standby, 0.224 V at start-up (the replica pairs at E, -40 C)
   and 0.201 V enabled, and its largest Vce 1.389 V (``bias_op``,
   schematic). The core's current, vref and
   the absolute unit moved by 0.02 to 0.30%.

Output cascode Vbc from the channel model
   The lane gave 0.311 V of Vbc in the output cascode at slow_cold. In
   ``benches/output_tran.sp`` at slow_cold the cascode peaked at 0.269 V with
   100 ohm at the pads and at 0.390 V with the long channel (hand runs,
   schematic). Each line of the fitted channel carried six 11.55 kohm shunts
   to ground, a constant conductance that a board's dielectric does not have,
   and about 1 mA left each pad through them (55 mV of the difference). The
   fit now keeps the shunt conductance's constant term at zero. The rest
   comes from the ladder's near-end impedance above 50 ohm at the bit rate,
   which lets the transition bits swing further at the pad.

Corrector code lines kicked past the rails
   The lane gave 1.327 V on a dcc code buffer pMOS at fast_cold. The steering
   switches' gate-drain capacitance couples the corrector's 5 GHz output swing
   onto the code lines, and one minimum inverter drove each line, although
   bit 5 carries 32 switches. Its high line rose 42 mV above vdd and its low
   line fell 33 mV below vss, in phase with the output, so the output
   inverter's pMOS saw 1.339 V with 48 mV of rail bounce
   (``benches/dcc_tran.sp`` at fast_cold, hand run, schematic). Each buffer
   now has two inverter units per DAC unit of its bit, which holds every line
   within 3 mV of its rail, and the largest sg13_lv voltage in the corrector
   is 1.286 V, 2.4 mV above the bounced rails. A series rppd of 1.4 to
   1.9 kohm ahead of each line protected the devices as well, but slowed the
   code steps, so that the dcd bench's 0.4 ns segments read a 2.3% larger
   step per code. The corrector's duty, step and range moved by less than
   0.02% of the period at typ.

Decap Q
   A 6.3 ohm damping resistor per unit gave a Q of 1.55 with 100 pF of device
   capacitance. It is 7 ohm per unit now.

Decoupling with ground pins
   With the vss pins the loop inductance of the shared rail doubles, and the
   rail's peak fell to 136 MHz at 0.82 ohm. A bench model of four lanes' ph0
   and phase charges on the rails gave 45 mV of bounce with the unit's old
   split (20 pF direct, 80 pF behind 1.8 ohm at units=8). Sweeping the direct
   share and the damping resistor in benches/rail_z.sp, 30 pF direct and 70 pF
   behind 22 ohm a unit gave the lowest bounce (42 mV in the bench model) at a
   Q of 1.36 to 1.41 (155 to 163 MHz, typ, slow_hot and fast_cold). 40 pF
   direct gave 34 mV but a Q of 1.9, and a lower resistance raised the Q at
   every split. The Q reaches 1.54 to 1.64 if the lanes' device capacitance
   is 100 pF rather than the 50 pF estimate.

Rail impedance bench had no DC solution
   Four parallel 1 nH inductors across the source failed gmin stepping. The
   bench merges them into one 0.25 nH.

Channels
--------

Per-metre fit gave the wrong loss
   Putting the line's whole R into a ladder that holds only 2 to 5% of its L
   left the loss 0.6 to 1.1 dB off between 1 and 3 GHz, even with 24 sections,
   because the ladder looks resistive below about 2 GHz. The ladder's own
   insertion loss is now fitted by least squares from the per-metre start.

Fit without the pads missed the target
   A fit without the pads gave 14.64 dB with 200 fF at each end. The 5 GHz
   targets are defined with the pads, and the connector length takes what
   remains.

Loss-only fit left the channel mismatched
   S11 was near -10 dB at 5 GHz and S22 near -7 dB at 10 GHz, because a large
   series R at the ladder's ends reflected the far pad's echo back along the
   lossless line. A match penalty at both ends brought the echo down, but the
   ladder of that time still lumped the loss, so the ends stayed off 100 ohm
   (next note).

Lumped channel loss mismatched both ends
   Six 10 ps sections carried all the loss with 3.5% of the line's
   inductance, so the long channel read 123 ohm differential at its near end
   at 5 GHz and the short one 83 ohm at its far end. Each cell now pairs the
   conductor's skin branch with a dielectric branch that is its exact dual
   (Rdiel Rskin = 2 Z0 squared, Cdiel = Lskin / 2 Z0 squared), so every cell
   stays near 50 ohm per side. Both ends read 97.1 to 107.6 ohm (long) and
   99.5 to 102.6 ohm (short) up to 5 GHz, with the loss at 14.007 and
   4.996 dB (``tests/test_channel.py``, ngspice AC of the committed
   netlists).

A line behind every cell doubled the time points
   ngspice's ideal line limits the time step to its own delay whenever the
   wave's slope changes at its ports. With four 432 ps lines the long channel
   took 2609 points after a ramp instead of 1337. One line with the cells at
   its two ends takes 1331.

Loss above 5 GHz came out 1.1 dB low
   The cell corners were capped at 10 GHz and the upper band weighted 0.3.
   Corners up to 40 GHz at full weight leave the fit within 0.15 dB up to
   10 GHz.

Fit stopped at its iteration limit
   The non-negative least-squares fit stopped on unscaled conductance columns.
   Normalising the target and raising the iteration limit fixed it.

Measurements
------------

Measures skipped with a raw file in batch mode
   ``ngspice -b -r`` skips every ``.meas`` in batch mode with a raw file
   named. The benches use a ``.control`` section with ``run`` and ``write``.

Inverted polarity gave fewer errors than expected
   A PRBS7 read inverted was expected to give about 63 errors, but a kit run
   gave 31, because the latency search also picks the sampling phase and near
   the crossing the received bits mix with their neighbours. The test asks only
   that errors appear, and the synthetic case asserts more than 42.

Raw test file ignored by git
   A hand-written ASCII raw file matched the ignore rule for waveforms. It is
   kept as ``tests/cases/hand_ascii_raw.txt``.

Logic
-----

Duty loop landed half an LSB low
   Each per-phase search ends on the code below its trip, so the mean of the
   two codes sat half an LSB low on average. At 45% input with a 1.5% detector
   offset the first RTL loaded code 19 (49.75%) where 20 was right. Adding one
   to the sum before halving gives code 20 (run_loops, RTL in Icarus).

FFE enable check read an unfinished bring-up
   Once the segments were enabled only in the ready state, the logic bench's
   profile check failed for both profiles. It read the enables after a fixed
   wait with the overrides set, while no comparator answered, so the
   bring-up ended in the error state with every segment off. The check now
   answers both comparators, waits for ready, and reads the enables there.

Harness hung on a failing comparator
   When a Python comparator raised, run_loops stopped answering while the
   simulation still waited for its answer. Closing the link on any error now
   ends the simulation, and the error reaches the caller.

Trim override could forward-bias the output cascode
   The override register went to ``trim_code`` unchanged, and the override
   runs the FFE segments in every state. At slow_hot the cascode's Vbc with
   the whole bank on one pad rises from 0.145 V at code 0 to 0.359 V at code
   15 (0.302 V at code 12), while at fast_cold no code passes 0.275 V (hand
   runs of the output stage's operating point over every code, schematic). An
   override code above 9 is now stored as 9 and flagged in status bit 9,
   which keeps 0.045 V for the 0.03 V that switching adds at the pads.

Segment turn-on stepped vcc by 16 mA
   All 16 FFE segments switched on in one ph0 cycle at the entry to ready,
   which rang the vcc decoupling at 227 to 252 MHz. The segments now turn on
   one every 8 ph0 cycles (25.6 ns), main bank first, then post, then pre, and
   ready rises on the edge after the last one. They all turn off in one cycle
   when the lane leaves ready, when enable is cleared and when the trim
   override is cleared. No transistor bench has run the turn-on.

Yosys read_verilog rejected the register block
   The post-count clamp used ``return`` inside a function, which ``read_verilog
   -sv`` does not parse. Assigning to the function's name lets both it and
   ``read_slang`` read the RTL.

Model
-----

Clocked pulse bench over its CPU budget
   The first pulse bench drove the three final muxes with the 5 GHz clock and
   fed them from sources in place of their retiming latches. At typ it took
   66 CPU s for 4 ns, because the clock edges held the step near 2 ps, so the
   57 ns that three separate 184 UI windows need would have cost about 900 s a
   channel. Each final mux is now a source through the mux's own rppd load,
   with 230 mV of swing and 25 ps edges. Without the clock the step grows to
   its 200 ps limit in the tails.

Far-end pulse sampled too coarsely
   With the clock gone, the step grew to 100 ps across the far-end pulse,
   because the ideal line behind the ladder sets no limit on it there. The
   three banks' pulses then differed by up to 10% near their peak, and the
   profile search chose pre 2, post 4 for the long channel. A source with a
   corner every 5 ps while the pulses passed fixed the sampling, but each
   corner cut the step to a tenth and the run needed 7317 time points. The
   far end is now taken from a second run of the same channel netlist and
   far-end load, driven by the transistor run's near-end voltages with a 2 ps
   step, which costs about 1 CPU s. Against a transistor run with a 4 ps step
   limit throughout, the bank pulses agree within 0.6% of the main cursor and
   the long channel's peak-distortion eye with pre 0, post 5 is 144.4 mV
   against 144.5 mV (typ, schematic, hand runs of the model bench's deck
   before the bias block gained its external resistor).

Pulse bench operating point failed under KLU
   With Sparse the transistor run spent most of its time factoring at
   slow_cold (77 of 160 CPU s), and KLU ran the same deck in 65 CPU s with
   pulses within 0.04% of the Sparse ones. With the bias block's external
   resistor, the KLU operating point failed at slow_cold on a singular matrix
   at the bias line, after the HBT self-heating model met NaN on its first
   guess. A 1e12 ohm shunt on every node cleared it for the short channel but
   not for the long one. A 1e9 ohm shunt (2 nA at the pads) cleared both, and
   the long channel's run took 40 CPU s against 103 s with Sparse, with its
   peak-distortion eye 0.1% from the Sparse one. The bench runs KLU with that
   shunt first and repeats a failed run with Sparse.

Model read high at slow_hot against the final stage
   The lane compared one PRBS7 period, 127 bits, and the model was taken
   against that window. The period is odd, so a window shows each pattern in
   one half-rate phase only, and at slow_hot single windows read 127.9 to
   136.7 mV where two periods gave 127.9 mV. Over 254 bits the slow_hot lane
   opened 129.7 mV with the loop's dcc code (-5) and the model 153.7 mV, 18.6%
   apart. With the code four steps higher (-1, clk5 near 51.2%) the lane fell
   to 114.3 mV, odd bits worst, and the model stayed at 153.7 mV, 34.5% apart
   (lane runs over 11 words, schematic with the extracted predriver). The
   model had driven each final mux output as a 205 mV source with 25 ps
   edges, alike for even and odd bits. The real muxes at slow_hot give 5 to
   10% less pulse area than that source, the odd bit least with clk5 above
   50%, and the source carried no duty at all.
   The fix takes the pulses through the real final stage and its clocks at
   the lane's codes, for one even and one odd bit, and replays each tap
   mux's output into the bank run. The model superposes each bit through its
   own parity's pulse. The first final stage runs started from the parked
   clocks and put the test bits 21 ns in, where the lane's compared bits see
   the clock. They gave 0.6% at the loop's code and 1.9% four steps above it,
   but took 100 to 800 CPU s a corner and stopped with 'Timestep too small'
   in the clock path at three corners with reltol 1e-3. The same runs with
   the HBTs' self-heating off cost about 90 CPU s but put the model 6.1% and
   7.8% from the lane, so self-heating stays on. Starting from the
   clock inputs' crossing gives the settled duty in 3 ns, at 52 to 127 CPU s
   with a 1e12 ohm shunt on every node, without which its operating point
   failed at slow_cold and fast_cold. The odd bit's all-zero window first
   overlapped the even test bit, which showed as an odd pulse of nearly no
   area, and now lies before the even bit. The bank run's operating point failed in the bias block with
   the final stage run's own '0' levels, 2.5 to 5 mV from the nominal ones,
   so the replay rides on the nominal levels. A PWL replay cut the step at
   every corner and cost 100 to 600 CPU s a channel, and a B source's
   ``pwl()`` with a breakpoint before each bit costs 37 to 45 s at slow_hot,
   with the eye 0.8% under the PWL replay's. With an ideal source on each
   predriver input, the bank run's operating point failed in the bandgap at
   slow_hot, or put 34 mA through the pads at slow_cold and fast_cold. The
   source now drives each input through the mux's own rppd load, as the old
   205 mV source did, and the operating point holds at every corner. That
   counts the predriver's load twice and moved the slow_hot eye by 0.2%.
   Over 254 bits the model now lies 1.4% (typ), 2.4% (slow_hot), 1.4%
   (slow_cold) and 2.6% (fast_cold) from the lane, and 7.4% at slow_hot
   four dcc steps above the loop's code, where the lane opens 114.3 mV (lane
   and lane_duty in the clean-clone run on d64fe33, schematic with the
   extracted predriver).

Impedance and duty loops
------------------------

Comparators' strobe edge
   Strobed six times from a kit flip-flop at fast_cold, zcal's latch put
   1.344 V across its keeper pMOS. The keeper's flip coupled the falling
   node through the keeper's own gates 84 mV below vss, after o1 and o2 had
   reached 1.308 V at the strobe edge. A slow sg13_lv inverter pair as the
   strobe driver gave 1.383 V, because its own output was kicked past the
   rails, and an sg13_hv pair 1.352 V. Two small inverters into 10 kohm of
   rppd on the strobe gates, with weaker o1 and o2 buffers, set nMOS and
   waiting pMOS, gave 1.312 V, but a dcd mismatch sample then left
   decisions near the trip undecided within the bench's 0.6 ns. With
   5 kohm the stress is 1.306 V at fast_cold and strobe to valid is 0.33 to
   0.36 ns there and 0.66 to 0.74 ns at the slow corners. The logic holds
   the strobe until valid, so the loop benches' bisection now holds each
   strobe for 1 ns, and every step decides at every corner
   (``comparator_stress``, ``dcd`` and ``termination``, schematic).

Latch x nodes overshot to 1.71 V
   With their own reset pMOS, the StrongARM's x nodes rose to 1.71 V at the
   strobe's rising edge in the first detector bench (typ), 0.39 V over the
   sg13_lv limit. They now reset through the cross-coupled nMOS alone and stay
   under vdd.

Latch read 1 with its n input 2.3 mV higher
   The set-reset stage and the ``valid`` gate loaded o1 and o2 through
   different NAND inputs, so the latch favoured one side. Each o node now
   drives one identical inverter, and a NOR set-reset stage and the ``valid``
   gate hang on those.

Kickback moved the zcal sense node by 2 mV
   The latch's input pair kicked the preamp outputs by about 0.25 V at every
   strobe, and the preamp's gate-drain capacitance carried it into ``sense``
   and ``ref``. 96 fF on each preamp output holds it to a fraction of a step.

Chopper switches read the two phases differently
   In the first detector the switches passed the 5 GHz clock into the filter
   and carried the divider's DC current. Their on-resistance varied over the
   clock swing, and the detector gave 2.6 mV per % in one phase and 1.5 mV per
   % in the other (typ). The clock is now divided and filtered ahead of the
   chopper, so the switches pass a DC level and carry no current.

Clock-run duty drifted with the HBTs' self-heating
   From an operating point with the clock parked, the duty at the final
   stage crept by 0.1% per ns for the whole 10 ns run, and sat 1.5 to 2% off
   the value without self-heating. The clock run of the characterisation uses
   a copy of the cells with ``selft=0``, which settles within 0.4 ns. The
   thermal asymmetry that a steady 40% or 60% clock leaves in the buffers is
   therefore not in the loop model.

Corrector settled slowly after a step down
   After a code step from +16 to -16 the duty at the final stage took about
   0.8 ns to settle, against 0.4 ns for a step up. The clock run only ever
   steps the code up.

Detector read the dcc's DC balance as duty
   Averaging the clock lines themselves, the detector read the DC shift of
   the corrector's DAC (0.18 mV per code at typ) along with the crossings, so
   the loop settled 0.5 to 1% off 50% at the ends of the code range. Over 8
   mismatch samples the worst was 1.67% against 1.5% (dcd bench, typ). An HBT
   limiter ahead of the divider now gives the filter a copy of the clock whose
   mean follows its crossings, and the typical error fell to 0.18%.

Detector comparator offset ran the corrector out of range
   The latch alone spread the trip by 6.8 mV (sigma at the filter) over 8
   samples, about 3% of duty, so in half of them one phase's trip search ran
   past code -32 and the mean of the two codes was wrong (up to 4.1%, dcd
   bench, typ). A preamp like the one in zcal now drives the latch. Widening
   the latch's cross-coupled devices instead (4 um by 0.5 um) slowed it so
   much that both o nodes fell before it regenerated and the set-reset stage
   saw set and reset together, so that change was undone. With the preamp at
   a gain of 9 the worst sample gave 1.75%, and with a 0.4 V load drop (gain
   12) 1.49% (dcd bench, typ, 8 samples). That sample's corrector gives
   53.6% at code 0 for a 50% clock, so at 55% in it cannot go below 51.2% even
   at code -32, and its margin is the corrector's range.

Clock-run operating point failed at fast_cold
   With the clock source parked at one level at t = 0, the operating point of
   the clock path failed at fast_cold in gmin and source stepping, and the
   transient operating point stopped with a time step too small in the dcc's
   input follower. Starting both clock lines half-way between their levels
   was not enough on its own. With a 1 Tohm shunt on every node as well
   (``rshunt``, 2.5 pA at vcc), the operating point converges at every corner.

Clock run failed again at fast_cold after the code buffers grew
   With the corrector's code buffers sized per bit, the duty
   characterisation's clock run lost its operating point at fast_cold, in
   every gmin and source stepping method with 1 Tohm shunts, and the lane's
   loop codes could not be found there. The run is now repeated with 1 Gohm
   shunts on every node when the first try fails. They carry a few nA, alike
   on both sides of the detector, and the repeated run gave 0.11% of duty
   error at fast_cold (``signoff sim`` of ``dcd``). This is a numerical
   workaround in the bench, not a change to the circuit.

Bisection struck the latch's balance point
   A perfectly matched latch strobed at exactly zero input had not decided
   when the strobe fell. The bisection starts a quarter of its last step off
   centre, and a step that is still undecided is taken as the trip, provided
   the decided steps change sign there.

Limiter pair's offset left outside the chopper
   With the chopper behind the limiter and the dividers, the worst of 8
   mismatch samples gave 2.04% of duty error against 1.5% (dcd bench, typ).
   Hand runs of that sample's clock deck with mismatch turned off one group
   at a time gave a clock offset of +10.3 mV as drawn, -2.0 mV with the
   limiter pair matched, +9.4 mV with the loads matched and +10.3 mV with the
   dividers matched. The kit draws each npn13G2 instance's area with a 10%
   sigma whatever its Nx, and this sample drew 0.678 for one side of the pair.
   A cascode HBT quad between the pair and its loads now steers the pair's
   currents straight or crossed with chop, so that the loads, dividers,
   filters and comparator sit inside the chopper, and each side of the pair
   is four Nx=1 devices in parallel, which halves its area sigma. Swapping the
   5 GHz clock ahead of the pair was not used, because a transmission gate of
   4 um hv devices measured 2.9 kohm at typ and 4.7 kohm at slow_cold. The
   worst sample then gave 1.00%, and 0.12 to 0.15% at the four corners (dcd
   bench, schematic).

Chopper switches barely conducted at slow_cold
   The hv pMOS switches of the first chopper had their sources near 0.96 V,
   so at slow_cold the comparator saw about 13 mV where typ gave 158 mV, and
   below about 14 mV at the limiter it could not decide within its strobe.
   The quad chopper switches currents at every corner, and the detector now
   gives 4.30 mV per % at slow_cold against 4.04 mV per % at typ.

Characterisation misread the comparator's sense at slow_cold
   With the quad chopper the slow_cold comparator stayed undecided within
   1.5 mV of its trip in one phase, so every decided step lay on one side and
   the rule that took the sense from the lowest decided step reported it
   inverted. The loop ended at 8.65% of duty error. The sense is now a vote of
   every decided step about the trip (``rises_through`` in
   ``saptx.loops``, with a test). The old rule was in the first detector's
   characterisation too.

Corrector range holds the worst sample
   In the worst mismatch sample the corrector itself gives 53.6% at code 0
   for a 50% clock, so at 55% in the loop needs about code -36 and stops at
   -32, which leaves 1.00%. The detector's own error is under 0.5% in every
   sample. The margin of ``duty_cycle_error_mismatch`` is therefore the
   corrector's range and matching, which were not changed.

Output-stage AC run near its CPU budget
   Each code's AC analysis of the output stage needs its own operating point,
   which takes dynamic gmin stepping (about 9 CPU s at typ, 14 s at
   fast_cold). Nodesets on the level shifters and segment enables and a larger
   iteration limit did not remove it. The termination bench took 60.1 CPU s at
   fast_cold with a 7-step zcal bisection, and the bisection now has 6 steps.

zcal preamp gate over the sg13_lv limit with rref open
   With ``rref`` open, the pin rises towards the replica node and ``sense``
   to about 2 vcc / 2.5. The sg13_lv input pair then had 1.99 V from gate to
   bulk at typ (zcal stress deck, schematic). The pair is now sg13_hv, so an
   open or shorted reference stresses no sg13_lv device. An open reference
   reads below the reference at every code and a shorted one above it, bias on
   or off. The first sg13_hv pair (20 um by 2 um) had about half the gain of
   the sg13_lv pair. Over 8 mismatch samples at typ its comparator offsets
   reached -4.5 and +5.5 mV, and two samples fell outside the bisection's 8 mV
   span (termination bench). A pair of 40 um by 4 um did no better in the
   samples it finished. A wider, shorter pair (80 um by 1 um) restores the
   gain (4.6 against 3.5 for the old pair in a DC run at typ), and the 8
   samples give 98.1 to 103.9 ohm (termination bench, typ, schematic). At
   slow_hot the search now ends on code 2 (98.8 ohm), where code 3 (101.2 ohm)
   is nearer by 0.05 ohm. The sg13_lv comparator ended on code 3 there with
   an offset of 1.1 mV, against 0.06 mV now. At slow_cold both end on code 4
   (98.4 ohm) next to code 5 (101.1 ohm).

dcd_detector limiter Vce reached 1.62 V at slow_cold
   The 600 ohm level shift left the limiter's collectors high enough that the
   off transistor had 1.62 V from collector to emitter at slow_cold and 1.60 V
   at fast_cold with the 5 GHz clock running (dcd stress deck, schematic,
   self-heating off), because the cold base-emitter drop pulls the emitters
   down. The shift is now 900 ohm, and the worst Vce is 1.48 V. The divider
   ahead of the chopper was raised from 0.45 to 0.477 to hold the comparator's
   common level, because with the lower collectors alone the comparator never
   decided at slow_cold (dcd bench). The duty error after correction is then
   0.04% at typ and at most 1.26% over 8 samples (dcd bench, schematic).

Latch hold stage over the sg13_lv limit with the strobe running (open)
   In both latches the NOR set-reset stage left its series pMOS node
   floating at vdd when both pMOS were off, and the upper device's turn-off
   lifted it by about 0.2 V, to 1.40 V from source to drain at typ and 1.48 V
   at fast_cold. Loads on the stack nodes held it to 1.30 V but slowed the
   dcd_detector comparator past its 0.6 ns strobe at slow_cold. Cross-coupled
   NAND2 gates failed the same way in mirror (1.50 V at fast_cold). The hold
   stage is now a cross-coupled keeper (pMOS 0.5u, nMOS 0.3u) set by two nMOS
   from the buffered latch outputs, with no series devices, and ``waiting``
   is a flat NOR whose middle node always has a path to a rail. A set pMOS
   driven straight from o1 and o2 made the comparator remember its last
   state at slow_cold, and a weaker keeper pMOS stalled the rising side. The
   worst sg13_lv figure is now 1.29 V at typ, 1.35 V at fast_cold, 1.28 V at
   slow_cold and 1.24 V at slow_hot, and both comparators decide 28 to 58 ps
   sooner (a hand stress deck that strobes each comparator six times,
   schematic). What is left is the strobe edge lifting o1 and o2 to 1.33 V
   inside the StrongARM and 40 to 90 mV Miller bumps past the rails at
   fast_cold. A 150 ps strobe edge gave 1.29 to 1.30 V, so a slower buffered
   strobe inside the comparator is the next step. The limit is still missed.

Crossed corners
---------------

The locked corners pair slow devices with low supplies and fast devices with
the cold end. The specification's ranges (supplies within 5%, -40 to 125 C)
also allow crossings that no locked corner pairs, and the design benches were
run once at the crossings below with ``benches/crossed.py``. All figures in
this section come from schematic simulation.

.. list-table::
   :header-rows: 1

   * - Crossing
     - MOS
     - R and C
     - HBT
     - vdd
     - vcc
     - Temperature
   * - A
     - ss
     - wcs
     - wcs
     - 1.26 V
     - 2.625 V
     - -40 C
   * - B
     - ff
     - bcs
     - bcs
     - 1.14 V
     - 2.375 V
     - 125 C
   * - C
     - tt
     - typ
     - typ
     - 1.26 V
     - 2.625 V
     - 125 C
   * - D
     - ff
     - bcs
     - bcs
     - 1.26 V
     - 2.625 V
     - 125 C
   * - E
     - ss
     - bcs
     - wcs
     - 1.2 V
     - 2.5 V
     - 27 C, and -40 C or 125 C
   * - F
     - ff
     - wcs
     - bcs
     - 1.2 V
     - 2.5 V
     - 27 C, and -40 C or 125 C

The script writes each crossing's model header from the kit's corner
libraries in the same form as ``signoff``, runs one ngspice at a time with one
thread, and keeps every run in its own folder (``build/crossed`` unless
``--out`` names another). It judges the figures that each bench prints, and
from the node voltages of every analysis it adds the device limits of the
architecture for each block in the deck: the largest Vce and Vbc of any
npn13G2, the largest voltage across any two terminals of any sg13_lv device,
and the lowest mean drain voltage of any bias-unit sink, which must stay at
0.2 V or above. E and F run at 27 C and at the temperature extreme that is
worse for the block. The AC benches, output_cap, bias_op and
serialiser_tran ran at both extremes, cmos2cml_slow at -40 C for E and 125 C
for F. You run one bench at one crossing with::

   python3 benches/crossed.py --bench serialiser_tran --crossing a

The script runs outside CI. Two of its cases stand in ``signoff/saptx.toml``
as project rows (``predriver_peaking_hot_high`` and
``final_mux_peaking_hot_high``), which run the AC benches at 125 C with both
supplies high at every locked corner.

Results
~~~~~~~

Each row is one run of ``benches/crossed.py`` on the tree of this stage
before its sel4, clock-buffer and duty-detector changes, schematic. Vbc, Vce,
tail and sg13_lv are the worst over the blocks in the deck. For ``bias_op``
the replica cascode's Vbc is given enabled and with en low, and the
follower's Vce after en rises is given too, although no check judges it. The
serialiser rows were run with HBT self-heating off, because their operating
point fails with it, except E at -40 C, which converged with it on.
``dcc_tran`` gives its LSB and code-0 duty for a 55% input, and its sg13_lv
figure is the code buffers' worst with 50 mV of rail bounce. ``output_op``
ran at A to D and at E and F at 125 C. The bench ``dcd`` ran at C and D on
the new detector (below the table). The script, its
``.control`` handling and two bench decks were corrected during these runs,
as the notes below say.

.. list-table::
   :header-rows: 1
   :widths: 14 10 60 16

   * - Bench
     - Crossing
     - Figures
     - Outcome
   * - predriver_ac
     - A
     - peaking 0.037 dB, 7.28 GHz; Vbc 0.067 V, Vce 1.23 V, tail 0.49 V
     - pass
   * - predriver_ac
     - B
     - peaking 0.030 dB, 8.28 GHz; Vbc 0.093 V, Vce 1.02 V, tail 0.61 V
     - pass
   * - predriver_ac
     - C
     - peaking 0.025 dB, 7.20 GHz; Vbc 0.065 V, Vce 1.06 V, tail 0.80 V
     - pass
   * - predriver_ac
     - D
     - peaking 0.030 dB, 8.42 GHz; Vbc 0.091 V, Vce 1.03 V, tail 0.85 V
     - pass
   * - predriver_ac
     - E
     - peaking 0.033 dB, 7.43 GHz; Vbc 0.092 V, Vce 1.13 V, tail 0.51 V
     - pass
   * - predriver_ac
     - E, -40 C
     - peaking 0.040 dB, 7.93 GHz; Vbc 0.095 V, Vce 1.18 V, tail 0.41 V
     - pass
   * - predriver_ac
     - E, 125 C
     - peaking 0.023 dB, 6.70 GHz; Vbc 0.086 V, Vce 1.06 V, tail 0.67 V
     - pass
   * - predriver_ac
     - F
     - peaking 0.039 dB, 8.38 GHz; Vbc 0.075 V, Vce 1.15 V, tail 0.52 V
     - pass
   * - predriver_ac
     - F, -40 C
     - peaking 0.051 dB, 8.87 GHz; Vbc 0.065 V, Vce 1.20 V, tail 0.41 V
     - pass
   * - predriver_ac
     - F, 125 C
     - peaking 0.027 dB, 7.62 GHz; Vbc 0.090 V, Vce 1.07 V, tail 0.68 V
     - pass
   * - final_mux_ac
     - A
     - peaking 0.014 dB, 22.22 GHz; Vbc 0.221 V, Vce 1.23 V, tail 0.48 V
     - pass
   * - final_mux_ac
     - B
     - peaking 0.013 dB, 37.76 GHz; Vbc 0.109 V, Vce 1.08 V, tail 0.60 V
     - pass
   * - final_mux_ac
     - C
     - peaking 0.011 dB, 27.16 GHz; Vbc 0.121 V, Vce 1.08 V, tail 0.80 V
     - pass
   * - final_mux_ac
     - D
     - peaking 0.013 dB, 37.48 GHz; Vbc 0.111 V, Vce 1.08 V, tail 0.85 V
     - pass
   * - final_mux_ac
     - E
     - peaking 0.013 dB, 30.73 GHz; Vbc 0.171 V, Vce 1.14 V, tail 0.51 V
     - pass
   * - final_mux_ac
     - E, -40 C
     - peaking 0.015 dB, 31.59 GHz; Vbc 0.221 V, Vce 1.18 V, tail 0.41 V
     - pass
   * - final_mux_ac
     - E, 125 C
     - peaking 0.010 dB, 29.49 GHz; Vbc 0.109 V, Vce 1.08 V, tail 0.67 V
     - pass
   * - final_mux_ac
     - F
     - peaking 0.016 dB, 25.39 GHz; Vbc 0.146 V, Vce 1.16 V, tail 0.51 V
     - pass
   * - final_mux_ac
     - F, -40 C
     - peaking 0.019 dB, 24.75 GHz; Vbc 0.198 V, Vce 1.21 V, tail 0.40 V
     - pass
   * - final_mux_ac
     - F, 125 C
     - peaking 0.012 dB, 25.73 GHz; Vbc 0.131 V, Vce 1.08 V, tail 0.68 V
     - pass
   * - output_cap
     - A
     - code 8 at 108.6 ohm, nearest 100 ohm 100.1 ohm, return loss 11.8 dB, 327 fF a side; Vbc 0.265 V, Vce 1.02 V, tail 0.59 V, sg13_lv 1.26 V
     - pass
   * - output_cap
     - B
     - code 14 at 111.2 ohm, nearest 100 ohm 101.4 ohm, return loss 11.1 dB, 352 fF a side; Vbc 0.265 V, Vce 0.86 V, tail 0.66 V, sg13_lv 1.14 V
     - pass, 352 fF against the 350 fF allocation
   * - output_cap
     - C
     - code 10 at 108.5 ohm, nearest 100 ohm 99.8 ohm, return loss 11.3 dB, 345 fF a side; Vbc 0.261 V, Vce 0.87 V, tail 0.87 V, sg13_lv 1.26 V
     - pass
   * - output_cap
     - D
     - code 14 at 111.1 ohm, nearest 100 ohm 101.0 ohm, return loss 11.1 dB, 351 fF a side; Vbc 0.265 V, Vce 0.86 V, tail 0.90 V, sg13_lv 1.26 V
     - pass, 351 fF against the 350 fF allocation
   * - output_cap
     - E
     - code 14 at 109.8 ohm, nearest 100 ohm 100.6 ohm, return loss 11.2 dB, 353 fF a side; Vbc 0.261 V, Vce 0.97 V, tail 0.56 V, sg13_lv 1.20 V
     - pass, 353 fF against the 350 fF allocation
   * - output_cap
     - E, -40 C
     - code 14 at 109.0 ohm, nearest 100 ohm 99.5 ohm, return loss 11.3 dB, 346 fF a side; Vbc 0.266 V, Vce 1.02 V, tail 0.47 V, sg13_lv 1.20 V
     - pass
   * - output_cap
     - E, 125 C
     - code 13 at 108.5 ohm, nearest 100 ohm 99.9 ohm, return loss 11.0 dB, 360 fF a side; Vbc 0.255 V, Vce 0.89 V, tail 0.71 V, sg13_lv 1.20 V
     - pass, 360 fF against the 350 fF allocation
   * - output_cap
     - F
     - code 9 at 111.4 ohm, nearest 100 ohm 99.0 ohm, return loss 11.6 dB, 328 fF a side; Vbc 0.267 V, Vce 0.94 V, tail 0.62 V, sg13_lv 1.20 V
     - pass
   * - output_cap
     - F, -40 C
     - code 9 at 110.0 ohm, nearest 100 ohm 100.2 ohm, return loss 11.9 dB, 321 fF a side; Vbc 0.269 V, Vce 0.99 V, tail 0.52 V, sg13_lv 1.20 V
     - pass
   * - output_cap
     - F, 125 C
     - code 8 at 110.6 ohm, nearest 100 ohm 99.1 ohm, return loss 11.5 dB, 333 fF a side; Vbc 0.265 V, Vce 0.86 V, tail 0.78 V, sg13_lv 1.20 V
     - pass
   * - rail_z
     - A
     - Q 1.40 at 162 MHz, 0.96 ohm
     - pass
   * - rail_z
     - B
     - Q 1.41 at 157 MHz, 0.99 ohm
     - pass
   * - rail_z
     - C
     - Q 1.36 at 161 MHz, 0.96 ohm
     - pass
   * - rail_z
     - D
     - Q 1.41 at 157 MHz, 0.99 ohm
     - pass
   * - rail_z
     - E
     - Q 1.42 at 156 MHz, 0.99 ohm
     - pass
   * - rail_z
     - E, 125 C
     - Q 1.41 at 157 MHz, 0.99 ohm
     - pass
   * - rail_z
     - F
     - Q 1.40 at 162 MHz, 0.96 ohm
     - pass
   * - rail_z
     - F, 125 C
     - Q 1.41 at 163 MHz, 0.97 ohm
     - pass
   * - bias_op
     - A
     - unit 93.0 uA, FFE unit 97.5 uA, vcas -0.413 V and cmos2cml_vcas -0.624 V from vcc, settles in 382 ns (FFE 401 ns); sg13_lv 1.29 V on, 1.26 V off; Qrc Vbc 0.104 V enabled, 0.982 V in standby; Qfb Vce 0.93 V, 2.46 V after en rises
     - fail: bias Vbc 0.982 V (XQrc, en low); Qfb Vce 2.46 V after en rises (not judged)
   * - bias_op
     - B
     - unit 109.0 uA, FFE unit 96.9 uA, vcas -0.396 V and cmos2cml_vcas -0.595 V from vcc, settles in 377 ns (FFE 404 ns); sg13_lv 1.15 V on, 1.14 V off; Qrc Vbc 0.189 V enabled, 0.871 V in standby; Qfb Vce 0.82 V, 2.04 V after en rises
     - fail: bias Vbc 0.871 V (XQrc, en low); Qfb Vce 2.04 V after en rises (not judged)
   * - bias_op
     - C
     - unit 100.2 uA, FFE unit 98.2 uA, vcas -0.414 V and cmos2cml_vcas -0.625 V from vcc, settles in 413 ns (FFE 363 ns); sg13_lv 1.28 V on, 1.26 V off; Qrc Vbc 0.352 V enabled, 0.864 V in standby; Qfb Vce 1.00 V, 2.16 V after en rises
     - fail: bias Vbc 0.864 V (XQrc, en low) and 0.352 V enabled; Qfb Vce 2.16 V after en rises (not judged)
   * - bias_op
     - D
     - unit 112.0 uA, FFE unit 98.7 uA, vcas -0.411 V and cmos2cml_vcas -0.622 V from vcc, settles in 356 ns (FFE 307 ns); sg13_lv 1.27 V on, 1.26 V off; Qrc Vbc 0.414 V enabled, 0.875 V in standby; Qfb Vce 1.05 V, 2.13 V after en rises
     - fail: bias Vbc 0.875 V (XQrc, en low) and 0.414 V enabled; Qfb Vce 2.13 V after en rises (not judged)
   * - bias_op
     - E
     - unit 109.4 uA, FFE unit 95.7 uA, vcas -0.398 V and cmos2cml_vcas -0.599 V from vcc, settles in 360 ns (FFE 379 ns); sg13_lv 1.22 V on, 1.20 V off; Qrc Vbc 0.070 V enabled, 0.932 V in standby; Qfb Vce 0.82 V, 2.32 V after en rises
     - fail: bias Vbc 0.932 V (XQrc, en low); Qfb Vce 2.32 V after en rises (not judged)
   * - bias_op
     - E, -40 C
     - unit 110.2 uA, FFE unit 95.1 uA, vcas -0.397 V and cmos2cml_vcas -0.598 V from vcc, settles in 328 ns (FFE 364 ns); sg13_lv 1.22 V on, 1.20 V off; Qrc Vbc -0.002 V enabled, 0.981 V in standby; Qfb Vce 0.81 V, 2.39 V after en rises
     - fail: bias Vbc 0.981 V (XQrc, en low); Qfb Vce 2.39 V after en rises (not judged)
   * - bias_op
     - E, 125 C
     - unit 107.5 uA, FFE unit 96.0 uA, vcas -0.400 V and cmos2cml_vcas -0.598 V from vcc, settles in 418 ns (FFE 446 ns); sg13_lv 1.22 V on, 1.20 V off; Qrc Vbc 0.182 V enabled, 0.850 V in standby; Qfb Vce 0.83 V, 2.14 V after en rises
     - fail: bias Vbc 0.850 V (XQrc, en low); Qfb Vce 2.14 V after en rises (not judged)
   * - bias_op
     - F
     - unit 93.9 uA, FFE unit 99.5 uA, vcas -0.417 V and cmos2cml_vcas -0.628 V from vcc, settles in 377 ns (FFE 364 ns); sg13_lv 1.22 V on, 1.20 V off; Qrc Vbc 0.166 V enabled, 0.952 V in standby; Qfb Vce 0.92 V, 2.29 V after en rises
     - fail: bias Vbc 0.952 V (XQrc, en low); Qfb Vce 2.29 V after en rises (not judged)
   * - bias_op
     - F, -40 C
     - unit 95.0 uA, FFE unit 99.8 uA, vcas -0.421 V and cmos2cml_vcas -0.634 V from vcc, settles in 346 ns (FFE 350 ns); sg13_lv 1.22 V on, 1.20 V off; Qrc Vbc 0.086 V enabled, 0.999 V in standby; Qfb Vce 0.91 V, 2.36 V after en rises
     - fail: bias Vbc 0.999 V (XQrc, en low); Qfb Vce 2.36 V after en rises (not judged)
   * - bias_op
     - F, 125 C
     - unit 92.0 uA, FFE unit 99.0 uA, vcas -0.410 V and cmos2cml_vcas -0.616 V from vcc, settles in 433 ns (FFE 383 ns); sg13_lv 1.21 V on, 1.20 V off; Qrc Vbc 0.297 V enabled, 0.873 V in standby; Qfb Vce 0.93 V, 2.10 V after en rises
     - fail: bias Vbc 0.873 V (XQrc, en low); Qfb Vce 2.10 V after en rises (not judged)
   * - zcal
     - A
     - trip code 5, offset 0.12 mV, replica 427 to 704 ohm
     - pass
   * - zcal
     - B
     - trip code 10, offset 0.00 mV, replica 370 to 595 ohm
     - pass
   * - zcal
     - C
     - trip code 7, offset 0.11 mV, replica 407 to 658 ohm
     - pass
   * - zcal
     - D
     - trip code 10, offset 0.04 mV, replica 365 to 595 ohm
     - pass
   * - zcal
     - E
     - trip code 10, offset 0.05 mV, replica 371 to 587 ohm
     - pass
   * - zcal
     - E, -40 C
     - trip code 11, offset 0.01 mV, replica 363 to 583 ohm
     - pass
   * - zcal
     - E, 125 C
     - trip code 10, offset 0.07 mV, replica 386 to 596 ohm
     - pass
   * - zcal
     - F
     - trip code 5, offset 0.03 mV, replica 419 to 708 ohm
     - pass
   * - zcal
     - F, -40 C
     - trip code 6, offset -0.14 mV, replica 410 to 702 ohm
     - pass
   * - zcal
     - F, 125 C
     - trip code 4, offset -0.00 mV, replica 434 to 720 ohm
     - pass
   * - output_op
     - A
     - 108 ohm: code 8 at 109.0 ohm, Vbc 0.266 V, Vce 0.98 V; 92 ohm: code 1 at 90.8 ohm, Vbc 0.265 V; tail 0.59 V; vcas 0.412 V below vcc, window 0.355 to 0.445 V
     - pass on the bench's figures; the device limits read 0.452 V of Vbc from the vcas window sweep, which crossed.py now leaves out
   * - output_op
     - B
     - 108 ohm: code 14 at 111.3 ohm, Vbc 0.251 V, Vce 0.84 V; 92 ohm: code 7 at 91.1 ohm, Vbc 0.244 V; tail 0.65 V; vcas 0.392 V below vcc, window 0.355 to 0.445 V
     - pass on the bench's figures; the device limits read 0.451 V of Vbc from the vcas window sweep, which crossed.py now leaves out
   * - output_op
     - C
     - 108 ohm: code 10 at 108.9 ohm, Vbc 0.265 V, Vce 0.83 V; 92 ohm: code 3 at 90.5 ohm, Vbc 0.264 V; tail 0.87 V; vcas 0.408 V below vcc, window 0.349 to 0.449 V
     - fail: bias Vbc 0.358 V (XQrc, enabled)
   * - output_op
     - D
     - 108 ohm: code 14 at 111.2 ohm, Vbc 0.261 V, Vce 0.82 V; 92 ohm: code 7 at 90.3 ohm, Vbc 0.260 V; tail 0.90 V; vcas 0.406 V below vcc, window 0.375 to 0.445 V
     - fail: bias Vbc 0.420 V (XQrc, enabled)
   * - output_op
     - E, 125 C
     - 108 ohm: code 13 at 108.7 ohm, Vbc 0.252 V, Vce 0.86 V; 92 ohm: code 6 at 91.0 ohm, Vbc 0.251 V; tail 0.71 V; vcas 0.394 V below vcc, window 0.335 to 0.455 V
     - pass
   * - output_op
     - F, 125 C
     - 108 ohm: code 7 at 108.2 ohm, Vbc 0.260 V, Vce 0.82 V; 92 ohm: code 0 at 90.1 ohm, Vbc 0.259 V; tail 0.78 V; vcas 0.405 V below vcc, window 0.355 to 0.445 V
     - fail: bias Vbc 0.303 V (XQrc, enabled)
   * - dcc_tran
     - A
     - LSB 0.319%, code 0 at 57.31% for a 55% input, monotonic 1; dcc Vbc 0.247 V, Vce 1.20 V, sg13_lv 1.286 V with bounce; Vbc 0.249 V, Vce 1.20 V, tail 0.63 V, sg13_lv 1.29 V
     - fail on the deck's stale xbuf.loadp and xbuf.loadn lines only (fixed); clk_buffer Vbc 0.234 V
   * - dcc_tran
     - B
     - LSB 0.223%, code 0 at 56.24% for a 55% input, monotonic 1; dcc Vbc 0.248 V, Vce 1.04 V, sg13_lv 1.167 V with bounce; Vbc 0.249 V, Vce 1.04 V, tail 0.57 V, sg13_lv 1.17 V
     - pass
   * - dcc_tran
     - C
     - LSB 0.286%, code 0 at 56.91% for a 55% input, monotonic 1; dcc Vbc 0.255 V, Vce 1.05 V, sg13_lv 1.286 V with bounce; Vbc 0.358 V, Vce 1.05 V, tail 0.73 V, sg13_lv 1.29 V
     - fail: bias Vbc 0.359 V (XQrc, enabled)
   * - dcc_tran
     - D
     - LSB 0.235%, code 0 at 56.26% for a 55% input, monotonic 1; dcc Vbc 0.262 V, Vce 1.05 V, sg13_lv 1.287 V with bounce; Vbc 0.419 V, Vce 1.05 V, tail 0.77 V, sg13_lv 1.29 V
     - fail: bias Vbc 0.420 V (XQrc, enabled)
   * - dcc_tran
     - E
     - LSB 0.213%, code 0 at 56.19% for a 55% input, monotonic 1; dcc Vbc 0.250 V, Vce 1.15 V, sg13_lv 1.227 V with bounce; Vbc 0.254 V, Vce 1.15 V, tail 0.53 V, sg13_lv 1.23 V
     - pass
   * - dcc_tran
     - E, -40 C
     - LSB 0.212%, code 0 at 56.09% for a 55% input, monotonic 1; dcc Vbc 0.244 V, Vce 1.20 V, sg13_lv 1.227 V with bounce; Vbc 0.262 V, Vce 1.20 V, tail 0.51 V, sg13_lv 1.23 V
     - pass
   * - dcc_tran
     - F
     - LSB 0.325%, code 0 at 57.34% for a 55% input, monotonic 1; dcc Vbc 0.255 V, Vce 1.13 V, sg13_lv 1.226 V with bounce; Vbc 0.242 V, Vce 1.13 V, tail 0.66 V, sg13_lv 1.23 V
     - pass
   * - dcc_tran
     - F, 125 C
     - LSB 0.339%, code 0 at 57.56% for a 55% input, monotonic 1; dcc Vbc 0.254 V, Vce 1.04 V, sg13_lv 1.226 V with bounce; Vbc 0.303 V, Vce 1.04 V, tail 0.70 V, sg13_lv 1.23 V
     - fail: bias Vbc 0.303 V (XQrc, enabled)
   * - serialiser_tran
     - A
     - errors 0, 0, 0 of 96; eye 540 mV; Vbc cml_latch 0.285, cml_mux 0.280, clk_buffer 0.288, final_mux 0.294 V; Vce 1.37 V (predriver); tail 0.59 V; HBT self-heating off
     - pass
   * - serialiser_tran
     - B
     - errors 0, 0, 0 of 96; eye 430 mV; Vbc cml_latch 0.240, cml_mux 0.237, clk_buffer 0.245, final_mux 0.241 V; Vce 1.15 V (predriver); tail 0.68 V; HBT self-heating off
     - pass
   * - serialiser_tran
     - C
     - errors 0, 0, 0 of 96; eye 484 mV; Vbc cml_latch 0.269, cml_mux 0.266, clk_buffer 0.267, final_mux 0.268 V; Vce 1.20 V (predriver); tail 0.89 V; HBT self-heating off
     - pass
   * - serialiser_tran
     - D
     - errors 0, 0, 0 of 96; eye 440 mV; Vbc cml_latch 0.244, cml_mux 0.241, clk_buffer 0.248, final_mux 0.247 V; Vce 1.15 V (predriver); tail 0.93 V; HBT self-heating off
     - pass
   * - serialiser_tran
     - E
     - errors 0, 0, 0 of 96; eye 428 mV; Vbc cml_latch 0.236, cml_mux 0.234, clk_buffer 0.244, final_mux 0.237 V; Vce 1.25 V (predriver); tail 0.59 V; HBT self-heating off
     - pass
   * - serialiser_tran
     - E, -40 C
     - errors 0, 0, 0 of 96; eye 433 mV; Vbc cml_latch 0.234, cml_mux 0.232, clk_buffer 0.245, final_mux 0.239 V; Vce 1.29 V (predriver); tail 0.51 V; HBT self-heating on
     - pass
   * - serialiser_tran
     - E, 125 C
     - errors 0, 0, 2 of 96; eye -91 mV; Vbc cml_latch 0.237, cml_mux 0.237, clk_buffer 0.242, final_mux 0.230 V; Vce 1.18 V (predriver); tail 0.73 V; HBT self-heating off
     - fail: 2 errors on the post tap, main eye 63 mV, with the bench's fixed 100 uA unit; 0 errors and eyes of 434 to 440 mV with the bias block's 107.5 uA
   * - serialiser_tran
     - F
     - errors 0, 0, 0 of 96; eye 545 mV; Vbc cml_latch 0.289, cml_mux 0.282, clk_buffer 0.289, final_mux 0.299 V; Vce 1.30 V (predriver); tail 0.63 V; HBT self-heating off
     - pass
   * - serialiser_tran
     - F, -40 C
     - errors 0, 0, 0 of 96; eye 550 mV; Vbc cml_latch 0.288, cml_mux 0.275, clk_buffer 0.290, final_mux 0.297 V; Vce 1.35 V (predriver); tail 0.54 V; HBT self-heating off
     - pass
   * - serialiser_tran
     - F, 125 C
     - errors 0, 0, 0 of 96; eye 544 mV; Vbc cml_latch 0.295, cml_mux 0.289, clk_buffer 0.289, final_mux 0.299 V; Vce 1.22 V (predriver); tail 0.79 V; HBT self-heating off
     - pass
   * - cmos2cml_slow
     - A
     - tail 0.508 V, swing 269 mV; Vbc 0.309 V, Vce 1.71 V, tail 0.45 V, sg13_lv 1.24 V
     - fail: load latch Vbc 0.309 V (fixed unit); cmos2cml Vce 1.71 V from the bench divider, 1.47 V with the divider at the bias block's level
   * - cmos2cml_slow
     - B
     - tail 0.537 V, swing 222 mV; Vbc 0.258 V, Vce 1.46 V, tail 0.50 V, sg13_lv 1.11 V
     - pass
   * - cmos2cml_slow
     - C
     - tail 0.609 V, swing 248 mV; Vbc 0.284 V, Vce 1.55 V, tail 0.56 V, sg13_lv 1.24 V
     - pass
   * - cmos2cml_slow
     - D
     - tail 0.602 V, swing 224 mV; Vbc 0.261 V, Vce 1.54 V, tail 0.57 V, sg13_lv 1.23 V
     - pass
   * - cmos2cml_slow
     - E
     - tail 0.473 V, swing 224 mV; Vbc 0.260 V, Vce 1.62 V, tail 0.41 V, sg13_lv 1.18 V
     - fail: cmos2cml Vce 1.617 V from the bench divider, 1.39 V with the divider at the bias block's level
   * - cmos2cml_slow
     - E, -40 C
     - tail 0.449 V, swing 223 mV; Vbc 0.263 V, Vce 1.68 V, tail 0.39 V, sg13_lv 1.19 V
     - fail: cmos2cml Vce 1.676 V from the bench divider, 1.45 V with the divider at the bias block's level
   * - cmos2cml_slow
     - F
     - tail 0.573 V, swing 269 mV; Vbc 0.309 V, Vce 1.59 V, tail 0.53 V, sg13_lv 1.17 V
     - fail: load latch Vbc 0.309 V (fixed unit)
   * - cmos2cml_slow
     - F, 125 C
     - tail 0.616 V, swing 270 mV; Vbc 0.308 V, Vce 1.49 V, tail 0.57 V, sg13_lv 1.17 V
     - fail: load latch Vbc 0.308 V (fixed unit)
   * - front_tran
     - A
     - delay 0.38 to 0.42 ns, bit order errors 0, setup 2.13 ns, hold 1.02 ns; sg13_lv sel4 1.326, cmos2cml 1.303, phase_buffer 1.303 V
     - fail: load latch Vbc 0.312 V (fixed unit); cmos2cml Vce 1.732 V (bench divider); sel4 sg13_lv 1.326 V in an output inverter pMOS
   * - front_tran
     - B
     - no figures
     - no figures: 'Timestep too small' at 0.435 ns in a cmos2cml HBT, with HBT self-heating on and off
   * - front_tran
     - C
     - delay 0.36 to 0.39 ns, bit order errors 0, setup 2.17 ns, hold 1.00 ns; sg13_lv sel4 1.295, cmos2cml 1.287, phase_buffer 1.282 V
     - pass
   * - front_tran
     - D
     - no figures
     - no figures: 'Timestep too small' at 3.635 ns in a cmos2cml HBT (self-heating on)
   * - front_tran
     - E
     - delay 0.43 to 0.49 ns, bit order errors 0, setup 2.09 ns, hold 1.05 ns; sg13_lv sel4 1.262, cmos2cml 1.237, phase_buffer 1.238 V
     - fail: cmos2cml Vce 1.656 V (bench divider); figures from the run with HBT self-heating off, because the operating point failed with it on
   * - front_tran
     - F
     - no figures
     - no figures: 'Timestep too small' at 2.035 ns in a cmos2cml HBT (self-heating on)

``dcd`` with the new detector passed at C (gain 4.13 mV per %, clock offset
-0.41 mV, 78 CPU s). At D its clock run gave no operating point, with the
new detector and with the one before it (case ``crossed_dcd_d`` in
``signoff/pending``). The runs took 13,157 CPU s in all, one ngspice at a
time with two side by side.

Failures at the crossings
~~~~~~~~~~~~~~~~~~~~~~~~~

AC benches did not start hot with both supplies high
   At C, D and E at 125 C the operating points of ``predriver_ac`` and
   ``final_mux_ac`` failed in every stepping method. The HBT self-heating
   model met NaN during gmin stepping from zero, and every node went to NaN.
   With HBT self-heating off the same decks converged at once, so the
   circuit itself was not at fault. Both benches now give the operating point
   starting levels (the bias line at 1 V and the outputs at their typical
   distance below vcc). Their figures at the four locked corners did not
   change, and the rows ``predriver_peaking_hot_high`` and
   ``final_mux_peaking_hot_high`` keep the case in CI.

Serialiser operating point failed at every crossing
   The operating point of ``serialiser_tran`` failed at A to F with the full
   HBT model, in every stepping method and in a transient start, and even
   from nodesets on all 995 nodes taken from a converged run. It converges at
   the locked corners. The deck converged once self-heating was off in both
   dcc and clk_buffer, but not with it off in either alone, nor with the
   clocks block simulated by itself. The serialiser runs of the table were
   therefore made with ``--no-self-heating`` (``selft=0`` on every npn13G2).
   At typ that changes the largest Vbc of any serialiser block by less than
   1 mV (0.2700 against 0.2694 V in cml_latch).

Serialiser lost bits at E, 125 C, and its final mux reached 0.300 V at F
   At E and 125 C the final stage of ``serialiser_tran`` gave 17 errors of 96
   on the main tap and 18 on the post tap, with the pre tap's eye down to
   28 mV. At F its final mux reached 0.3004 V of Vbc against 0.3 V. The bench
   feeds its bias line from a fixed 100 uA unit, while the bias block's units
   follow 1/rppd. At E, with bcs resistors, every CML swing in the bench
   therefore fell by a tenth while the wcs HBTs were slow at 125 C, and at F,
   with wcs resistors, every swing grew by a tenth. The bias block's own unit
   is 107.7 uA at E, 125 C and 93.9 uA at F (``bias_op`` at those crossings).
   With the bench unit set to those values the same decks gave 0 errors of 96
   on all three taps with eyes of 401 to 436 mV at E, 125 C, and 0.282 V of
   final mux Vbc at F (hand runs of the crossing decks with the unit changed).
   The blocks were not changed. In the rerun after this stage's changes the
   final mux reached 0.2994 V at F, so that case no longer fails, while E at
   125 C still gave 0, 0 and 2 errors on the main, pre and post taps (0
   errors and 434 to 440 mV with the bias block's 107.5 uA). That case stays
   open in ``signoff/pending`` until the serialiser bench takes its unit from
   the bias block.

   The same fixed unit drives the load latch of ``cmos2cml_slow``, whose hold
   pair reached 0.305 to 0.309 V of Vbc at slow_hot, slow_cold, A, F and F at
   125 C, that is at the locked slow corners as well.

Output capacitance over its allocation at the crossings with bcs resistors
   With bcs resistors the code nearest 108 ohm turns on more termination legs,
   so ``output_cap`` read up to 70.8 fF in the termination and 51.7 fF in the
   cascode against their 60 fF and 40 fF shares, and 352 to 360 fF a side in
   all at B, D and E against the 350 fF allocation. The locked corners already
   exceed the shares (66.3 fF of termination at fast_cold, 51.5 fF of cascode
   at slow_hot). The return loss stays at 11.0 dB or more at every crossing,
   against the specification's 10 dB, so the termination was not changed.

Bias, cmos2cml and dcc at the crossings
   These blocks were being changed while the crossings ran, and their benches
   ran last, on the tree of that time, with no change made to them. In every
   ``bias_op`` run, the locked corners included, the bias block's FFE replica
   cascode (``XQrc``) sits saturated with 0.83 to 0.99 V of Vbc, and its
   follower ``XQfb`` reaches 1.60 to 1.67 V of Vce at B and at E (at 27, -40
   and 125 C), as it does at slow_hot (1.655 V). The bias unit follows 1/rppd
   from 92.0 uA (F, 125 C) to 112.1 uA (D), and the bias settles in 284 to
   396 ns. In ``cmos2cml_slow`` the cmos2cml cascode reaches 1.71 V of Vce at A
   and 1.62 to 1.68 V at E, against 1.601 V at typ and 1.705 V at fast_cold,
   and its sg13_lv devices stay at 1.243 V or less. The thin-oxide case of
   125 C with both supplies high has its own bench (``cmos2cml_hot.sp``),
   which was not run here.

   The dcc itself works at C and D in ``dcc_tran`` (monotonic, 0.235 to
   0.285% per code, 0.255 V of Vbc at most), with its sg13_lv devices at
   1.306 and 1.312 V, close to the 1.32 V limit. The rows of those runs fail
   on the bias block's replica cascode, as above.

Bias replica cascode and follower saturated in standby (open)
   With en low, ``XMoffv`` holds vcas up while ``XMoffcr`` pulls ``ncr``,
   the replica cascode's collector, towards vss. ``XQrc`` and the follower
   ``XQfb`` then both saturate with 0.85 to 1.00 V on both junctions at every
   locked corner and crossing, which costs 0.13 to 0.21 mA of vcc in standby
   and drags vcas, the output cascode's base, 0.41 to 0.65 V below vcc
   (``bias_op``). The standby bench judges only Vce and sg13_lv voltages, so
   no row saw it. Holding ``ncr`` at vcc and switching ``XQfb``'s base away
   from it took both junctions to 0.00 V at typ, slow_cold, fast_cold and E
   at -40 C, with the enabled FFE unit unchanged within 0.01 uA, but the
   bench stopped at the enable edge at D. A pull-up on ``ncr`` alone moved
   the forward bias to ``XQfb``, and a switch in ``XQfb``'s emitter cost the
   FFE unit a quarter of its current at slow_cold. The case is open.

Bias follower over its Vce limit after enable (open)
   ``XMsfc`` switches the follower's collector supply on within 20 ns of en
   rising, while the absolute unit's amplifier and the replica loop settle
   over 150 to 300 ns, so ``XQfb`` holds 2.12 to 2.35 V of Vce at the locked
   corners and 2.04 to 2.46 V at the crossings for about 130 ns
   (``qfb_vce_start_max_v`` of ``bias_op``). The lane's ``hbt_vce_max_v``
   covers only the compared bits, so no row judges the start-up. The
   follower's supply must rise with the loop, for example through a slow gate
   on ``XMsfc``. The case is open.

Replica cascode Vbc at the hot crossings with vcc high (open)
   ``ncr`` sits one Vbe and 0.2 V above ``ffe_bias`` and so follows vss,
   while vcas follows vcc. From slow_cold to C and D it moves about 0.55 V
   against vcc, more than the 0.35 V between ``XQrc``'s Vbc limit and the
   replica mirror's headroom, and ``XQrc`` reaches 0.352 V at C and 0.414 V
   at D while enabled. ``dcc_tran`` and ``output_op`` hold the bias block and
   fail on it there and at F at 125 C (0.303 V). The drop in ``XQfb``'s
   emitter would have to grow with vcc and temperature.

Crossed-corner script read sweeps and idle sinks as stress
   ``output_op`` sweeps the cascode line past 0.3 V of Vbc on purpose to find
   its window, and the script read that sweep as 0.44 to 0.45 V in the
   output stage. It also judged the headroom of a bias sink whose gate was
   off, and in batch mode it ran a deck without its own ``.control`` block
   twice, so ``front_tran`` and ``cmos2cml_slow`` cost twice their CPU and
   the second run's failed operating point failed complete runs. The script
   now leaves sweeps out of the device limits, skips a sink while its gate is
   below 0.3 V and ends its own control block with ``quit``.
   ``dcc_tran.sp`` still named the buffer's load nodes inside the
   subcircuit after they became ports, and ``cmos2cml_slow.sp`` set its
   cascode line at 0.67 vcc where the bias block gives 0.60 to 0.63 V below
   vcc, which alone gave the cmos2cml cascode 1.62 to 1.71 V of Vce at A and
   E. Both decks follow the blocks now. ``front_tran.sp`` keeps the old line,
   so its runs stay comparable with each other.

dcd characterisation did not start hot with both supplies high
   The clock deck of ``characterise_dcd`` (``saptx.loops``) failed its
   operating point at C and at D with the same NaN in the HBT self-heating
   model, while it ran at typ (27.5 CPU s). zcal was characterised at A to F
   and found trip codes 5 to 10.

Crossed corners with the drawn predriver
   After the bias block's mends, the blended latch bias and the predriver's
   layout, ``benches/crossed.py`` takes the extracted predriver in place of
   the schematic one wherever ``build/layout/predriver.spice`` exists, and
   the benches of the open crossed cases ran once more (one run each,
   4,657 CPU s in all, schematic except the predriver):

   .. list-table::
      :header-rows: 1
      :widths: 16 22 48 14

      * - Bench
        - Crossings
        - Figures
        - Outcome
      * - bias_op
        - A to F
        - replica cascode Vbc at most 0.073 V enabled and 0.104 V with en
          low, bias block Vbc at most 0.197 V, sg13_lv at most 1.283 V,
          predriver Vbc at most 0.247 V
        - pass
      * - dcc_tran
        - C, D, F at 125 C, E at -40 C
        - monotonic, LSB 0.212 to 0.339%, dcc Vbc at most 0.262 V, bias
          block Vbc at most 0.262 V
        - pass
      * - output_op
        - C, D, F at 125 C
        - 108 and 92 ohm reached, Vbc at most 0.267 V, Vce at most 0.834 V,
          bias block Vbc at most 0.169 V
        - pass
      * - serialiser_tran
        - A
        - 0 errors of 96 on each tap, latch Vbc 0.278 V
        - pass
      * - serialiser_tran
        - B, E at 125 C
        - 'Timestep too small' in the power-up, in the bandgap's xq1 at
          334.9 ns and in the replica pair xqrpa at 396.7 ns
        - no figures
      * - front_tran
        - B, D
        - 'Timestep too small' in xfront.xc2c0.xqp at 0.435 and 3.635 ns,
          with self-heating on or off
        - no figures
      * - predriver_ac
        - E and F at -40 C and 125 C
        - 0 dB of peaking, 10.9 to 17.2 GHz, predriver Vbc at most 0.249 V,
          but the bench's output cascode at 0.366 to 0.678 V of Vbc
        - fail, on the load

   The replica cascode case is mended. predriver_ac's load is the FFE bank
   and the output cascode with the on-die 50 ohm per side and no far end, so
   in its heavy-load step one pad falls 0.94 V below vcc and the cascode
   saturates, 0.527 V of Vbc even at typ. No locked or project row judges
   that device there, but the crossed-corner script does, so the bench needs
   the far end that the lane and the output-path bench carry.
