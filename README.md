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
kit's models, with junction areas on every device and estimated wire loads, or
from the model fed by such simulations where the row says so. No layout has
been drawn, so nothing is extracted. Only `signoff`'s verdict SIGNOFF PASS is
a sign-off. The rows not met are listed, with their best figures, in
[signoff/pending](signoff/pending).

Every figure in the table comes from the clean-clone run of `.ci/run` on the
tree of this stage (verdict SIGNOFF OPEN, exit 0). The AC rows come from the
same run; their blocks did not change in this stage. A dash means not
measured.

| Row | Limit | typ | slow_hot | slow_cold | fast_cold |
|---|---|---|---|---|---|
| PRBS7 bit errors, long channel (`lane.bit_errors`) | 0 | 0 of 127 | 0 of 127 | 0 of 127 | 0 of 127 |
| Far-end eye height (`lane.eye_height_mv`) | at least 50 mV | 181 mV | 146 mV | 165 mV | 194 mV |
| Far-end eye width (`lane.eye_width_ui`) | at least 0.40 UI | 0.83 UI | 0.80 UI | 0.82 UI | 0.82 UI |
| On-chip vdd-to-vss bounce (`lane.vdd_bounce_mv`) | at most 60 mV | 47.9 mV | 45.1 mV | 44.9 mV | 50.2 mV |
| Largest npn13G2 Vce (`lane.hbt_vce_max_v`) | at most 1.6 V | 1.37 V | 1.26 V | 1.42 V | 1.46 V |
| Largest sg13_lv voltage (`lane.lv_mos_vmax_v`) | at most 1.32 V | 1.25 V | 1.19 V | 1.21 V | 1.309 V |
| Largest npn13G2 Vbc (`lane.hbt_vbc_max_v`, project row) | at most 0.3 V | 0.282 V | 0.265 V | 0.273 V | 0.308 V (miss) |
| FFE bank current (`lane.ffe_current_ma`, project row) | 16 mA ±5% | 16.14 mA | 15.81 mA | 15.32 mA | 16.58 mA |
| Model against lane, eye height (`lane.model_error_pct`) | at most 20% | 0.7% | 8.7% | 5.6% | 1.3% |
| Energy per bit, stretch (`lane.energy_pj_per_bit`) | at most 20 pJ/bit at typ | 19.76 pJ/bit | 16.74 pJ/bit | 16.75 pJ/bit | 23.59 pJ/bit |
| Short-channel eye, short profile (`model.short_eye_height_mv`, model) | at least 200 mV | 419 mV | 381 mV | 409 mV | 443 mV |
| Long-channel log10 error rate, stretch (`model.long_log10_ber`, model estimate) | at most -12 | -770 | -498 | -631 | -874 |
| Output impedance after calibration (`termination.zout_diff_ohm`) | 92 to 108 ohm | 100.5 ohm | 98.8 ohm | 101.1 ohm | 101.1 ohm |
| The same over 8 mismatch samples at typ | 92 to 108 ohm | 98.1 to 103.9 ohm | | | |
| Return loss up to 5 GHz (`termination.return_loss_db`) | at least 10 dB | 12.09 dB | 12.13 dB | 12.31 dB | 12.08 dB |
| Duty error after correction, 45% and 55% in (`dcd.dcd_corrected_pct`, model with the detector on transistors) | at most 1.5% | 0.15% | 0.13% | 0.12% | 0.13% |
| The same over 8 mismatch samples at typ | at most 1.5% | 0.16 to 1.00% | | | |
| Logic bench failures (`logic.failures`) | 0 | 0 of 62 checks | | | |
| Unknown outputs after reset (`reset.unknown_outputs`) | 0 | 0 of 105 bits | | | |
| Predriver gain peaking (`predriver_ac.peaking_db`) | at most 0.5 dB | 0.036 dB | 0.021 dB | 0.037 dB | 0.056 dB |
| Predriver group-delay rise (`predriver_ac.delay_peaking_ps`) | at most 1 ps | 0 ps | 0 ps | 0 ps | 0 ps |
| Predriver bandwidth, stretch (`predriver_ac.bandwidth_ghz`) | at least 8 GHz | 7.9 GHz | 6.2 GHz | 7.2 GHz | 10.1 GHz |
| Final mux gain peaking (`final_mux_ac.peaking_db`) | at most 0.5 dB | 0.014 dB | 0.009 dB | 0.014 dB | 0.021 dB |
| Final mux group-delay rise (`final_mux_ac.delay_peaking_ps`) | at most 1 ps | 0 ps | 0 ps | 0 ps | 0 ps |
| Peaking at 125 C, both supplies high, predriver and final mux (project rows) | at most 0.5 dB | 0.021 to 0.030 dB and 0.009 to 0.013 dB over the four process corners | | | |
| cmos2cml sg13_lv voltage at 125 C, both supplies high (`cmos2cml_hot.lv_mos_vmax_v`, project row) | at most 1.32 V | 1.296 V | | | 1.292 V |
| Standby npn13G2 Vce, bias off (`standby.hbt_vce_max_v`, project row) | at most 1.6 V | 1.33 V | 1.13 V | 1.36 V | 1.48 V |
| Standby sg13_lv voltage, bias off (`standby.lv_mos_vmax_v`, project row) | at most 1.32 V | 1.20 V | 1.14 V | 1.14 V | 1.26 V |

