Lane logic and registers
========================

The lane logic is one synthesisable SystemVerilog top, ``saptx_logic`` in
``rtl/``, clocked by ph0 at 312.5 MHz. The 156.25 MHz word rate enters as the
enable ``word_en``, which must be high on every second ph0 cycle. The logic
serialises 64-bit words onto ``d[31:0]``, generates PRBS7 and PRBS31, holds the
registers, and brings the lane up: it settles the bias, calibrates the
termination against the external reference, corrects the 5 GHz clock's duty
cycle and loads the FFE profile. You reach it through a synchronous register
port.

Ports
-----

====================  =========  ============================================================================
Port                  Direction  Use
====================  =========  ============================================================================
``ph0``               in         clock, 312.5 MHz
``rst_n``             in         asynchronous reset, active low, released on ph0 inside the logic
``word_en``           in         word-rate enable, captures ``data_word`` or the PRBS word
``data_word[63:0]``   in         word to send in data mode, bit 0 first
``d[31:0]``           out        to sel4, from the output flip-flops, bit 0 leaves the pads first
``address[2:0]``      in         register address
``write_data[15:0]``  in         written on the ph0 edge where ``write_enable`` is high
``write_enable``      in         register write
``read_data[15:0]``   out        the addressed register, one ph0 cycle after the address
``zcal_strobe``       out        strobes zcal's comparator
``zcal_extend[1:0]``  out        bit 0 adds the leg one LSB below code 0, bit 1 removes the one above code 15
``zcal_out``          in         1 when the replica reads above the reference
``zcal_valid``        in         high once zcal's latch has decided, low while the strobe is low
``trim_code[3:0]``    out        termination and replica trim
``dcd_chop``          out        chopper phase of dcd_detector
``dcd_strobe``        out        strobes the detector's comparator
``dcd_out``           in         comparator output, 1 for duty above 50% in phase 0 and below in phase 1
``dcd_valid``         in         as ``zcal_valid``
``dcc_code[5:0]``     out        signed duty-cycle correction, 0.21 to 0.32% of the period per LSB
``en_pre[2:0]``       out        pre-cursor segment enables, thermometer
``en_post[5:0]``      out        post-cursor segment enables, thermometer
``en_main[15:0]``     out        main segment enables, thermometer
``bias_en``           out        bias enable
``status[15:0]``      out        the status register
====================  =========  ============================================================================

The corrector's step depends on the corner. The dcd bench's linear fit
between codes -16 and +16 gives 0.28% of the period per LSB at typ, 0.32% at
slow_hot, 0.31% at slow_cold and 0.21% at fast_cold (``signoff sim`` of
``dcd``, schematic). Outside that span the step was not measured. A dcc
override set from one figure can miss by a quarter or more at a slow corner.

The comparator inputs are asynchronous. Each passes through a two-flop
synchroniser, and the logic takes a decision one ph0 cycle after it sees the
synchronised valid, so the data flop has settled by then.

Register map
------------

=======  =================  ======  ======================================================  ==========
Address  Register           Access  Fields                                                  Reset
=======  =================  ======  ======================================================  ==========
0        control            rw      enable [0], start [1], mode [3:2], profile [4],         0x0011
                                    zcal override [5], dcc override [6]
1        status             ro      state [2:0], zcal done [3], dcc done [4],               0x0000
                                    zcal time-out [5], dcc time-out [6], range error [7],
                                    ready [8], trim clamped [9]
2        profile_short      rw      pre [1:0], post [6:4]                                   0x0020
3        profile_long       rw      pre [1:0], post [6:4]                                   0x0050
4        zcal               rw      found code [3:0] (ro), override code [11:8]             0x0808
5        dcc                rw      found code [5:0] (ro, signed), override code [13:8]     0x0000
6        timeouts           rw      zcal limit [7:0], dcc limit [15:8], in loop steps       0x2010
=======  =================  ======  ======================================================  ==========

Bits not listed read as 0. The fields behave as follows:

* enable starts the bring-up from reset. Clearing it holds the sequencer in its
  reset state with the bias off.
* start restarts the bring-up and clears every sticky flag. It reads as 0.
* mode selects the word source: 0 data, 1 PRBS7, 2 PRBS31. The value 3 is stored
  as 0. A change of mode restarts the PRBS from its seed.
