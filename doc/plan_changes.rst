Changes to the plan
===================

The first transistor lane changed the architecture in the places below. Each
change keeps every limit of the specification. Figures come from the block
benches named beside them, on schematics.

Tail sinks
----------

Every tail under an HBT pair is an sg13_hv nMOS sink built from one unit
(``w=16u l=1u``, 100 uA for a drain at 0.4 V or more), with its gate on the
``bias`` line. A thin-oxide sink would see about 1.6 V when the bias is off and
the follower outputs drift toward vcc. The FFE segment's sink is ten units. It
gives 0.80 to 0.87 mA with its drain at 0.22 V and 0.93 mA at 0.34 V. With the
kit's models the FFE tail node keeps 0.34 V at slow_cold, not 0.22 V, because
Vbe at 1 mA and -40 C is 0.93 to 0.94 V (benches/output_op.sp).

Bias lines
----------

The ``bias`` block makes four lines from a current-mode bandgap on vdd: the
sink gate ``bias``, the output cascode base ``vcas`` at vcc - 0.37 V from a
vcc-referenced replica, the cmos2cml cascode base ``cmos2cml_vcas`` at vcc - 0.74
to 0.83 V, and ``enh``, the enable at vcc levels. With ``en`` low, ``bias`` and
``cmos2cml_vcas`` go to gnd and ``vcas`` to vcc. The unit current is 88 to
116 uA over the corners and goes as 1/rppd, so current times an rppd load
stays constant (benches/bias_op.sp).

Output stage
------------

* The output cascode is npn13G2 Nx=16 per side. Nx=8 closed the vcas window to
  one point at slow_hot at 16 mA. Its collector adds 33 to 52 fF per side
  against the 40 fF share of the capacitance budget, and the whole side stays
  at 330 to 347 fF against 350 fF (benches/output_cap.sp, 11.2 to 11.7 dB of
  return loss at 108 ohm).
* vcas may lie between vcc - 0.445 V and vcc - 0.335 V at every corner with
  Zout at 92 and 108 ohm (benches/output_op.sp).
* The termination is a fixed 63 ohm rppd per side in parallel with four
  binary legs, each an rppd and an sg13_hv pMOS switch. A code bit high turns
  its leg off, so Zout rises with the code, and code 15 is the fixed part
  alone. The step is about 3%, not 2.5%, because the switches' on-resistance
  rises 1.5 times at slow_hot. 92 ohm cannot be reached at slow_hot (94.6 ohm
  at code 0).
* Until the calibration exists, the lane runs each corner at the code nearest
  100 ohm there: 8 at typ, 2 at slow_hot, 5 at slow_cold and 12 at fast_cold.

Decoupling
----------

The 1.2 V rail carries 800 pF per lane, not 400 pF. Each 100 pF unit puts
30 pF straight on the rail and 70 pF behind a 22 ohm rppd. With four lanes on
one on-chip rail, and each lane's supply and ground pins of 1 nH, the rail's
impedance peak has a Q of 1.36 to 1.41 at 155 to 163 MHz
(``benches/rail_z.sp``). With 400 pF and 10% of it direct, the first lane's
rail bounced by 100 mV peak to peak at typ: the logic's ph0 edge charge of
four lanes passed through the damping resistor. The vcc rail keeps 100 pF.

CML levels
----------

* Latches and muxes swing 225 mV single-ended, not 250 mV, with an
  800/N ohm rppd (N tail units) between each tail and its sink, because the
  tail's recharge at each clock edge overshot the outputs and the hold pair's
  Vbc reached 0.35 V.
* The predriver swings 210 to 240 mV per side. 300 mV and a base-collector
  bias under 0.3 V cannot both hold with its input at vcc.
* ``clk_buffer`` takes its input at CML data levels, so ``dcc`` drives it
  straight from its collector loads. ``dcc`` has input emitter followers,
  which keep its pair's base-collector bias negative at every code but put the
  pair's emitters two Vbe below vcc, so the pair sees up to 1.70 V of Vce at
  typ. Cascodes fixed that in a block bench, but the lane's operating point
  then failed, so the cascodes are out and the row stays open.

Front end
---------

* cmos2cml uses a 32 um sg13_lv nMOS pair, whose sources sit at 0.40 V at
  slow_cold with vdd 60 mV low (benches/cmos2cml_slow.sp), under npn13G2
  cascodes on ``cmos2cml_vcas``, with about 10 uA of bleed on each cascode
  emitter so that the off side cannot float up. ``cmos2cml_vcas`` sits 0.67
  to 0.73 V below vcc, and a 200 kohm divider holds it at 0.72 vcc when the
  bias is disabled.
