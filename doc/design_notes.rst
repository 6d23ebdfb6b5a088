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

Rail bounced by 100 mV with 400 pF of decoupling
   The first typical lane run showed the on-chip 1.2 V rail moving between
   1.12 and 1.22 V, with a dip of about 80 mV at every ph0 edge. The logic's
   edge charge of four lanes (about 43 pC in 0.5 ns) passed through the
   damping resistor, because only 10% of the decoupling sat directly on the
   rail. The decoupling is now 800 pF per lane with 20% direct and the rest
   behind 1.8 ohm, a Q of 0.91 to 1.01 at 227 to 252 MHz (benches/rail_z.sp).

dcc pair at 1.70 V of Vce
   The dcc's input followers put its pair's emitters two Vbe below vcc, and
   the first typical lane run found 1.70 V across the pair. Cascodes with
   their base at vcc - 0.12 V brought every dcc HBT under 1.0 V in a block
   bench, but with them the lane's operating point never converged, with any
   stepping method, nodesets, a bleed on the cascode emitters or the cascode
   bases on vcc. The dcc was returned to its version without cascodes, so the
   lane runs, and the 1.70 V stays open in ``signoff/pending``.

cmos2cml cascodes with the whole of vcc in standby
   With the bias disabled, the cmos2cml cascode line went to gnd and the
   cascodes saw 2.625 V of Vce at fast_cold (standby bench, whose ramp also
   runs the HBTs without self-heating, since they carry almost no current). The line is now
   held at 0.72 vcc by a 200 kohm divider while disabled (1.51 V of Vce), and
   its enabled level moved from vcc - 0.80 V to vcc - 0.70 V so that the
   off-side cascode, which carries only its emitter bleed, stays under 1.6 V
   at the cold corners.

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

TSPC flip-flops bootstrapped
   The first sel4 used TSPC flip-flops, which bootstrapped their floating
   third-stage nodes to 1.35 V at typ. Static master-slave flip-flops replaced
   them.

sel4 too slow
   The first sel4 gave 0.48 to 0.60 ns from window edge to CML output at typ,
   with a four-high NAND4 pull-down and ph270 carrying twice the load of the
   other phases. A larger phase buffer, a wider NAND4 and local clock
   inverters gave 0.30 to 0.54 ns at every corner.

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

Decap Q
   A 6.3 ohm damping resistor per unit gave a Q of 1.55 with 100 pF of device
   capacitance. It is 7 ohm per unit now.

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
   lossless line. A match penalty at both ends and the highest-corner branches
   in the middle sections bring the echo to 0.8% (long) and 1.1% (short).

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
