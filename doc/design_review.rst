Design review
=============

The plan was reviewed by reading the specification and the architecture and
working concrete cases through them, with no simulation. Each finding below is
kept with its failing case, its severity, the fix, and the bench or test that
covers it. A finding whose part is not built yet says so, and its part stands
in ``signoff/pending``.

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
     - Not built yet. The model is the next stage of work; ``model_agreement``
       stands in ``signoff/pending``. ``saptx.model`` holds only the
       peak-distortion profile choice today (``tests/test_model.py``).
   * - DR2
     - A chopped one-bit detector ties for every duty error inside its offset,
       so a 2 sigma offset stops the loop at 1.8% from a 45% input.
     - high
     - Search the trip code in each chopper phase and load the mean of the two.
     - Not built yet (dcd_detector and the duty loop's logic). The rows
       ``duty_cycle_error`` and ``duty_cycle_error_mismatch`` are pending.
   * - DR3
     - With rref open every decision agrees and the 4-bit search ends at code 15
       after four steps, so status shows done with Zout near 112 to 124 ohm.
     - high
     - After the search, strobe around the final code; no sign change, or an end
       code with four equal decisions, sets a sticky range error and loads
       mid-scale.
     - Not built yet (zcal and the logic). The rows ``output_impedance``,
       ``logic_bench`` and ``logic_reset`` are pending.
   * - DR4
     - Without the logic on the 1.2 V rail the simulated bounce is about four
       times too small, and a 1 nH pin with lightly damped cap_cmim rings with
       a Q near 40, possibly near 312.5 MHz.
     - high
     - Kit flip-flops clocked by ph0 drive d[31:0] in the lane, a ph0-synchronous
       bench load stands for the rest of the logic (4 mW until the flow
       exists), the three neighbours carry the same, and ``decap`` puts
       part of its cap_cmim behind a series rppd.
     - The lane bench (``vdd_bounce_mv`` at every corner, row ``rail_bounce``)
       and ``benches/rail_z.sp`` (the rail's impedance, its peak and Q).
   * - DR5
     - 424 fF per side gives 10 dB only into 50 ohm. At 54 ohm and wcs
       capacitance the return loss is 9.2 to 9.7 dB.
     - high
     - Budget at 54 ohm and wcs: pad and ESD 200 fF, cascode 40 fF,
       termination 60 fF, wiring 50 fF, 350 fF in all.
     - ``benches/output_cap.sp`` prints each side's capacitance at 5 GHz at the
       wcs corner against the budget. The S22 row belongs to the termination
       bench, which is not built yet (``return_loss`` pending).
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
     - The README records the CPU time of each bench from the CI log; the lane
       prints ``simulated_ns``. The loop benches are not built yet.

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
     - ``benches/bias_op.sp`` with en low; the standby row of the project's own
       configuration (see ``signoff/pending`` while it is open).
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
     - Strobe one code further out on each side (final - 1 and final + 2, within
       0 to 15) and set the range error only when both decisions agree.
     - Not built yet (zcal and the logic); listed in ``signoff/pending``.