* profile selects the long profile (1) or the short one (0) at the next profile
  load.
* The override bits send the override codes to ``trim_code`` and ``dcc_code`` in
  place of the loops' codes. The loops still run.
* A trim override code above 9 is stored as 9 and sets trim clamped in status.
  A write of a code from 0 to 9 stores it as written and clears the flag. At
  slow_hot code 12 and above put the output cascode's base-collector junction
  past 0.3 V with the whole bank on one pad, and code 9 keeps 0.045 V in hand
  for switching (``TRIM_OVERRIDE_MAX`` of ``saptx_registers``). At fast_cold
  code 9 gives about 92 ohm, against the code 12 that calibration finds there,
  so an override at a fast corner leaves Zout at the low end of its range.
* A post count above 6 is stored as 6. The main tap takes the segments that pre
  and post leave, so exactly 16 segments are enabled once the lane is ready
  (or, with the trim override, whenever enable is set), and none before.
* The found codes are live. During a search they show the code under test.

The reset profiles are long pre 0, post 5 and short pre 0, post 2. They are the
parameters ``LONG_PRE``, ``LONG_POST``, ``SHORT_PRE`` and ``SHORT_POST`` of
``saptx_registers``, and ``saptx.logic.PROFILES`` reads them from there.

Bring-up
--------

After reset, and after every start, the sequencer walks through these states.
The state number is the one in the status register.

=====  ===============  ============================================  ===========================================
State  Name             Action                                        Leaves when
=====  ===============  ============================================  ===========================================
0      reset            bias off                                      enable is set
1      bias             bias on, waits 512 cycles (1.64 us)           the count ends
2      zcal             impedance calibration                         the search ends, with or without an error
3      dcc              duty-cycle correction                         the search ends or times out
4      profile          loads the selected profile and turns the      the last segment is on (121 cycles), or at
                        segments on one every 8 cycles                once to error after a failed loop
5      ready            ready in status, all 16 segments on           start, or enable cleared
6      error            bias stays on, every segment off              start, or enable cleared
=====  ===============  ============================================  ===========================================

A range error lets the bring-up go on through the duty loop and the profile
load, and then ends in the error state. A zcal time-out skips the duty loop. In
the error state every code that was not found is at its safe value (trim 8, dcc
0), and a code that a loop did find is kept. The FFE segments are enabled only
in the profile and ready states, so in the error state the pads rest at vcc.
To run the link without a calibrated termination, set the trim override. While
enable is set, the segments then follow the selected profile in every state, at
the override code.

