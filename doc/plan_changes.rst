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
20 pF straight on the rail and 80 pF behind a 14 ohm rppd. With four lanes on
one on-chip rail, each through its own 1 nH pin, the rail's impedance peak has
a Q of 0.91 to 1.01 at 227 to 252 MHz, and 0.50 to 0.54 ohm at 312.5 MHz
(benches/rail_z.sp). With 400 pF and 10% of it direct, the lane's rail
bounced by 100 mV peak to peak at typ: the logic's ph0 edge charge of four
lanes passed through the damping resistor. The vcc rail keeps 100 pF.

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

The lane first runs with every clock parked while its supplies ramp, and the
end of that run starts its operating point, because the operating point alone
failed at several corners. Four lanes share one on-chip rail of each supply, and each lane reaches the
board through its own 1 nH pin. The three neighbours are current sources with
the planned currents (74 mA on vcc, 5 mA on vdd), the logic's 4 mW as a
ph0-synchronous charge, and each phase edge's selector charge scaled by the
bit toggles of its own PRBS7 seed, with their own decoupling. The long
channel runs the profile pre 0, post 5 and the short channel pre 0, post 2,
each the largest peak-distortion opening of its channel's pulse with ideal
taps.