The lane carries PRBS7 with no errors at every corner. One project row is
missed at fast_cold: the main final mux's switching pair reaches 0.308 V of
Vbc, after the 1.25 GHz clock buffer's input pair, which stood at 0.318 V
before, was brought to 0.265 V. It stands in `signoff/pending` with four
recorded attempts. The crossed corners found open cases in the bias block
(a saturated replica cascode in standby and its follower over 1.6 V of Vce
for about 130 ns after enable), which no CI row judges; they are listed in
`signoff/pending` and in the review table.

The PRBS rows compare exactly one PRBS7 period (127 bits) after the pipeline
has filled. A run of 127 bits proves no low error rate, and ngspice's devices
are silent in a transient. The model's error rate is an estimate that assumes
1 mV rms of random noise, 0.5 ps rms of random jitter, 4 mV of crosstalk and a
residual duty error of 1.5% of the period (see [doc/model.rst](doc/model.rst)).

![Channel loss](doc/channel_loss.png)

![Long-channel eye at typical](doc/eye_long_typ.png)

![Long-channel bathtub at typical, model](doc/bathtub_long_typ.png)

## Getting started

The project needs these tools on the machine:

| Tool | Use |
|---|---|
| `signoff` | the project's sign-off command; its last line is the verdict, and only SIGNOFF PASS is signed off |
| ngspice 45 | every simulation |
| IHP SG13G2 kit under `$PDK_ROOT` (`/opt/pdk`) | device models, standard cells for the logic's flip-flops |
| Icarus Verilog (`iverilog`, `vvp`) | the logic's bench and reset test |
| Python 3.11 with numpy, scipy, matplotlib, pytest, cocotb | spirals, channels, measurements, the model, the lane and loop benches, the logic's bench (`requirements.txt`, which every make target installs) |

Two commands cover the work:

```
make lane     # the typical lane over the long channel, printing its figures and the rows it missed
make test     # what CI runs: unit tests, then signoff run on each configuration in signoff/
```

Both install the Python packages first. `make lane` fails only when the run
gave no figures, and a missed row is printed under its own heading.

`.ci/run` installs the packages and runs `make test` in a clean clone. `make
plots` regenerates the channel-loss plot, after `make lane` the eye plot, and
the model's bathtub plot. `make spirals` regenerates the spiral models
(`build/spice/spirals.sp`), and `make channels` checks that the committed
channel netlists (`lane/channel_*.sp`) still match a fresh fit in their nodes,
delay and loss; `python3 -m saptx.channel lane/` rewrites them.
`python3 benches/crossed.py` runs the design benches at the crossed corners
(outside CI; results in [doc/design_notes.rst](doc/design_notes.rst)).

## Repository

