Lane model
==========

The lane model (``saptx.model``) is a peak-distortion analysis of the three-tap
FFE. Its input is the far-end pulse of one segment of each tap bank, for a bit
of the even stream and one of the odd stream, taken at the corner from
transistor runs that start at the final stage (``saptx.pulses``). A profile enables pre p,
post q and main 16 - p - q segments, so the model builds the profile's pulse as
the sum of the bank pulses, each scaled by its segment count. This linear
superposition is an assumption of the model.

The bench reads the bank pulses with pre 3, main 7 and post 6 on. A hand run
of the same deck with main 16 alone (typ) gave a per-segment main pulse within
2.3% of the main cursor of the one that the bench reads, with peaks of 9.80 and
9.90 mV, and at DC the pads carry the full 16 mA of difference current in that
state.

Pulse bench
-----------

The pulses come from two transistor runs at the corner, with the trim and dcc
codes that the logic finds on the loop models (``saptx.loops.corner_codes``),
the codes that the lane runs with.

The final stage run holds the lane's clocks block with the dcc code on its
pins, the duty detector on clk5, the final stage with its retiming latches and
three tap muxes, and the bias block, predrivers and output stage as in the
bank run below, into 100 ohm. Its clock inputs sit at their crossing for the
operating point, so every CML pair in the clock path starts with its running
share of current and heat, and ck5g starts at 0.5 ns. The 4:2 stage's even and
odd streams are sources through their own rppd loads with 225 mV of swing and
40 ps edges. Each carries zeros with a single one, the even one about 2.7 ns
after the clock starts and the odd one 1 ns later. From each tap mux's output
the run keeps 12 UI around each test bit, less the all-zero output at the same
clock phase before the even bit, which removes the select edges' ripple. The even
bit's reference instant is the main mux's rising crossing, and the odd bit's
lies 11 UI after it, so any skew between the two parities stays in their
pulses. The run also reports clk5's duty over the 20 clock periods around the
test bits.

The lane starts its clocks from the parked side, and at slow_hot clk5's duty
then drifts by about 1.6% over the first 20 ns as the HBTs warm, so the lane's
compared bits see a duty a few tenths of a percent from the settled one that
the model takes. A final stage run from the parked side, with its test bits
21 ns after the clock start, matched the lane more closely (0.6% at the loop's
code and 1.9% four steps above it, against 2.4% and 7.4% from the crossing,
slow_hot, schematic), but cost 100 to 800 CPU s a corner and often stopped in
the clock path with 'Timestep too small'.

The bank run holds the lane's bias block with its external resistor, the three
predrivers, the FFE banks, the shared cascode, the termination, the pads and
the channel netlist, with 200 fF at each far-end pin into 100 ohm. The bias,
predriver and output lines are read from the lane top, so the bench wires them
exactly as the lane does. Each predriver input replays its mux's output from
the final stage run, one bit of each parity, on the mux's nominal '0' levels
(205 mV below vcc, and vcc), as a polyline within 1 mV of the run's samples.
The polyline is a ``pwl()`` of time in a B source, which sets no breakpoints,
and a source with a corner 6 UI before each bit restarts the step there. The
B source drives the predriver through the mux's own rppd load and its 8 fF
output wire. The recorded voltage already carries the predriver's load, so
the resistor counts it twice, which moved the slow_hot eye by 0.2% against an
ideal source on the input. Through the resistor the bank run's operating
point holds at every corner, while with an ideal source it failed at slow_hot
and put 34 mA through the pads at slow_cold and fast_cold.
Without the 5 GHz clock the step grows to 200 ps in the tails. While the
pulses are measured, pre 3, main 7 and post 6 segments are on.

Each bank sends its even bit and then its odd bit, each 184 UI after the
launch before it, so that the tails do not overlap. The bench rejects a tail
that is still above 0.1% of the main cursor at the end of its window, and a
window that holds less than 150 UI after the main cursor. The pulse of a bank
is half the far-end excursion from the level before its launch, divided by its
segment count. The replay already places the pre and post taps' copies of the
bit one UI before and after the main tap's, so all three refer to the same
data bit, and they keep the banks' inversion.

The far end is taken from a second, linear run of the channel netlist and the
far-end load, driven by the near-end voltages of the transistor run with a
2 ps step. The ideal line behind the ladder lets the transistor run's step grow
to 200 ps across the far-end pulse, while the near-end voltages are resolved
and alone set the far end of the linear channel.

Eye and budget
--------------

Bits alternate between the even and the odd stream, and each takes its own
parity's pulse. For a sampling instant t, the same in every bit's own time
frame, the worst bit pattern leaves a bit of parity p the opening
H_p(t) = 2 (h0_p(t) - sum over k of |hk_(p+k)(t)|), where the cursor k UI away
comes from the pulse of the bit that sits there, of parity p + k, summed to the
pulse's end. H(t) is the smaller of H_even and H_odd. The model searches t over
the UI around the pulse peak for the largest H, and the eye width is the span
of t around it where H stays positive.

The budget at an error rate of 1e-12 (Q = 7.03) subtracts these terms:

