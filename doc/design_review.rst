Design review
=============

The plan was reviewed by reading the specification and the architecture and
working concrete cases through them, with no simulation. Each finding below is
kept with its failing case, its severity, the fix, and the bench or test that
covers it. A finding whose part is not built yet says so, and its part stands
in ``signoff/pending``.

The benches named here as ``benches/*.sp``, other than ``predriver_ac.sp`` and
``final_mux_ac.sp``, are design benches. They were run during design, outside
CI, at the corners that ``doc/design_notes.rst`` and the plan changes give
(``cmos2cml_slow.sp`` at slow_cold only, as its finding asks). The lane,
standby and AC benches run in CI through ``signoff``.

Findings of the architecture review
-----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - On the 14 dB channel the peak-distortion eye (every pattern, far cursors
       stacked the worst way) is 15 to 32% smaller than the eye of one noiseless
       PRBS7 period, so a perfect model would fail the 20% agreement row.
     - high
     - The model also superposes its pulses over exactly the bits and sampling
       phase that the lane ran, with no budget terms, and compares that eye.
     - ``tests/test_model.py`` (a synthetic pulse with cursors beyond 7 UI
       whose peak-distortion and superposed eyes are known). The model bench
       prints the peak-distortion eye at every corner, and the lane bench
       prints ``model_error_pct`` from ``saptx.model.lane_agreement``, which
       superposes the corner's transistor pulses over the bits that the lane
       compared and measures them with the lane's own eye measurement.
   * - DR2
     - A chopped one-bit detector ties for every duty error inside its offset,
       so a 2 sigma offset stops the loop at 1.8% from a 45% input.
     - high
     - Search the trip code in each chopper phase and load the mean of the two.
     - The logic bench (detector offsets of 0, 10 and 20 mV of either sign at
       45% and 55% input, through the RTL's per-phase search) and the dcd
       bench at every corner and over 8 mismatch samples (rows
       ``duty_cycle_error`` and ``duty_cycle_error_mismatch``).
   * - DR3
     - With rref open every decision agrees and the 4-bit search ends at code 15
       after four steps, so status shows done with Zout near 112 to 124 ohm.
     - high
     - After the search, strobe around the final code; no sign change, or an end
       code with four equal decisions, sets a sticky range error and loads
       mid-scale.
     - The logic bench: rref open, shorted, and 400 and 600 ohm where they
       fall beyond the trim range (400 ohm at the slow_hot figures, 600 ohm at
       the fast_cold ones) set the range error, and 500 ohm ends done. A 400
       or 600 ohm reference inside the trim range (at the typical figures)
       ends done at code 0 or 14, because the trim must reach exactly such
       codes at the slow and fast corners, so the logic cannot tell them from
       a good reference. ``doc/registers.rst`` states this. A comparator that
       never answers ends in the time-out.
   * - DR4
     - Without the logic on the 1.2 V rail the simulated bounce is about four
       times too small, and a 1 nH pin with lightly damped cap_cmim rings with
       a Q near 40, possibly near 312.5 MHz.
     - high
     - Kit flip-flops clocked by ph0 drive d[31:0] in the lane, a ph0-synchronous
       bench load stands for the rest of the logic (4 mW until the flow
       exists), the three neighbours carry the same, and ``decap`` puts
       part of its cap_cmim behind a series rppd. After the first lane run
       the decoupling grew to 800 pF per lane, 20% of it direct.
     - The lane bench (``vdd_bounce_mv`` at every corner, row ``rail_bounce``)
       and ``benches/rail_z.sp`` (the rail's impedance, its peak and Q).
   * - DR5
     - 424 fF per side gives 10 dB only into 50 ohm. At 54 ohm and wcs
       capacitance the return loss is 9.2 to 9.7 dB.
     - high
     - Budget at 54 ohm and wcs: pad and ESD 200 fF, cascode 40 fF,
       termination 60 fF, wiring 50 fF, 350 fF in all.
     - ``benches/output_cap.sp`` prints each side's capacitance at 5 GHz at the
       wcs corner against the budget. The termination bench measures S22 up
       to 5 GHz at the code that the logic found and one code either side, at
       every corner (row ``return_loss``).
   * - DR6
     - With the follower output at vcc - Vbe the switching pair needs
       vcas at or above vcc - 0.3 V and the cascode needs it at or below, so at
       Zout 108 ohm the window is negative.
     - medium
     - The predriver's followers sit 0.15 V lower and vcas comes from a
       vcc-referenced replica near vcc - 0.37 V.
     - ``benches/output_op.sp`` at every corner with Zout forced to 92 and
       108 ohm, printing every HBT's Vbc and Vce; the lane's ``hbt_vce_max_v``.
   * - DR7
     - HBT inputs at CMOS levels leave cmos2cml's tail 0.14 to 0.24 V at
       slow_cold, and the selector edges on vdd eat the rest.
     - medium
     - sg13_lv nMOS input pair with its sources near 0.5 V under npn13G2
       cascodes.
     - ``benches/cmos2cml_slow.sp`` at slow_cold with vdd 60 mV low, printing the
       tail's headroom and the output swing.
   * - DR8
     - A capture on ph180 leaves 0.3 to 0.6 ns after a slow launch against
       0.8 ns wanted, and neither the flow nor ideal lane sources show it.
     - medium
     - sel4 captures all four inputs on ph270 and the two that leave last again
       on ph90.
     - ``blocks/sel4.sp`` and ``benches/front_tran.sp`` with kit flip-flops
       launching on ph0; the lane with the same flip-flops. The flow's output
       constraint is not built yet (flow rows pending).
   * - DR9
     - The CPU plan counted only the lane; long characterisation runs in the
       loop benches would double CI.
     - medium
     - A CPU budget for every bench, characterisation from initial conditions
       in runs of 10 ns or less, and each bench printing its simulated span.
     - The README records the CPU time of each bench from the CI log. The
       lane, model, termination and dcd benches print their simulated span,
       and the detector and comparators are characterised in runs of 10 ns or
       less.

Cases from the second review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - With the bias disabled at vcc = 2.625 V the follower outputs drift to
       about vcc - 0.5 V and an sg13_lv tail sink would see about 1.6 V.
     - high
     - Every tail sink under an HBT pair is an sg13_hv nMOS (unit
       ``sg13_hv_nmos w=16u l=1u``), so no thin-oxide device touches a node that
       follows vcc when the bias is off.
     - The standby bench with en low at every corner, rows
       ``standby_hbt_stress`` and ``standby_lv_mos_stress`` of the project's
       own configuration (met: at most 1.51 V and 1.26 V).
   * - S2
     - No row holds the routed logic's d[31:0] to the 1.4 ns that sel4's capture
       needs, so a 2.5 ns path at slow passes every row.
     - medium
     - The flow must constrain d[31:0], clock tree included, to arrive at most
       1.4 ns after ph0 at slow and at least 0.2 ns at fast, and the lane's
       flip-flops must get the routed delays.
     - Not built yet (the flow); listed in ``signoff/pending``.
   * - S3
     - Comparator noise at the final code of the impedance search can give the
       same decision at the final code and its neighbour, setting a false range
       error in about 9% of bring-ups.
     - medium
     - Fixed. The logic strobes one code further out on each side (final - 1
       and final + 2, within 0 to 15) and sets the range error only when both
       decisions agree.
     - The RTL's range check and the logic bench's noisy-comparator case
       (no false range error over a fixed-seed set of runs with noise at the
       final code).

Review of the changed plan
--------------------------

The changes of the first transistor lane (``doc/plan_changes.rst``) were read
against the specification and the architecture alone, with hand analysis and
no simulation.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - Every sink follows 1/rppd but the pad's load does not. Where the unit
       carries 116 uA the FFE carries 18.6 mA, the low pad sits 0.70 to 0.74 V
       below vcc, and the output cascode's base-collector bias reaches 0.33 to
       0.37 V with vcas at vcc - 0.37 V.
     - high
     - Fixed. The FFE sinks take the absolute ``ffe_bias`` line (the bandgap
       voltage over the external 10.0 kohm at ``rext``, regulated by replica
       segments), and ``vcas`` is a replica of the pad's low level, 0.39 to
       0.42 V below vcc. The output-stage HBTs keep 0.275 V or less with Zout
       at 92 and 108 ohm (``benches/output_op.sp``).
     - The lane's ``hbt_vbc_max_v`` and ``ffe_current_ma`` at every corner
       (project rows ``hbt_vbc`` and ``ffe_current``). ``hbt_vbc`` is missed
       at fast_cold in the main final mux (0.308 V) and is listed in
       ``signoff/pending``; the replica cascode passes at the locked corners
       and misses at the crossings C and D (X3).
   * - C2
     - At slow_cold the FFE tail keeps 0.34 V, each segment gives 0.93 mA and
       the unit spread takes the bank to 13.1 to 14.9 mA, 0.65 to 0.74 Vppd.
     - medium
     - Fixed with C1. The replica segments set ``ffe_bias`` at the FFE tail's
       own voltage, so the bank carries 15.51 to 16.50 mA over the corners
       (``benches/output_op.sp``) although the sinks are not saturated at the
       cold corners.
     - The lane's ``ffe_current_ma`` (row ``ffe_current``) and eye height at
       every corner.
   * - C3
     - The off-side cmos2cml cascode carries only its 10 uA bleed, so its Vbe
       at -40 C is about 0.84 V and its Vce reaches 1.58 to 1.67 V.
     - medium
     - ``cmos2cml_vcas`` now sits 0.67 to 0.73 V below vcc (bias_op bench).
       The hotter drain this gives the cmos2cml input pair reached 1.34 V
       drain to bulk in the typical lane run, so the sg13_lv row is open.
     - The lane's ``hbt_vce_max_v`` and ``lv_mos_vmax_v`` (the lane names the
       worst device), and the project row ``cmos2cml_hot_lv_stress`` at 125 C
       with both supplies high. A clamp on a vss-referenced line now holds
       the thin-oxide drain near 1.1 V.
   * - C4
     - With en low, ``cmos2cml_vcas`` goes to gnd and the cascode collectors
       to vcc, so the cascodes see 2.4 to 2.6 V of Vce with their bases held
       low.
     - low
     - Fixed. A 200 kohm divider holds the line at 0.72 vcc while disabled.
     - The standby bench: 1.23 to 1.51 V of Vce and 1.14 to 1.26 V on
       sg13_lv devices at the four corners (rows ``standby_hbt_stress`` and
       ``standby_lv_mos_stress``).
   * - C5
     - Four lanes' logic charge (42.7 pC) lands on one ph0 edge. With 20% of
       the decoupling direct, the droop is 51 to 69 mV for pulses of 400 to
       100 ps, and with rppd 14% high the peak moves to 289 MHz.
     - high
     - Fixed. Each 100 pF unit puts 30 pF straight on the rail and 70 pF
       behind 22 ohm. With the ground pins the rail's peak has a Q of 1.36 to
       1.41 at 155 to 163 MHz, and the lane's on-chip vdd-to-vss bounce is
       47.9 mV at typ, 45.2 mV at slow_hot and 50.3 mV at fast_cold.
     - The lane's ``rail_bounce`` row; ``benches/rail_z.sp``.
   * - C6
     - At slow_hot the 100 ohm code is 2. A one-step error ends the search at
       code 0 with four equal decisions, the range check loads mid-scale, and
       Zout becomes 115 to 122 ohm although code 0 would have passed.
     - medium
     - Fixed. zcal has an extension leg that moves the replica one LSB beyond
       either end code. When the search ends at code 0 or 15 with four equal
       decisions, the logic strobes once more with that leg, keeps the end code
       if the decision changes, and sets the range error otherwise.
     - The logic bench's end-code cases at 0 and 15, and the termination bench
       at slow_hot.
   * - C7
     - With input followers the dcc's tail at slow_cold is 0.495 V when ck5g's
       high level is at vcc, and negative if the clock came at vcc - 0.85 V.
     - low
     - The bench drives ck5g at CML data levels (high level at vcc), which
       ``doc/interfaces.rst`` fixes.
     - ``benches/dcc_tran.sp`` at slow_cold; the lane at the cold corners.

Review of the second-stage changes
----------------------------------

The section "Second stage" of ``doc/plan_changes.rst`` was read against the
specification and the architecture alone, with hand analysis and no
simulation. Where the plan left a figure open, the review assumed one and
said so.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - N1
     - If zcal compared the two drops directly, an sg13_lv gate would sit near
       vcc - 0.19 V; if it compared the rref pin with a fraction of vcc, a 5%
       shift of the on-chip 5.6 kohm would move the trip by about 19 codes.
     - high
     - No change. zcal compares the replica's node and the rref node through
       a resistive sum network, so the trip is a ratio of rppd resistors and
       the comparator input sits near vcc / 2.5, under the thin-oxide limit.
     - The termination bench at every corner and over 8 mismatch samples
       (the logic's code gives 98.1 to 103.9 ohm), and the zcal stress deck
       with rref at 500 ohm, open and shorted.
   * - N2
     - The 0.45 divider sits ahead of the chopper, so its ratio mismatch is
       never cancelled. A 0.28% mismatch gives 3 mV, 1.5% of duty.
     - medium
     - Fixed. A cascode HBT quad between the limiter pair and its loads
       steers the pair's currents straight or crossed with chop, so the
       loads, dividers, filters and comparator sit inside the chopper. The
       limiter pair's own offset cannot be chopped (swapping the 5 GHz clock
       ahead of it needs switches of 2.9 to 4.7 kohm), so each side is four
       devices in parallel. In the worst sample the pair's area draw had set
       2.05% of the 2.04%.
     - The dcd bench over 8 mismatch samples at typ: worst 1.00% (sample 6,
       now held by the dcc's range), and 0.12 to 0.15% at the four corners
       (hand runs of ``signoff sim``, schematic; the clean-clone figures are
       in the README).
   * - N3
     - At slow_hot the safe trim code 8 gives about 119 ohm, and with the FFE
       at 16.5 mA the output cascode's base-collector bias reaches 0.30 to
       0.33 V in the error state, where the driver stays enabled.
     - medium
     - The FFE segments are enabled only in the profile and ready states, or
       with the trim override while enable is set, so the bank carries no
       current in the error state at the safe code. A hand sweep of the
       output stage's operating point over the codes at slow_hot gave 114 ohm
       and 0.240 V at code 8 with 15.6 mA, below the figures of this finding,
       and 0.302 V from code 12 (M2).
     - The logic bench's calibration cases: an open, shorted or out-of-range
       reference and a comparator that never answers end in the error state
       with no segment on, and an open reference with the trim override
       keeps the long profile's 16 segments.
   * - N4
     - The lane's transient alone costs far more than its 400 CPU s target,
       so the CPU plan no longer holds on a 2-core machine.
     - medium
     - Time every lane run and re-budget. The short-channel lane stays a
       single typical run.
     - The README's CPU time for every bench, from the CI log.
   * - N5
     - Each phase's search ends one step below its trip, and the mean
       rounded up can leave up to 1.5 LSB (0.375%) rather than 0.5 LSB.
     - low
     - Open. Round the mean to nearest with a floor for negative sums.
     - The logic bench's duty cases (corrected duty within 1.5%).
   * - N6
     - The bias block's overrun, the cmos2cml bleeds and the FFE at 16.5 mA
       take the energy to about 19.8 pJ/bit before the logic's power from
       the flow.
     - low
     - Trim the bias block back to its 1 mA budget and take the logic's power
       from the flow report.
     - The lane's ``energy_pj_per_bit`` at typ (stretch row).

Review of the corner-closure changes
------------------------------------

The section "Corner closure" of ``doc/plan_changes.rst`` was read against the
specification alone, with hand analysis and no simulation. The project's
answers name the runs behind them.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - Qsk shares base and emitter with Q1 but its pull-up passes only 1.1
       to 2.4 uA, so it sits in saturation with its base-collector junction
       forward-biased, and the reverse base current drawn from ``na`` could
       move ``vref`` by about 20 mV.
     - high
     - Fixed. The slow_hot lane run confirmed it (0.59 V of Vbc in Qsk).
       Qsk's current now reaches ``kick`` through a pMOS and an nMOS mirror,
       so Qsk stays forward-active with at most 0.19 V of Vbc, and ``vref``
       is within 2 mV of the old core in its right state at the four corners.
     - Hand runs of the model bench's long-channel deck (operating point),
       schematic; the lane's ``hbt_vbc_max_v`` and ``ffe_current_ma`` at
       every corner.
   * - M2
     - With the trim override set after a failed calibration, the segments
       run at any code, including one that forward-biases the output cascode
       at slow_hot.
     - medium
     - Fixed. An override code above 9 is stored as 9 and flagged in status
       bit 9. At slow_hot the cascode's Vbc with the whole bank on one pad
       rises from 0.145 V at code 0 to 0.255 V at code 9 and 0.359 V at
       code 15, and no code passes 0.275 V at fast_cold (hand runs of the
       output stage's operating point over every code, schematic). Code 9
       keeps 0.045 V for switching, against the 0.03 V that the slow_cold
       output transient adds. typ and slow_cold were not swept. The clamp
       costs range at the fast corners: at fast_cold code 9 gives 91.9 ohm,
       just under the 92 ohm bound, where calibration finds code 12. An
       override stands in only after a failed calibration, and a limit that
       follows the corner would need the logic to know it, so this trade
       is left open.
     - The logic bench: every override code from 15 down to 0 written and
       read back, with the flag.
   * - M3
     - A keeper set by two nMOS is cleared if both set gates are high at
       once, and a ratioed keeper is weakest at a skewed process corner.
     - medium
     - No change. The set nMOS take the buffered outputs, which are both low
       while the StrongARM precharges. The skewed process corners were not
       run.
     - The comparator stress deck at the four corners (6 strobes each at
       +-20 and +-4 mV), the termination and dcd benches.
   * - M4
     - The margin between trtol=3 and the setting that meets NaN is unknown,
       and a failing run fails the lane's rows with no design fault.
     - medium
     - No change. trtol=5 stopped 0.2 ns after the switch at typ, and
       trtol=3 ran at every corner. The lane runs no mismatch samples. A run
       that meets the NaN aborts and fails loudly.
     - The lane at every corner in CI.
   * - M5
     - If the cascode bases were fed through the follower's 2.0 kohm, their
       base current would move the drop by 30 mV, and the 16 mA that turns on
       at once at the entry to ready rings the vcc decoupling.
     - medium
     - The first part does not apply: the 2.0 kohm carries only the
       follower's own sink unit, and the cascode bases sit on ``vcas``. The
       segments now turn on one every 8 ph0 cycles (25.6 ns, more than five
       periods of the decoupling's resonance), and ready rises after the
       last one.
     - The logic bench (order and spacing of the turn-on, all off at once).
       No bench simulates the turn-on on transistors.
   * - M6
     - With rppd and MIM at one corner and the devices at another, and the
       corrector at its end codes, up to 23 ps of skew remains against a
       50 ps window.
     - low
     - No change.
     - ``benches/serialiser_tran.sp`` at the four corners (a skew sweep of
       ck5g at slow_hot gave 0 errors from -92 to +95 ps). The corrector's
       end codes were not run in it.
   * - M7
     - A code step through mid-scale reaches the MSB buffer about 220 ps
       after the LSB, so one output bit could come out 0.14 UI short.
     - low
     - No change. The duty loop steps the code only during bring-up, while
       every FFE segment is off, and the code is static once the lane is
       ready.
     - The logic bench (segments off outside the ready state).
   * - M8
     - The channels with RC-only dielectric shunts keep the pads' common
       mode on the terminations alone.
     - low
     - No change. The refitted channels lose 14.02 and 4.98 dB at 5 GHz, and
       the model bench takes its pulses afresh on every run.
     - ``tests/test_channel.py`` (loss, no DC path, ngspice AC and pulse).

Cases from the crossed-corner rerun
-----------------------------------

The design benches were run again at the crossings after the changes of the
corner closure (``benches/crossed.py``, schematic; results in
``doc/design_notes.rst``, section "Crossed corners").

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - X1
     - With en low the bias block's replica cascode and its follower saturate
       with 0.85 to 1.00 V on both junctions at every corner, draw 0.13 to
       0.21 mA from vcc and pull vcas 0.41 to 0.65 V below vcc.
     - medium
     - Open. Holding ``ncr`` at vcc and switching the follower's base away
       from it removed the forward bias at four of the five corners tried,
       and the bench stopped at the enable edge at D.
     - ``bias_op`` with en low at every crossing. No CI row judges Vbc in
       standby; listed in ``signoff/pending``.
   * - X2
     - The same follower holds 2.04 to 2.46 V of Vce for about 130 ns after
       en rises, at every corner and crossing, against 1.6 V.
     - high
     - Open. Its collector supply switches on before the replica loop has
       settled; it must rise with the loop.
     - ``bias_op`` (``qfb_vce_start_max_v``). No CI row judges the start-up;
       listed in ``signoff/pending``.
   * - X3
     - The replica cascode reaches 0.352 V of Vbc at C and 0.414 V at D while
       enabled, because its collector follows vss while its base follows vcc.
     - medium
     - Open.
     - ``bias_op``, ``dcc_tran`` and ``output_op`` at C, D and F at 125 C;
       listed in ``signoff/pending``.
   * - X4
     - The serialiser bench's fixed 100 uA unit leaves 2 errors of 96 on the
       post tap at E, 125 C.
     - low
     - None in the blocks: with the bias block's 107.5 uA the deck gives 0
       errors. The bench must take its unit from the bias block.
     - ``serialiser_tran`` at E, 125 C; listed in ``signoff/pending``.

Findings of the review of the first lane
----------------------------------------

The first transistor lane was read as netlists and waveforms, with short
block benches for the cases below.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The cmos2cml thin-oxide drain sits at 1.32 V in DC at 125 C with vcc
       at 2.625 V (1.339 V at tt, 1.368 V at ff).
     - high
     - An sg13_hv nMOS clamp between each cascode emitter and its drain, with
       its gate on ``cmos2cml_vclamp``, referenced to vss.
     - Project row ``cmos2cml_hot_lv_stress`` (``benches/cmos2cml_hot.sp`` at
       typ and fast_cold, 125 C, both supplies high): 1.296 V at typ.
   * - R2
     - The lane did not start at slow_hot. Every power-up ramp stopped with a
       time step too small in the bandgap core.
     - high
     - One transient from the supply ramp to the data with no operating point
       of its own, a ramp with a source corner every 0.5 ns, clocks parked
       until 900 ns, tanh-shaped clocks and trtol=1. The bias start-up was
       made faster.
     - The lane at every corner in CI: 0 errors over 127 bits at all four
       corners, 148 mV at slow_hot (clean-clone run). An earlier run there
       gave 2 errors in the final stage. The hand-overs are now centred
       within 6 ps, but the cause of those errors was not shown, so the case
       stays in ``signoff/pending``.
   * - R3
     - The lane cost 3204 CPU s at typ, 43% of it in an operating point with
       2482 nodesets, and 1088 of its 2034 thin-oxide devices were bench
       flip-flops.
     - high
     - No operating point, and each bench flip-flop is the kit flop's own two
       output inverters driven at the clock-to-Q of a kit flop characterised
       at the run's corner (128 devices for 32 flops).
     - The README's CPU time per corner. In the last clean-clone run the
       lane cost 1361 to 2903 CPU s a corner, with trtol relaxed to 3 after
       the first word of data (2 at typ), so the CPU plan is not met (review
       N4), while the whole run fits a 2-core machine in about 98 minutes.
   * - R4
     - The FFE current followed 1/rppd (13.1 to 18.6 mA), and the output
       cascode's Vbc reached 0.33 to 0.37 V where it was high.
     - high
     - The absolute ``ffe_bias`` line from ``rext``, as in C1 and C2.
     - Project rows ``ffe_current`` and ``hbt_vbc`` on the lane at every
       corner: 15.32 to 16.58 mA. The largest Vbc is now 0.308 V at fast_cold
       in the main final mux's switching pair, listed in
       ``signoff/pending``.
   * - R5
     - Wire loads were counted twice between parent and child, so the lane
       cancelled most of the final mux's peaking.
     - medium
     - Each estimate stands once, in the stage that drives the wire (the
       serialiser stages for their streams, the final stage for its outputs
       at 8 fF), and the spirals are sized from the lane's own node
       capacitance.
     - final_mux_ac loaded as the lane is, at every corner and at 125 C with
       both supplies high (at most 0.023 dB).
   * - R6
     - predriver_ac lacked the lane's bank-input wire load, and the taps'
       loads follow the profile (1.9 ps of skew in the long profile).
     - medium
     - The bench loads the predriver as the lane does: the final mux's load
       as its source, the wire estimates, a 16-input bank, the cascode and
       the real bias block with its replica on the outputs. The skew is
       budgeted, not removed.
     - predriver_ac prints ``delay_skew_ps``, the delay with 16 segments on
       against every segment off: 1.1 to 2.8 ps.
   * - R7
     - The predriver's spiral added 3% of bandwidth, because the followers and
       the bank's input set the pole.
     - medium
     - The dominant pole sits on the peaked collector (T7).
     - predriver_ac prints the bandwidth with the spiral and with it shorted.
       Project row ``predriver_spiral_share`` at typ: 28.7%. The stretch
       bandwidth is 10.7 GHz at slow_hot.
   * - R8
     - Every block's ground port was gnd, which ngspice ties to node 0, so no
       ground pin could be simulated.
     - medium
     - Every block's ground port is ``vss``. The lane bench has four 1 nH vss
       pins, and the bounce is the on-chip vdd-to-vss difference.
     - The lane's ``vdd_bounce_mv`` with the ground pins (row
       ``rail_bounce``) and ``benches/rail_z.sp``.
   * - R9
     - The energy figure left out dcd_detector and zcal (about 0.3 pJ/bit).
     - low
     - Both cells are now in the lane top, so the lane's meters count them.
     - The lane's ``energy_pj_per_bit`` (19.75 pJ/bit at typ, stretch row).
   * - R10
     - The channel models read about 123 ohm at the long channel's near end
       at 5 GHz, and the loss with pads dips above 5.8 GHz.
     - medium
     - The loss is spread over cells whose dielectric branch is the dual of
       their skin branch, at both ends of one ideal line.
     - ``tests/test_channel.py``: both ends of both channels within 100 ohm
       ±10% up to 5 GHz (worst 7.6%), loss 14.007 and 4.996 dB.
   * - R11
     - On a fresh clone ``make lane`` and ``make test`` stopped at the first
       import of scipy, and ``make lane`` ended in a make error on any missed
       row.
     - low
     - Every make target that runs Python first installs requirements.txt
       (``make deps``). ``make lane`` prints the lane's figures and the rows
       that it missed, and fails only when the run gave no figure.
     - ``.ci/run`` on a clean clone with an empty HOME.
   * - R12
     - The profile choice read only 20 UI of the pulse and sampled at the
       unequalised peak.
     - low
     - The model reads the tail to at least 150 UI or until it falls under
       0.1% of the main cursor, and searches the sampling phase.
     - ``tests/test_model.py`` (a pulse of known long tail, and a phase search
       with a known best phase).

Findings of the review of the corner stage
------------------------------------------

The tree after the corner stage was read as netlists and waveforms, with short
benches run for the cases below at one corner each.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - The lane saved nothing before 900 ns, so its stress rows saw only the
       last 22.4 ns. The same deck from 0 shows the bias follower at 2.108 V
       of Vce and the replica cascode at 0.954 V of Vbc.
     - high
     - The lane saves its stress vectors from t = 0 and keeps every accepted
       point (94 MB at typ). ``hbt_vce_max_v``, ``lv_mos_vmax_v`` and
       ``hbt_vbc_max_v`` are the worst over the whole run, with the device,
       terminals and time in the log, overall and for each block group. Only
       the data span is interpolated, for the bits, eye, bounce, FFE current
       and energy.
     - ``tests/test_lane.py`` (a peak before the data span, in both orders)
       and the lane's stress figures at every corner. With T2 to T4 mended,
       ``hbt_stress`` is met over the whole run at every corner.
   * - T2
     - With en low the bias block's replica cascode XQrc and follower XQfb
       saturate, 1.000 V and 0.984 V of Vbc at fast_cold, and vcas sits
       0.497 V below vcc.
     - high
     - Standby clamps that leave every junction unbiased.
     - Project row ``bias_standby_vbc`` (``bias_op``, every corner, and at
       fast, 125 C with both supplies low): at most 0.104 V over the four
       corners and ten crossings, with vcas within 1 mV of vcc. The lane's
       whole-run ``hbt_vbc_max_v`` no longer sees the block in standby.
   * - T3
     - The bias follower XQfb starts at 2.13 to 2.35 V of Vce, because its
       collector supply follows en while the unit is still off.
     - high
     - A unit-ready detector releases the follower's supply and the replica
       loop once the absolute unit flows.
     - Project rows ``bias_startup_vce`` and ``bias_startup_vbc``
       (``bias_op``, every corner and the hot crossing): the follower's
       start-up Vce is at most 1.184 V, and the lane's ``hbt_stress`` is met
       over the whole run.
   * - T4
     - The replica cascode's collector is referred to vss, so its Vbc reaches
       0.414 V at the crossing fast, 125 C, both supplies low.
     - high
     - The replica loop is folded, so the cascode's collector sits at the
       pad's low level and follows vcc.
     - Project rows ``bias_enabled_vbc`` and ``bias_enabled_vbc_hot_low``
       (``bias_op``): the replica cascode's enabled Vbc is at most 0.073 V
       over the four corners and ten crossings (0.063 V at that crossing).
   * - T5
     - The comparators' StrongARM reaches 1.331 V, and 1.382 V with a kit
       buffer on the strobe, at fast_cold.
     - medium
     - Each comparator drives its own strobe gates through two inverters and
       5 kohm of rppd, and its o1 and o2 buffers, set nMOS and waiting pMOS
       are weaker, so the keeper flips slowly.
     - Project row ``comparator_lv_stress`` (``comparator_stress``, every
       corner): both comparators strobed six times from kit flip-flops, each
       decision flipping, read 1.306 V at fast_cold, 1.248 V at typ, 1.189 V
       at slow_hot and 1.206 V at slow_cold (schematic).
   * - T6
     - The main final mux's switching pair reached 0.308 V of Vbc at
       fast_cold from the tail's recharge at each select edge.
     - medium
     - The mux load is 135 ohm (rppd l=1.85u), spiral_fm re-sized to
       0.116 nH for it, and the final stage's dummy latch has a lighter load.
     - Project row ``output_path_hbt_vbc`` at every corner (the final muxes
       at 0.223 to 0.268 V; the worst of the output path is a retiming latch
       at 0.2997 V at fast_cold) and the lane's figures from the clock start
       on. There the final stage's retiming latch xodd1 reaches 0.306 V at
       fast_cold, listed in ``signoff/pending``.
   * - T7
     - The predriver's rows could not see collector overshoot, which reached
       the pads through the segment tails.
     - high
     - The dominant pole sits on the peaked collector, with emitter and tail
       resistors against the tail's dip, follower base resistors and a
       collector damper against the followers' negative input resistance,
       and the spiral at 0.7 of the damped node's flat value.
     - Project rows ``predriver_step_overshoot`` and
       ``predriver_step_overshoot_hot_high`` (0.6 to 1.8%) and
       ``predriver_collector_peaking`` (at most 0.014 dB over the band) on
       predriver_ac, and the output-path bench's overshoot rows. In the
       output path the final mux's tail recharge carries 8 to 17% through the
       predriver, so ``final_mux_overshoot`` and
       ``predriver_output_overshoot`` are missed at every corner and
       ``predriver_collector_overshoot`` at fast_cold. They stand in
       ``signoff/pending``.
   * - T8
     - The lane switched its output path on from t = 0, and balanced holding
       latches stopped the slow_hot power-up.
     - high
     - The segment enables come from bench sources, off through the ramp,
       then one every 25.6 ns from 350 ns, main, post, pre. A 20 uA bench
       current into one output of each of the twelve holding latches (8:4,
       4:2 and final stage) sets their state until 850 ns.
     - ``tests/test_lane.py`` (order, times, seeds) and the lane at slow_hot
       in CI.
   * - T9
     - The long channel read 123 ohm differential at its near end at 5 GHz,
       which added about 65 mV to the cascode's Vbc.
     - medium
     - R10's channels.
     - ``tests/test_channel.py`` (impedance at both ends of both committed
       channels, 100 ohm within 10% up to 5 GHz) and the lane's
       ``hbt_vbc_max_v`` groups.
   * - T10
     - Halving the model's superposed levels passes every model test, because
       the agreement test feeds the lane eye back to itself.
     - medium
     - A known-answer test of the lane eye on a pulse with known cursors, and
       one with a phase offset.
     - Not built yet. It goes with the logic's flow stage.
   * - T11
     - A calibration that ends in a range error loads mid-scale, which is
       also right at typ, so the impedance row passes.
     - medium
     - A flagged calibration fails the termination bench or prints a figure
       held by its own row.
     - Not built yet (logic flow stage, with a fault that inverts the zcal
       comparator's sense).
   * - T12
     - The range check clips its upper strobe to code 15, so a search ending
       at 14 sets a false range error in 4.5 to 24.8% of bring-ups near a
       trip of 14.5 to 15.
     - medium
     - For a result of 14, strobe code 15 with the extension leg.
     - Not built yet (logic flow stage, bench cases at trips of 14.9, 15.0
       and 15.1).
   * - T13
     - With an override set the loops calibrate against the override, report
       done, and clearing it applies a meaningless code.
     - medium
     - Skip a loop while its override is set, with its done bit clear.
     - Not built yet (logic flow stage).
   * - T14
     - A restart whose impedance loop times out keeps the previous duty code.
     - low
     - Clear the loaded code on abort.
     - Not built yet (logic flow stage, two bring-ups in one run).
   * - T15
     - A mode write that meets word_en sends the first PRBS word twice.
     - low
     - Start from the seed's successor in that cycle.
     - Not built yet (logic flow stage).
   * - T16
     - The analog-facing outputs come from combinational decodes, which can
       glitch, and set the critical path (-0.02 ns at slow before derate).
     - medium
     - Register every output to the analog side.
     - Not built yet (logic flow stage, the flow's setup rows).
   * - T17
     - The pulse bench tried KLU first and always failed before the
       transient.
     - low
     - The pulse runs go straight to Sparse. The lane runs on KLU, which ran
       its power-up and first word at every corner 1.56 to 1.59 times faster
       than Sparse with the same stress figures, and repeats a run that
       aborts on Sparse.
     - ``tests/test_pulses.py`` and the benches' CPU in the README.

Review of the plan's changes after the corner stage
---------------------------------------------------

One fresh reviewer read the specification, the changed plan and the corner
stage's findings, by reading and arithmetic only.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - The CPU targets added to 13,800 CPU s, not 12,500, which does not fit
       2 cores.
     - medium
     - Cost every bench, fault and the drawn block's checks, with the lane at
       1,200 CPU s a corner (12,160 in all).
     - Not built yet. The README records every bench's CPU from the
       clean-clone run, and the datasheet's CI time takes it in the last
       stage.
   * - P2
     - The output-path bench runs into an ideal 100 ohm, so the cascode's Vbc
       with a real channel and a 5% overshoot (about 0.316 V) is seen only in
       the lanes.
     - medium
     - The lanes print ``hbt_vbc_max_v`` over the whole run, held at 0.3 V.
     - Built. The lane's ``hbt_vbc_max_v`` is the worst over the whole run,
       and the long lane prints it for each block group.
   * - P3
     - The bias bench at the four corners cannot see T4, which fails only at
       the crossing fast, 125 C, both supplies low.
     - medium
     - The bias and output-path benches run there too.
     - Project rows ``bias_standby_vbc_hot_low``,
       ``bias_startup_vce_hot_low``, ``bias_startup_vbc_hot_low`` and
       ``bias_enabled_vbc_hot_low`` run ``bias_op`` there (replica cascode
       0.063 V of Vbc), and ``output_path_hbt_vbc_hot_low`` and
       ``output_path_hbt_vce_hot_low`` run the output-path bench there
       (0.245 V and 1.163 V in the clean-clone run on d148430, extracted
       predriver).
   * - P4
     - A comparator stress bench that picks its own strobe driver can read
       low (1.352 V at 60 ps against 1.382 V from a kit buffer).
     - medium
     - The strobe's last stage belongs to the comparator blocks, and the
       bench drives it from a kit flip-flop.
     - ``comparator_stress`` drives each comparator's strobe from an
       sg13g2_dfrbpq_1 through the comparator's own driver (row
       ``comparator_lv_stress``).

Review of the changes for the peaked predriver
----------------------------------------------

One fresh reviewer read the specification and the changed plan (the
architecture with the changes above), by reading and arithmetic only.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - Q1
     - A 410 ns segment turn-on inside one transient at a 1 ps step ceiling
       would make the power-up most of the lane's CPU, and saving stress from
       0 would write about 3.5 GB.
     - high
     - None needed as planned. The power-up runs with the clocks parked and
       steps of up to 2 ns. The turn-on added about 830 accepted points, and
       the whole run's raw file is 94 MB with 13,341 points at typ.
     - The README's CPU per lane corner from the clean-clone run.
   * - Q2
     - The product turns the segments on with every clock running, after the
       duty loop, while the lane turns them on with the clocks parked, so no
       run covers a turn-on under data.
     - medium
     - A transistor run of the turn-on with the clocks running.
     - Not built yet. Listed in ``signoff/pending``.
   * - Q3
     - At 125 C with Zout at 108 ohm the sum of the cascode's and the
       segment's Vbc leaves a vcas window of about 28 mV by the reviewer's
       arithmetic.
     - medium
     - A wider cascode or a lower vcas.
     - ``benches/output_op.sp`` measured a window from vcc - 0.445 V to
       vcc - 0.335 V at Zout 92 and 108 ohm at the four corners, and the
       output-path bench gives 0.18 to 0.21 V on the cascode and 0.24 to
       0.28 V on the segments with the real bias block. The crossing at
       125 C with high vcc was not run. It goes with the crossed corners of
       the next stage.
   * - Q4
     - A 0.1 mA level shift through the collector load lowers the follower
       output by 25 mV more and leaves the FFE tail 0.200 V at slow_cold.
     - medium
     - Trim the shift so that the total stays 0.15 V.
     - The new predriver's output level is within 1 mV of the one before
       (predriver_ac prints the bank's Vbc at its operating point, 0.10 V),
       and the lane's ``ffe_current`` row holds the bank's current at every
       corner.
   * - Q5
     - A current-sink level shift bypassed by a capacitor leaves a slow part
       of each step that no peaking row sees.
     - medium
     - A compensated divider.
     - Hand runs of predriver_ac's step (typ, slow_hot, fast_cold): the
       shift's own share is about 0.9% of the step 100 ps after the edge and
       0.17 to 0.29% after 1 ns, so no change was made. The model's
       transistor pulses carry it into the eye.
   * - Q6
     - "No group-delay peaking" has no threshold, and a strict reading would
       force the spiral far below its useful value.
     - low
     - Keep the 1 ps bound up to 5 GHz and the 5% overshoot.
     - The locked ``predriver_delay_peaking`` row (0 ps at every corner) and
       the step overshoot rows.

Review of the bias standby changes
----------------------------------

One fresh reviewer read the specification and the changed plan, by reading
and arithmetic only. The plan also held a blended bias for the final
stage's latches, half bias line and half absolute unit. It was first
withdrawn after the lane runs, because the lane's clock start stopped at
fast_cold, and landed once the lane's landing carried the clock start at
every corner (design notes, "Attempts at the device stress rows",
attempt 10).

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R3-1
     - Until the unit is ready, ``ffe_bias`` is held at vss, so the latches
       run at half current, and nothing tells the sequencer that the bias is
       ready.
     - medium
     - Bring ready into the sequencer with a time-out.
     - None needed. The FFE segments take their current from ``ffe_bias``,
       so the whole output already waits for the same release. The
       sequencer waits 512 ph0 cycles (1.64 us) after the bias is enabled,
       while ``bias_op`` gives ready 155 to 341 ns and vcas settled 336 to
       614 ns after en at every corner and crossing.
   * - R3-2
     - The blend raises the latches' swing at slow_hot, so their Vbc at
       125 C rises by about 15 mV, where a junction conducts more at the same
       voltage.
     - medium
     - Judge Vbc at 125 C against the device's own soft-saturation onset.
     - None. The specification's limit is 0.3 V at every temperature, and
       the slow_hot lane's largest final-stage Vbc is 0.237 V with the
       blend (``signoff sim`` lane at slow_hot, schematic).
   * - R3-3
     - The blend corrects only the rppd part of the swing spread, and only
       where MOS and resistor corners move together. Fast MOS with slow
       resistors at -40 C could leave the latches near 0.30 to 0.32 V.
     - medium
     - A tail mirror whose drain voltage matches its diode's.
     - None. With the blend, ``serialiser_tran`` gave at most 0.288 V of
       latch Vbc at F, -40 C and 0.278 V at A (hand runs with self-heating
       off, schematic). No row holds the crossings, so they stay with the
       crossed cases in ``signoff/pending``.
   * - R3-4
     - ready follows neither vcc nor en directly, so a vcc ramp with en high
       could release the loop without headroom, and after en falls ready
       stays high until its 100 kohm node decays while the clamps engage.
     - medium
     - ready = en and vcc-good and unit, with hysteresis.
     - None needed. The unit's own devices sit on vcc, so no unit flows and
       ready stays low until vcc is up, and the lane raises en only after the
       supplies. The detector's node decays with about 5 ns (100 kohm on
       tens of fF), inside the clamps' own switching. A short en pulse was
       not run.
   * - R3-5
     - ``ffe_bias`` is routed as a gate voltage into the final stage, so a vss
       difference between the two moves the blended unit.
     - low
     - Send a current instead.
     - None. The bias line reaches the final stage as a gate voltage in the
       same way, and both lines see the same vss. The lanes with the blend
       gave 0 errors at every corner (lane, schematic).

Claims of the documents
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - Device limits read as held in every state, peaking rows gave no
       reference frequency, and the dcc step was one figure.
     - low
     - The statements now name their states, 100 MHz and the step at each
       corner.
     - The step by the dcd bench at four corners (schematic). The 100 MHz
       reference read in the AC post. The en-fall and supply-ramp edges are
       run by no bench.

Model against the final stage
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - At slow_hot with clk5 1.3% high, the lane opened 114.3 mV and the
       model 153.7 mV.
     - low
     - Even and odd pulses through the final stage at the lane's codes,
       over 254 bits.
     - ``model_agreement_duty_residual`` and ``model_agreement`` (lane_duty,
       lane).

Review of the model's pulse change
----------------------------------

The change to the model's pulses in the plan was read against the
specification alone. These are its findings.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R5-1
     - An odd pulse timed from its own edge, or a cursor taken from the wrong
       parity's pulse, would cancel the skew that the change is for.
     - high
     - None needed. The odd reference lies 11 UI after the even bit's, and a
       cursor k UI away comes from the pulse of parity p + k.
     - ``tests/test_pulses.py`` (a 4 ps and a 5 ps odd skew kept) and
       ``tests/test_model.py`` (a larger odd post-cursor closes the even
       bit, in both orders).
   * - R5-2
     - The test bits see a settled clock with no traffic or neighbours, while
       the lane's compared bits ride on a warming clock, PRBS7 and three
       neighbours on shared rails.
     - medium
     - None. The settled clock is the product's. With the lane's warming
       clock the model lies 2.4% and 7.4% from the lane at slow_hot, and the
       agreement rows hold that difference.
     - ``model_agreement`` at every corner and
       ``model_agreement_duty_residual`` (lane, lane_duty, schematic).
   * - R5-3
     - Lone pulses through limiting latches, muxes and predrivers may
       misstate runs of two to four bits.
     - medium
     - None beyond the agreement rows. Superposition stays the model's
       stated assumption, and the lane's own PRBS7 is its check.
     - ``model_agreement`` at every corner (lane, schematic).
   * - R5-4
     - The replay drives each predriver input from a source, so the
       predriver's load no longer acts on the tap mux.
     - low
     - None. The final stage run drives the real predrivers, so their load
       is in the recorded voltage, and the bank run holds the bias block.
       The replay drives each input through the mux's own rppd load, which
       counts that load twice.
     - A hand run at slow_hot against an ideal source on each input: the
       eye moved by 0.2%.
   * - R5-5
     - The pulses carry the residual duty at the loop's code and the budget
       takes 1.5% again, so the residual counts twice.
     - low
     - None. The double count is pessimistic by the loop code's residual
       (under 0.2% at every corner) and is stated in the model's budget.
     - Not tested.
   * - R5-6
     - The final stage runs add CPU time against CI's limit on two cores.
     - medium
     - The runs start from the clock's crossing and replay through B
       sources, 50 to 147 CPU s for a final stage run and 38 to 109 CPU s
       for a bank run. CI's time on two cores stays a listed miss.
     - The CPU table in the README and ``case-ci_time_two_cores``.