| Folder | Contains |
|---|---|
| `blocks/` | one leaf block per file, hand-written SPICE with the reason for each size beside the device; `spiral_*.toml` hold the spiral geometries |
| `lane/` | the parents (serialiser stages, final stage, clocks, output stage, lane top) and the generated channels |
| `rtl/` | the logic in synthesisable SystemVerilog, top `saptx_logic` (register map and sequencer in [doc/registers.rst](doc/registers.rst)) |
| `benches/` | ngspice decks: the AC and stress benches that signoff runs, the block benches used in design, and the crossed-corner runner |
| `saptx/` | Python: spirals, channels, measurements, the lane, loop, model and logic benches, the loop models and the peak-distortion model ([doc/model.rst](doc/model.rst)) |
| `tests/` | unit tests, `tests/cases` (inputs written here), `tests/faults` (planted bugs) |
| `signoff/` | the configuration, the locked limits and the pending list |
| `doc/` | interfaces, design review, design notes, plan changes and plots |

## Benches and CPU time

CPU seconds of each bench run of this stage, from the clean-clone run of
`.ci/run` (the benches' own `cpu_s` where printed). Every ngspice run is
single-threaded.

| Bench | Runs in CI | CPU s each | Simulated span |
|---|---|---|---|
| lane | 4 corners | 2356 (typ), 1361 (slow_hot), 2315 (slow_cold), 2903 (fast_cold) | 922.4 ns: 900 ns of power-up with the clocks parked, then 22.4 ns of data |
| model | 4 corners | 193 to 258 | 114.4 ns of pulses for each channel |
| termination | 4 corners and 8 samples | 29 to 55 | 7.2 ns |
| dcd | 4 corners and 8 samples | 31 to 44 | 26 ns in each chopper phase |
| standby | 4 corners | 60 to 370 | 0.3 to 1.2 us |
| cmos2cml_hot | 2 | 12 to 16 | a few ns |
| predriver_ac, final_mux_ac | 8 each, with the rows at 125 C | 1 to 2 | AC, 10 MHz to 100 GHz |
| logic, reset | 1 each | 45, and about 3 | RTL in Icarus |
| faults | predriver_ac, dcd and logic at their corners | 91 in all | |

The clean-clone run of `.ci/run` took 11,560 CPU s (user and system) and 53
minutes on eight cores, of which the four lanes took 8,935 s. A 2-core
machine would need about 98 minutes, inside CI's 120-minute limit. The
architecture's 400 CPU s a lane corner and the aim of 900 s are missed by a
factor of 1.5 to 7. Every Newton iteration costs 36 to 38 ms at every corner,
two thirds of it in device load, and fast_cold takes 2.6 times the steps of
slow_hot because its 5 GHz edges ring. The case stands in `signoff/pending`.

The lane bench runs one transient from the supply ramp to the last bit, with
no operating point of its own and the HBTs' self-heating on throughout. The
supplies and the bench levels rise from 0 over 100 ns, en rises at 120 ns, and
the clocks stay parked until 900 ns, when the bias has settled at every
corner. It then launches 7 words (22.4 ns) of PRBS7 and measures the last 127
bits. The settings that made this run reach the data at typ, slow_hot and
fast_cold (a ramp with a corner every 0.5 ns, tanh-shaped clocks, a step that
closes in on the clock start, trtol=1 through the first word of data and 3
after it, or 2 at typ) and the attempts behind them are in
[doc/design_notes.rst](doc/design_notes.rst). Before the transient the bench
runs the loops for its codes and characterises one kit flip-flop at the
corner; after it, it measures the tap pulses at the same corner for
`model_error_pct`. The launching flip-flops are each the kit flop's own two
output inverters, driven at the clock-to-Q of one kit flop characterised at
the run's corner, which cut the bench's thin-oxide devices from 1088 to 128
for the 32 flops.

## Codes and profile

The lane takes its trim and dcc codes from the logic, run on models of this
corner's zcal and dcd_detector (`saptx.loops.corner_codes`), and its FFE
profile from the register block's long reset profile (pre 0, post 5 of 16
segments). The generated deck states each of them.