* sel4 is built of transmission-gate latches with a weak keeper on each
  storage node and a transmission-gate window tree, 108 devices, so no node
  floats between two off devices.

Lane bench
----------

The lane runs one transient from the supply ramp to the last bit, with no
operating point of its own. The supplies ramp over 100 ns, en rises at
120 ns, the clocks stay parked until 900 ns and then run as tanh-shaped
sines with the interface's edges, and trtol=1 holds the step while they run.
The launching flip-flops are the kit flop's own two output inverters, driven
at the clock-to-Q of one kit flop characterised at the run's corner. Ground
reaches the board through one 1 nH pin per lane, as each supply does, and
the bounce is the on-chip vdd-to-vss difference. The lane takes its trim and dcc
codes from the logic, run on the models of its own corner's zcal and
dcd_detector. Four lanes share one on-chip rail of each supply, and each lane reaches the
board through its own 1 nH pin. The three neighbours are current sources with
the planned currents (74 mA on vcc, 5 mA on vdd), the logic's 4 mW as a
ph0-synchronous charge, and each phase edge's selector charge scaled by the
bit toggles of its own PRBS7 seed, with their own decoupling. The long
channel runs the profile pre 0, post 5 and the short channel pre 0, post 2,
each the largest peak-distortion opening of its channel's pulse with ideal
taps.

Second stage
------------

The loops, the logic and the model changed the plan in the places below. The
figures come from the benches named beside them, on schematics.

Absolute FFE current
   The FFE segments' sinks take their gate from a new line, ``ffe_bias``, and
   every CML stage keeps the ``bias`` unit that follows 1/rppd. An amplifier
   in ``bias`` holds the ``rext`` pin at 1.0 V, a fixed fraction of the
   bandgap voltage, so the board's 10.0 kohm resistor (0.1%) sets a unit of
   100 uA. Three replica segments, each a tenth of an FFE segment on one
   predriver's outputs with its collectors under a cascode on ``vcas``, set
   ``ffe_bias`` so that one sink unit carries the absolute unit at the FFE
   tail's own voltage. A plain mirror would lose up to 8% at the cold corners,
   where the FFE sinks are not saturated. The bank carries 15.51 to 16.50 mA
   over the corners (``benches/output_op.sp``). ``vcas`` sits 0.39 to 0.42 V
   below vcc as a replica of the low pad, and every output-stage HBT keeps its
   base-collector bias at or under 0.275 V with Zout at 92 and 108 ohm. The
   bias block draws 1.37 to 1.68 mA from vcc against its 1 mA budget.

Device stress
   * The dcc's input pair sits under cascodes whose base is 0.15 V below vcc.
     Every dcc and 5 GHz buffer HBT stays at or under 1.20 V of Vce and
     0.27 V of Vbc (``benches/dcc_tran.sp``).
   * An sg13_hv nMOS clamp sits between each cmos2cml cascode and its
     thin-oxide drain, with its gate on a new line ``cmos2cml_vclamp`` that is
     referenced to vss, so the drain stays near 1.1 V at any vcc and
     temperature. ``cmos2cml_vcas`` moved to vcc - 0.6 V.
   * sel4's capture chain carries 10 to 19 fF of cap_cmim on its storage,
     buffer and output nodes, which halves its overshoot past the rails.

Impedance calibration
   zcal places one side of the termination at 1/10 scale, with its own level
   shifters, in series with 5.6 kohm and the external 500 ohm reference at
   ``rref`` (to board vss). An sg13_lv preamp and a StrongARM latch compare
   the two, strobed by the logic. A half-LSB leg that is always on makes the
   search end on the code nearest 100 ohm differential, and an extension leg
   moves the replica one LSB beyond either end code for the range check of
   case C6. Each comparator has a ``valid`` output, and the logic strobes
   again when it stays low, so the time-out counts strobes.

Duty-cycle detector
   dcd_detector limits the 5 GHz clock with an HBT pair, scales each side by
   0.45, filters it (5 ns ahead of the chopper and 12 ns behind it), and
   compares the two sides through a preamp and a StrongARM latch. The logic
   waits 1.5 us after each chopper toggle or code change. It loads the mean of
   the two phases' trip codes, rounded up by one, because each successive
   approximation ends one step below its trip.

Logic
   After a range error the logic still runs the duty loop and ends in the
   error state. A time-out loads the safe codes (trim 8, dcc 0) while a code
   that a loop did find is kept. The profile is loaded and the driver stays
   enabled in every case.