The segments turn on one at a time, every 8 ph0 cycles (25.6 ns, more than five
periods of the vcc decoupling's 227 to 252 MHz resonance), main bank first,
then post, then pre, so that the bank's 16 mA does not step the rail at once.
They turn off together in one cycle when the lane leaves ready, when enable is
cleared and when the trim override is cleared outside profile and ready. A
bring-up whose loop failed turns no segment on.

Every wait for a comparator has a time-out counted in loop steps. A step that
gets no valid within its length is repeated with a new strobe, and the loop
stops with its time-out flag once it has issued as many strobes as the limit
allows.

=========  ===========  ==================  =============  =============  ===============
Loop       Step         Strobe after        Steps needed   Reset limit    Time-out after
=========  ===========  ==================  =============  =============  ===============
zcal       64 cycles    32 cycles           at most 7      16             1024 cycles
dcc        512 cycles   480 cycles          12             32             16384 cycles
=========  ===========  ==================  =============  =============  ===============

A healthy bring-up takes about 7,000 ph0 cycles (22 us).

Impedance calibration
---------------------

The search is a 4-bit successive approximation on ``trim_code``, from code 8
down to the last code at which the replica still reads below the reference.
Four decisions always end it, so a broken reference cannot hang it, and the
range check then decides whether the code is believed:

#. The comparator is strobed at one code below the result and two above it,
   clipped to 0 and 15. If the two decisions differ, the reference lies inside
   the trim range and the code is kept. Both strobes lie more than one LSB
   from the trip, where noise at the final code cannot flip them, so comparator
   noise well under an LSB rarely sets the range error. It would take a search
   already moved a code by noise and a second noisy decision.
#. If they agree and the result is 0 or 15, the comparator is strobed once more
   with the end-code leg switched in (``zcal_extend``), one LSB beyond the end of
   the range. If that decision differs, the reference lies within one LSB of the
   end, and the end code is kept as the nearest one.
#. Otherwise the range error is set and the trim goes to mid-scale (8).

The end-code strobe is the coarse comparison that tells an open or shorted
reference from a plausible end code. An open reference reads above every
replica and a shorted one below every replica, extension legs included, so both
set the range error. A corner whose 500 ohm code is near 0 or 15 keeps its end
code.

The logic cannot tell a wrong reference from a right one. It follows any
reference that the trim can reach within one LSB. With the termination's step
of about 3% per code, the sixteen codes span about 22% either side of the
typical 500 ohm code (8.3). At typical a 400 ohm reference therefore ends
done at code 0 and a 600 ohm one at code 14, which give a Zout near 80 and
120 ohm. The same references set the range error where they fall beyond the
range, for example 400 ohm at slow_hot (500 ohm code 2.4) and 600 ohm at
fast_cold (500 ohm code 12.6).

Duty-cycle correction
---------------------

The loop searches the trip code in each chopper phase separately, each with a
6-bit successive approximation on the signed ``dcc_code``, phase 0 first. The
logic inverts the comparator's output in phase 1, where the chopper has
swapped the detector's inputs. It then loads the mean of the two trip codes,
rounded up by half an LSB because each search ends below its trip. The
comparator's offset moves the two trips in opposite directions and cancels in
the mean. Averaging decisions would not cancel it, because a one-bit
comparator then ties inside a dead zone as wide as its offset.

Each step changes the code or the chopper, waits 480 cycles (1.5 us) for the
detector's RC filter (about 60 ns) and the synchroniser, and strobes. A trip
that lies beyond the code range stops its search at -32 or 31, which moves the
mean by half the excess.

Serialiser and PRBS
-------------------

On each ph0 edge where ``word_en`` is high, ``d`` takes bits 31 to 0 of the
word, and on the next edge bits 63 to 32. Bit 0 of ``d`` leaves the pads
first, so bit 0 of the word is sent first.

The PRBS generators step 64 bits a word. PRBS7 is x^7 + x^6 + 1 and PRBS31 is
x^31 + x^28 + 1, both seeded with all ones, and their sequences are those of
``saptx.prbs.prbs7`` and ``saptx.prbs.prbs31`` from their default seeds.

Running the logic
-----------------

``saptx.logic.run_loops`` runs the RTL in Icarus through cocotb and answers
the comparators with Python callables, so that a bench can find the codes that
the logic would load at its corner from the loop models of ``saptx.loops``.
Two command benches check the logic:

.. code-block:: console

   signoff sim signoff/saptx.toml logic
   signoff sim signoff/saptx.toml reset

The logic bench prints one line for each check and ends with ``failures``. It
checks the serialiser's bit order, PRBS7 and PRBS31 against ``saptx.prbs``, the
register port's reset values and read-back, the FFE enables of both
profiles, the clamp of every trim override code, and the order and spacing of
the segment turn-on through a bring-up, an enable and the trim override, with
every segment off at once on disable, start and a cleared override. It then closes both loops around the models of ``saptx.loops`` with
figures chosen to span the corners. The reset test counts the output bits that
are unknown while reset is held and eight cycles after its release.

=======  ===============  =====================================  ========
Bench    Figure           Result                                 CPU time
=======  ===============  =====================================  ========
logic    failures         0 of 62 checks                         45 s
reset    unknown_outputs  0 of 105 bits, in reset and after it   3 s
=======  ===============  =====================================  ========

These results are from the clean-clone run of ``.ci/run``, with the RTL in
Icarus 13 and cocotb 2.1, around the loop models of ``saptx.loops``. With the planted bug
``tests/faults/logic_dcc_one_phase.patch``, which loads the first phase's trip
code in place of the mean, the logic bench reports six failures, all of them
duty cases with a detector offset. Yosys (``read_slang``, then ``synth``) maps
the flattened logic to 1700 generic cells, of which 286 are flip-flops.
