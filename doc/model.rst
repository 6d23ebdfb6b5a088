Lane model
==========

The lane model (``saptx.model``) is a peak-distortion analysis of the three-tap
FFE. Its input is the far-end pulse of one segment of each tap bank, taken at
the corner from a transistor bench (``saptx.pulses``). A profile enables pre p,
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

The bench runs one transistor transient for each channel. It contains the
lane's bias block with its external resistor, the three predrivers, the FFE
banks, the shared cascode, the termination, the pads and the channel netlist,
with 200 fF at each far-end pin into 100 ohm. The bias, predriver and output
lines are read from the lane top, so the bench wires them exactly as the lane
does. Each final mux is a source through the mux's own rppd load with 230 mV of
swing and 25 ps edges, because the 5 GHz clock would hold the step near 2 ps for
the whole run. While the pulses are measured, pre 3, main 7 and post 6 segments
are on.

Each bank sends a single one among zeros at its own launch, 184 UI after the
previous bank's, so that the tails do not overlap. The bench rejects a tail
that is still above 0.1% of the main cursor at the end of its window, and a
window that holds less than 150 UI after the main cursor. The pulse of a bank
is half the far-end excursion from the level before its launch, divided by its
segment count. The pre and post pulses are moved one UI earlier and later, so
that all three refer to the same data bit, and they keep the banks' inversion.

The far end is taken from a second, linear run of the channel netlist and the
far-end load, driven by the near-end voltages of the transistor run with a
2 ps step. The ideal line behind the ladder lets the transistor run's step grow
to 200 ps across the far-end pulse, while the near-end voltages are resolved
and alone set the far end of the linear channel.

Eye and budget
--------------

For a sampling instant t, the worst bit pattern leaves the opening
H(t) = 2 (h0(t) - sum of |hk(t)|), summed over every cursor of the pulse to its
end. The model searches t over the UI around the pulse peak for the largest H,
and the eye width is the span of t around it where H stays positive.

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
moves by 1.5 ps each way. It assumes the worst bit pattern at every bit, so it
is pessimistic. No bits are simulated for it, and it is an estimate that holds
only for the noise and jitter that it states.

Comparison with the lane
------------------------

Peak distortion stacks every far cursor the worst way, while one PRBS7 period
does not, so the model's worst-case eye is not the quantity that the lane
measures. For ``model_error_pct`` the model superposes its pulses over the 127
bits that the lane compared, taken as one period of a repeating pattern, and
then measures the result with the lane's own functions in ``saptx.measure``.
The lane calls it as follows::

    from saptx import model, pulses

    tap = pulses.tap_pulses(header, netlist, folder, "long", trim_code=setup.trim_code, corner=corner)
    compared = sent[check.first:check.first + check.bits_compared]
    model_error_pct = model.lane_agreement(tap, setup.profile, compared, eye_height_mv)

The sampling phase may be left out. The model then centres its scan as
``measure.compare_bits`` does, in the middle of the widest error-free run of
phases. A phase given in seconds after the main bank's launch of the bit (the
model's own time frame, as ``Eye.phase`` reports it) centres the scan there
instead.

Results
-------

The model bench (``signoff sim signoff/saptx.toml model``) prints the figures
below. The bank pulses come from schematic simulation and every figure is the
model's.

=========  =========  ==========  ========  ==========  ========  ==========  ==========  ========  =======
Corner     Short eye  Short       Long eye  Long        Long eye  Long        Trim code   CPU s     CPU s
           (mV)       width (UI)  (mV)      width (UI)  at 1e-12  log10 BER               (pulses)  (bench)
                                                        (mV)      (estimate)
=========  =========  ==========  ========  ==========  ========  ==========  ==========  ========  =======
typ        423.9      0.929       138.9     0.706       116.8     -807        8 (logic)   111       142
slow_hot   391.7      0.918       120.4     0.696       98.3      -619        3 (logic)   102       148
slow_cold  410.7      0.932       135.9     0.719       113.9     -764        4 (logic)   113       153
fast_cold  444.5      0.932       151.6     0.711       129.6     -963        12 (logic)  102       140
=========  =========  ==========  ========  ==========  ========  ==========  ==========  ========  =======

The short channel uses pre 0, post 2 and the long channel pre 0, post 5, the
register block's reset profiles. The profile search over the same pulses finds
these profiles at every corner. The specification's short-channel row (at least
200 mV) holds the peak-distortion eye before the budget, and the bench also
prints the height and width left at 1e-12 for both channels. Each run simulates
57.2 ns on transistors for each channel (114.4 ns in all). The trim code comes
from the calibration logic run on the zcal model at the corner
(``saptx.loops.corner_codes``).

Superposed over one PRBS7 period with the long profile and measured as the lane
measures its eye, the same pulses give 179.7 mV at typ, 162.3 mV at slow_hot,
172.5 mV at slow_cold and 192.7 mV at fast_cold. These are 27% to 35% above the
peak-distortion eyes, as the far cursors do not stack the worst way in one
PRBS7 period.

You can run the bench at typ with ``make model``, which writes into
``build/model-typ``. ``make plots`` then draws ``doc/bathtub_long_typ.png``
from its long-channel pulses. The plot in the tree comes from the typ run of
the table above.