Model
   The model's pulse bench drives each predriver from a source through the
   final mux's own load resistor with the final mux's edges, rather than
   from clocked final muxes, because the 5 GHz clock made one channel's run
   cost about 900 CPU s. Each bank sends one bit 184 UI from the next, with
   pre 3, main 7 and post 6 segments on, and the bank pulses are scaled by
   segment count (linear superposition). The far end comes from a linear run
   of the channel driven by the transistor run's near-end voltages. The
   budget's crosstalk term is 4 mV peak, 1% of the launch swing, because no
   bench simulates crosstalk.

Corner closure
--------------

Closing the lane at every corner changed the plan in the places below. The
figures come from hand runs of the design benches named beside them, on
schematics.

Bias start-up
   The bandgap's start-up senses the core's PTAT current with Qsk, a copy of
   Q1 at twice its area, mirrored onto ``kick`` against a pull-up of 1.1 to 2.4 uA. The earlier
   nMOS on ``na`` left a second operating point with both core HBTs off and
   ``vref`` at 0.39 V. The FFE follower carries a 2.0 kohm emitter drop
   (bypassed by 5.4 pF), so the replica cascode's collector sits 0.2 V
   higher, and the absolute unit's mirror is twice as wide for headroom at
   slow_cold (``benches/bias_op.sp``).

Clock alignment
   The dcc slows the 5 GHz clock's edges, so clk5 reached the stages 21 to
   33 ps after clk2. The 2.5 GHz buffer's load nodes now carry 108 fF per side
   (placed in the clocks parent, because ``clk_buffer`` brings its load nodes
   out as ports), which delays clk2 by 20 to 29 ps with the same rppd and MIM
   corners. The 4:2 and final hand-overs sample within 6 ps of their bit
   middle at every corner (``benches/serialiser_tran.sp``).

Comparators and corrector
   The zcal and dcd_detector comparators hold their decision in a
   cross-coupled keeper set by two nMOS, in place of a NOR set-reset pair.
   The dcc's code buffers have two inverter units per DAC unit of their bit.

Logic
   The FFE segments are enabled only in the ready state, or in every state
   while the trim override is set. In the error state the pads rest at vcc,
   because the safe trim code can forward-bias the output cascode at
   slow_hot with the bank's current flowing.

Channels
   The fitted channels carry no DC conductance. Their dielectric branches are
   RC shunts only, so no current leaves the pads through the channel.

Lane bench
   The lane keeps trtol=1 until one word after the clocks start and then
   runs at trtol=3. ngspice takes the changed option from the next step
   after a paused run resumes. A looser tolerance met NaN in the self-heating
   model of the dcd_detector's limiter HBT.

Peaked predriver and whole-run stress
-------------------------------------

The review of the corner stage changed the plan in the places below.

Predriver
   The predriver's dominant pole sits on its peaked collector, so the spiral
   sets its bandwidth. A one-emitter pair on 0.8 mA drives a collector load
   near 250 ohm, the level shift ahead of the followers is bypassed by a MIM
   capacitor, and three-emitter followers on 1.4 mA each put their own poles
   well above the collector's. The predriver draws 3.8 mA against its 4 mA
   budget. The spiral starts at L = 0.4·R²·C with the collector capacitance
   that the lane carries, and is made smaller until no corner shows amplitude
   peaking over the whole band at the collector or the follower output, any
   group-delay peaking, or a large-signal step overshoot above 5% at either
   node. A collector overshoot reaches the pads through the segment tails and
   the cascode, so the overshoot bound is held by a project row. The bank's
   capacitance makes each follower's input a negative resistance, which
   raised the collector's load with frequency and peaked it whatever the
   spiral. A 100 ohm resistor in series with each follower base and a
   3.6 kohm, 3 fF damper across the collectors remove that peaking, and the
   spiral (three turns of 2 um, 0.483 nH) sits at 0.7 of the damped node's
   flat value. It adds 28.7% of bandwidth at typ, and the predriver reaches
   10.7 GHz at slow_hot (predriver_ac, schematic).

Final mux
   The final mux's load falls from about 155 ohm to about 135 ohm per side,
   which keeps its switching pairs' Vbc under 0.3 V at fast_cold after the
   tail recharges at the select edge. Its swing into the predriver stays
   near 0.2 V, and the sink's headroom is unchanged. spiral_fm is re-sized
   for the new load and node (0.116 nH).

Wire loads
   Each wire load estimate stands in exactly one file, the parent that owns
   the wire. The spirals are sized from the node capacitance that the lane
   carries, and the AC benches load each block as the lane does, the bias
   block's replica pairs on the predriver's outputs included.