==========================  ===========================  ==========================
Term                        Value                        Effect
==========================  ===========================  ==========================
Random noise                1 mV rms                     2 Q sigma from the height
Crosstalk                   4 mV peak                    twice from the height
Random jitter               0.5 ps rms                   2 Q sigma from the width
Residual duty-cycle error   1.5% of the 200 ps clock     3 ps from the width
==========================  ===========================  ==========================

No bench simulates crosstalk, so it is taken as 1% of the 0.8 Vppd launch
swing.

``log10_ber`` estimates the error rate at the best instant as
Q((H(t)/2 - crosstalk) / noise), averaged over a Gaussian spread of t with the
random jitter, and over the two half-rate phases, which the duty-cycle error
moves by 1.5 ps each way. H(t) is already the weaker parity's, so the duty
residual at the loop's code counts once in the pulses and the 1.5% again in
the budget. It assumes the worst bit pattern at every bit, so it is
pessimistic. No bits are simulated for it, and it is an estimate that holds
only for the noise and jitter that it states.

Comparison with the lane
------------------------

Peak distortion stacks every far cursor the worst way, while PRBS7 does not,
so the model's worst-case eye is not the quantity that the lane measures. The
lane compares 254 bits, two PRBS7 periods. The period is odd, so each bit
pattern falls in the other half-rate phase in the next period, and only two
periods show every pattern in both. For ``model_error_pct`` the model
superposes its pulses over the bits that the lane compared, each through the
pulse of its own parity, taken as one period of a repeating pattern, and then
measures the result with the lane's own functions in ``saptx.measure``. The
serialiser sends each word's bit 0 on the even stream, so a sent bit's index
gives its parity. The lane calls it as follows::

    from saptx import model, pulses

    muxes, _ = pulses.mux_pulses(header, netlist, folder, setup.trim_code, setup.dcc_code)
    tap = pulses.tap_pulses(header, netlist, folder, "long", muxes, trim_code=setup.trim_code, corner=corner)
    compared = sent[check.first:check.first + check.bits_compared]
    model_error_pct = model.lane_agreement(tap, setup.profile, compared, eye_height_mv,
                                           first_parity=check.first % 2)

The sampling phase may be left out. The model then centres its scan as
``measure.compare_bits`` does, in the middle of the widest error-free run of
phases. A phase given in seconds after the main bank's launch of the bit (the
model's own time frame, as ``Eye.phase`` reports it) centres the scan there
instead.

Results
-------

The model bench (``signoff sim signoff/saptx.toml model``) prints the figures
below, here from the clean-clone run of ``.ci/run`` on d64fe33. The pulses come from schematic simulation with the extracted predriver,
and every figure is the model's.

=========  =========  ==========  ========  ==========  ========  ==========  =====  ============  ========  =======
Corner     Short eye  Short       Long eye  Long        Long eye  Long        Trim   dcc code      CPU s     CPU s
           (mV)       width (UI)  (mV)      width (UI)  at 1e-12  log10 BER   code   (clk5 duty)   (pulses)  (bench)
                                                        (mV)      (estimate)
=========  =========  ==========  ========  ==========  ========  ==========  =====  ============  ========  =======
typ        429.0      0.916       138.9     0.726       116.8     -823        8      -5 (49.82%)   141       176
slow_hot   345.3      0.842       89.9      0.664       67.8      -350        2      -5 (49.91%)   232       271
slow_cold  419.2      0.932       138.9     0.753       116.8     -828        5      -5 (49.84%)   270       319
fast_cold  459.3      0.915       147.6     0.708       125.5     -912        12     -5 (49.81%)   278       318
=========  =========  ==========  ========  ==========  ========  ==========  =====  ============  ========  =======

The short channel uses pre 0, post 2 and the long channel pre 0, post 5, the
register block's reset profiles. The profile search over the same pulses finds
pre 0, post 5 for the long channel at every corner, and for the short channel
pre 0, post 2 at typ and slow_hot and pre 0, post 1 at slow_cold (425.5 mV) and
fast_cold (467.1 mV). The specification's short-channel row (at
least 200 mV) holds the peak-distortion eye before the budget, and the bench
also prints the height and width left at 1e-12 for both channels. Each run
simulates 5.35 ns of the final stage and 112.4 ns on transistors for each
channel. The trim and dcc codes come from the logic run on the zcal and
dcd_detector models at the corner (``saptx.loops.corner_codes``), and the duty
is clk5's over the 20 clock periods around the test bits. The slow_hot CPU
time holds a final stage run that stopped and was repeated with trtol=1.

Superposed over two PRBS7 periods with the long profile and measured as the
lane measures its eye, the same pulses give 178.9 mV at typ, 126.6 mV at
slow_hot, 171.7 mV at slow_cold and 194.6 mV at fast_cold. These are 24% to
41% above the peak-distortion eyes, as the far cursors do not stack the worst
way in PRBS7.

You can run the bench at typ with ``make model``, which writes into
``build/model-typ``. ``make plots`` then draws ``doc/bathtub_long_typ.png``
from its long-channel pulses. The plot in the tree comes from the typ run of
the table above.
