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

Inverted polarity gave fewer errors than expected
   A PRBS7 read inverted was expected to give about 63 errors, but a kit run
   gave 31, because the latency search also picks the sampling phase and near
   the crossing the received bits mix with their neighbours. The test asks only
   that errors appear, and the synthetic case asserts more than 42.

Raw test file ignored by git
   A hand-written ASCII raw file matched the ignore rule for waveforms. It is
   kept as ``tests/cases/hand_ascii_raw.txt``.