Output-path bench
   A short transient bench holds the final stage, the three predrivers, the
   FFE banks, the cascode, the termination and the pads into 100 ohm, with
   its units from the bias block and its clock through the dcc. It prints
   every output-path HBT's Vbc and Vce and the predrivers' step overshoot at
   every corner, held by project rows. The design benches also take their
   units from the bias block.

Lane power-up and stress
   The lane powers up as the product does. The segment enables stay off while
   the supplies ramp and the bias settles, then turn on one every 8 ph0
   cycles (25.6 ns), main first, then post, then pre, before the clocks
   start. The bench gives the final-stage latches that hold with the clocks
   parked a defined start, so none regenerates from a balanced state. The
   lane saves its stress vectors from t = 0, and the device stress figures
   are the worst over every accepted point of the whole run. The eye, the
   bits, the bounce, the FFE current and the energy stay on the compared
   bits.

Channels
   Each channel spreads its loss along the line, so both ends read 100 ohm
   ±10% differential up to 5 GHz with the other end terminated.

Bias standby and start-up
-------------------------

Measuring the stress rows over the whole lane run changed the plan in the
places below.

Bias block in standby and at start-up
   With en low, no junction of the replica cascode or the FFE gate follower
   is forward-biased. The replica cascode's collector sits on its own node,
   which a clamp holds at vcc in standby, and the follower's base and
   ``ffe_bias`` are held at vss. A unit-ready detector, an eighth-unit copy
   of the absolute unit into 100 kohm that trips an sg13_hv nMOS, releases
   the replica loop and the follower's supply once the unit flows, not when
   en rises. The replica loop is folded: the cascode's collector takes five
   absolute units, and a copy of the vcas replica pMOS passes two of them
   down to the loop node, so the collector sits at the pad's low level and
   follows vcc as a segment's collector does. Until the unit is ready a
   switched pMOS diode holds the replica pairs' common collector about
   0.55 V under vcc. The block draws about 0.7 mA more from vcc when enabled
   and about 25 uA in standby. ``bias_op`` becomes a signoff bench with rows
   for standby Vbc, start-up Vce and Vbc, and enabled Vbc at every corner and
   at fast, 125 C with both supplies low.

Final-stage latch bias
   The final stage's eight retiming latches take their tails from a local
   line that blends the bias line and the absolute unit evenly. The bias line
   follows 1/rppd, but the latch loads' contact resistance does not and the
   sinks gain current at the fast corner, so on the bias line alone the
   latches' swing rose 23% from slow_hot (0.232 V) to fast_cold (0.290 V), and
   their hold and track pairs reached 0.304 V of Vbc at fast_cold. The
   absolute unit holds while the loads move with rppd, so the blend lowers
   the swing at fast_cold and raises it at slow_hot. The line is made by one
   bias-line unit and one ``ffe_bias`` unit into an sg13_hv pMOS mirror and a
   two-unit nMOS diode, decoupled by 2.4 pF, and costs 0.4 mA from vcc. The
   final stage gains an ``ffe_bias`` port. The final muxes stay on the bias
   line. A uniform 7% cut of the latches' swing was tried instead and moved
   the odd chain's edges at slow_hot by up to 150 ps, which closed the lane's
   eye to 19.8 mV, so the latches keep their loads.

Model pulses through the final stage
   The model's pulses start at the final stage, not at the final muxes'
   outputs. A first run holds the lane's clocks block at the dcc code that the
   logic finds, the duty detector, the final stage with its retiming latches
   and tap muxes, and the bias block, predrivers and output stage. Its clock
   inputs sit at their crossing for the operating point, so the clock path
   starts at its running share of current and heat, and ck5g runs for about
   3 ns before one even and one odd bit come from the 4:2 stage's streams. A
   second run replays each tap mux's output into the predrivers, banks,
   output stage and channel, with the bias block, one launch for each bank
   and parity. The model so holds one pulse for each tap bank and each
   parity, and a bit takes the pulse of its own stream. The peak-distortion
   eye is the weaker parity's at one sampling phase. The lane compares 254
   bits, two PRBS7 periods, so that every pattern falls in both half-rate
   phases, and the model superposes over the same bits. Each final mux had
   been a source of 205 mV with 25 ps edges, alike for both parities, which
   read 18.6% high at slow_hot with the loop's code and 34.5% high four dcc
   steps from it. The model bench and the lane's model step each gain the
   final stage run, and a second lane bench runs at slow_hot four dcc steps
   from the loop's code.
