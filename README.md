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

Figures are from `signoff run signoff/saptx.toml` (benches `lane`, `standby`,
`predriver_ac` and `final_mux_ac`, one run per corner), on schematics. A dash
means not measured.

| Row (specification) | Limit | typ | slow_hot | slow_cold | fast_cold |
|---|---|---|---|---|---|
| PRBS7 bit errors, long channel (`lane.bit_errors`) | 0 | 0 of 127 | lane does not start | 0 of 127 | 0 of 127 |
| Far-end eye height (`lane.eye_height_mv`) | at least 50 mV | 180 mV | - | 155 mV | 221 mV |
| Far-end eye width (`lane.eye_width_ui`) | at least 0.40 UI | 0.83 UI | - | 0.83 UI | 0.84 UI |
| 1.2 V rail bounce (`lane.vdd_bounce_mv`) | at most 60 mV | 60.0 mV (miss) | - | 59.1 mV | 61.0 mV (miss) |
| Largest npn13G2 Vce (`lane.hbt_vce_max_v`) | at most 1.6 V | 1.68 V (miss) | - | 1.81 V (miss) | 1.79 V (miss) |
| Largest sg13_lv voltage (`lane.lv_mos_vmax_v`) | at most 1.32 V | 1.34 V (miss) | - | 1.26 V | 1.35 V (miss) |
| Energy per bit, stretch (`lane.energy_pj_per_bit`) | at most 20 pJ/bit at typ | 19.9 pJ/bit | - | 16.6 pJ/bit | 24.3 pJ/bit |
| Predriver gain peaking (`predriver_ac.peaking_db`) | at most 0.5 dB | 0.036 dB | 0.021 dB | 0.037 dB | 0.056 dB |
| Predriver group-delay rise (`predriver_ac.delay_peaking_ps`) | at most 1 ps | 0 ps | 0 ps | 0 ps | 0 ps |
| Predriver bandwidth, stretch (`predriver_ac.bandwidth_ghz`) | at least 8 GHz | 7.9 GHz | 6.2 GHz | 7.2 GHz | 10.1 GHz |
| Final mux gain peaking (`final_mux_ac.peaking_db`) | at most 0.5 dB | 0.014 dB | 0.009 dB | 0.014 dB | 0.021 dB |
| Final mux group-delay rise (`final_mux_ac.delay_peaking_ps`) | at most 1 ps | 0 ps | 0 ps | 0 ps | 0 ps |
| Standby npn13G2 Vce, bias off (`standby.hbt_vce_max_v`, project row) | at most 1.6 V | 1.40 V | 1.23 V | 1.39 V | 1.51 V |
| Standby sg13_lv voltage, bias off (`standby.lv_mos_vmax_v`, project row) | at most 1.32 V | 1.20 V | 1.20 V | 1.14 V | 1.26 V |

The final mux rows come from the clean-clone run of `.ci/run`, whose
figures for every other row above were the same. The model, the short-channel lane, the termination and duty-cycle loops,
the logic and its flow are not built yet, so their rows stand in
`signoff/pending`. At slow_hot the lane does not start: every power-up ramp
met NaN in the kit's HBT self-heating model and the operating point alone
fails there.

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

Wall time of each run in the `signoff run` above, eight cores shared by every
bench. The lane and standby runs are single-threaded ngspice, so their wall
time is close to their CPU time.

| Bench | Runs | Time each | Simulated span |
|---|---|---|---|
| lane | 4 corners | 25 to 37 min (slow_hot fails after 7 min of power-up attempts) | 1.1 to 2 us of power-up, then 23.4 ns |
| standby | 4 corners | 0.5 to 3 min | 0.3 to 1.2 us |
| predriver_ac, final_mux_ac | 4 corners each | 1 to 2 s | AC, 10 MHz to 100 GHz |
| fault `predriver_spiral_flat` | predriver_ac at 4 corners | 4 s in all | |

`.ci/run` on a clean clone took 34 minutes on eight cores, of which the
specification check took 1968 s; its unit tests (127) took 12 s. The
architecture's target for the lane is 400 CPU seconds a corner, so the lane
runs about five times over it. The cost is the sg13_lv PSP devices:
about 25 ms per Newton iteration for the whole lane.

The lane bench runs one transient from the supply ramp to the last bit, with
no operating point of its own and the HBTs' self-heating on throughout. The
supplies and the bench levels rise from 0 over 100 ns, en rises at 120 ns, and
the clocks stay parked until 900 ns, when the bias has settled at every
corner. It then launches 7 words (22.4 ns) of PRBS7 and measures the last 127
bits. The settings that make this run at every corner (a ramp with a corner
every 0.5 ns, tanh-shaped clocks, a step that closes in on the clock start,
trtol=1) and the attempts behind them are in
[doc/design_notes.rst](doc/design_notes.rst). Before the transient the bench
runs the loops for its codes and characterises one kit flip-flop at the
corner; after it, it measures the tap pulses at the same corner for
`model_error_pct`. In hand runs the whole command took 1953 CPU s at slow_hot
and the transient 2960 CPU s at typ, about 37 ms per Newton iteration with a
step near 1.4 ps while the clocks run.

## Codes and profile

The lane takes its trim and dcc codes from the logic, run on models of this
corner's zcal and dcd_detector (`saptx.loops.corner_codes`), and its FFE
profile from the register block's long reset profile (pre 0, post 5 of 16
segments). The generated deck states each of them.
