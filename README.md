# SAPTX

SAPTX is a 10 Gb/s NRZ current-mode transmitter lane in IHP SG13G2 for
accelerator cards that link over board traces or a short cable. A 64-bit word
at 156.25 MHz is serialised in three domains: sg13_lv CMOS selectors on the
1.2 V rail take it to eight 1.25 Gb/s streams, npn13G2 CML latches and muxes on
the 2.5 V rail take those to 10 Gb/s, and a three-tap FFE of 1 mA segments
drives the pads through a shared cascode into rppd terminations of 50 ohm per
side. The final muxes and the predrivers carry shunt-peaked loads whose
top-metal spirals are sized by the project's own Python.

```
 d[31:0]   +---------+ 8 x 1.25G +----------+ 8   +-------+ 4 x 2.5G +-------+ 2 x 5G +-------------+
 --------->| sel4 x8 |---------->| cmos2cml |---->|  8:4  |--------->|  4:2  |------->| final stage |
 312.5M    | (CMOS)  |           |    x8    |     | (CML) |          | (CML) |        | latches and |
 (kit      +---------+           +----------+     +-------+          +-------+        | 3 final_mux |
 flip-       ^ ph0..ph270            ^ ck1g25 via clk_buffer  ^ ck2g5 via clk_buffer  +------+------+
 flops)      | phase_buffer x4                                                               | pre, main,
                                   ck5g --> dcc --> clk_buffer (5 GHz) ---------------------+ post
                                                                                               v
  txp/txn <-- pad_esd x2 <-- termination (rppd, 4-bit trim) <-- output_cascode <-- FFE banks <-- predriver x3
                                                                                  (3 + 6 + 16 segments)
  bias (bandgap, sink gate, vcas, cmos2cml_vcas), decap on vdd and vcc
```

Block ports, levels, the bias unit and the bit order are in
[doc/interfaces.rst](doc/interfaces.rst). The plan's changes since its review
are in [doc/plan_changes.rst](doc/plan_changes.rst), the review table in
[doc/design_review.rst](doc/design_review.rst) and the design failures met on
the way in [doc/design_notes.rst](doc/design_notes.rst).

## Results

Every figure below comes from a schematic simulation in ngspice 45 with the
kit's models, with junction areas on every device and estimated wire loads.
No layout has been drawn, so nothing is extracted, and no model figure exists
yet. Only `signoff`'s verdict SIGNOFF PASS is a sign-off; the rows not met are
listed, with their best figures, in [signoff/pending](signoff/pending).

RESULTS_TABLE

The PRBS rows compare exactly one PRBS7 period (127 bits) after the pipeline
has filled. A run of 127 bits proves no low error rate, and ngspice's devices
are silent in a transient, so no error rate is claimed.

![Channel loss](doc/channel_loss.png)

![Long-channel eye at typical](doc/eye_long_typ.png)

## Getting started

The project needs these tools on the machine:

| Tool | Use |
|---|---|
| `signoff` | the project's sign-off command; its last line is the verdict, and only SIGNOFF PASS is signed off |
| ngspice 45 | every simulation |
| IHP SG13G2 kit under `$PDK_ROOT` (`/opt/pdk`) | device models, standard cells for the logic's flip-flops |
| Python 3.11 with numpy, scipy, matplotlib, pytest | spirals, channels, measurements, the lane bench (`pip install -r requirements.txt`) |

Two commands cover the work:

```
make lane     # the typical lane over the long channel, printing its figures
make test     # what CI runs: unit tests, then signoff run on each configuration in signoff/
```

`.ci/run` installs the packages and runs `make test` in a clean clone. `make
plots` regenerates the channel-loss plot and, after `make lane`, the eye plot.
`make spirals` and `make channels` regenerate the spiral models
(`build/spice/spirals.sp`) and the channel netlists (`lane/channel_*.sp`,
which are committed and must not change).

## Repository

| Folder | Contains |
|---|---|
| `blocks/` | one leaf block per file, hand-written SPICE with the reason for each size beside the device; `spiral_*.toml` hold the spiral geometries |
| `lane/` | the parents (serialiser stages, final stage, clocks, output stage, lane top) and the generated channels |
| `benches/` | ngspice decks: the AC benches that signoff runs, and the block benches used in design |
| `saptx/` | Python: spirals, channels, the AC measurement, the lane bench, its measurements and the profile choice |
| `tests/` | unit tests, `tests/cases` (inputs written here), `tests/faults` (planted bugs) |
| `signoff/` | the configuration, the locked limits and the pending list |
| `doc/` | interfaces, design review, design notes, plan changes and plots |

## Benches and CPU time

CPU_TABLE

The lane bench first runs the lane for 1 us with every clock parked while the
supplies ramp, because the operating point alone did not converge at every
corner, and then starts its own operating point from that state. It then runs
7 words (23.4 ns) of PRBS7 and measures the last 127 bits.

## Fixed codes

Until the logic exists, the lane runs with fixed codes, each stated in the
generated deck. The long channel uses pre 0, post 5 of 16 segments, the largest
peak-distortion opening of the channel's pulse with ideal taps (`python3 -m
saptx.model`). The trim code is the one nearest 100 ohm at each corner (8 at
typ, 2 at slow_hot, 5 at slow_cold, 12 at fast_cold, from
`benches/output_op.sp`), which the calibration is to find. The dcc code is 0,
because the bench clock has 50% duty.
