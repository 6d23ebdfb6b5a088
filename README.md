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

The lane's typ, slow_hot and slow_cold columns and the model, termination,
dcd, logic and reset figures come from the clean-clone run of `.ci/run` on the tree of this stage. The lane's fast_cold
column comes from a `signoff sim signoff/saptx.toml lane` run with the same
data part (with ramp corners every 1 ns, measured from
that run's saved waveforms after a vector-name fault in the bench had stopped
it). The standby figures come from `signoff sim` runs after the follower's
supply switch. A dash means not measured.

| Row | Limit | typ | slow_hot | slow_cold | fast_cold |
|---|---|---|---|---|---|
| PRBS7 bit errors, long channel (`lane.bit_errors`) | 0 | 0 of 127 | 0 of 127 | 0 of 127 | 0 of 127 |
| Far-end eye height (`lane.eye_height_mv`) | at least 50 mV | 179 mV | 147 mV | 169 mV | 185 mV |
| Far-end eye width (`lane.eye_width_ui`) | at least 0.40 UI | 0.84 UI | 0.80 UI | 0.83 UI | 0.81 UI |
| On-chip vdd-to-vss bounce (`lane.vdd_bounce_mv`) | at most 60 mV | 47.9 mV | 45.2 mV | 44.9 mV | 50.3 mV |
| Largest npn13G2 Vce (`lane.hbt_vce_max_v`) | at most 1.6 V | 1.38 V | 1.26 V | 1.49 V | 1.57 V |
| Largest sg13_lv voltage (`lane.lv_mos_vmax_v`) | at most 1.32 V | 1.26 V | 1.20 V | 1.21 V | 1.327 V (miss) |
| Largest npn13G2 Vbc (`lane.hbt_vbc_max_v`, project row) | at most 0.3 V | 0.329 V (miss) | 0.281 V | 0.311 V (miss) | 0.418 V (miss) |
| FFE bank current (`lane.ffe_current_ma`, project row) | 16 mA ±5% | 15.94 mA | 15.74 mA | 15.42 mA | 16.48 mA |
| Model against lane, eye height (`lane.model_error_pct`) | at most 20% | 0.44% | 8.5% | 1.8% | 4.2% |
| Energy per bit, stretch (`lane.energy_pj_per_bit`) | at most 20 pJ/bit at typ | 20.25 pJ/bit | 17.23 pJ/bit | 17.27 pJ/bit | 24.05 pJ/bit |
| Short-channel eye, short profile (`model.short_eye_height_mv`, model) | at least 200 mV | 424 mV | 387 mV | 411 mV | 444 mV |
| Long-channel log10 error rate, stretch (`model.long_log10_ber`, model estimate) | at most -12 | -807 | -612 | -764 | -963 |
| Output impedance after calibration (`termination.zout_diff_ohm`) | 92 to 108 ohm | 100.5 ohm | 98.8 ohm | 98.4 ohm | 101.1 ohm |
| The same over 8 mismatch samples at typ | 92 to 108 ohm | 98.1 to 103.9 ohm | | | |
| Return loss up to 5 GHz (`termination.return_loss_db`) | at least 10 dB | 12.09 dB | 12.13 dB | 12.47 dB | 12.08 dB |
| Duty error after correction, 45% and 55% in (`dcd.dcd_corrected_pct`, model with the detector on transistors) | at most 1.5% | 0.04% | 0.26% | 0.39% | 0.07% |
| The same over 8 mismatch samples at typ | at most 1.5% | worst 1.26% | | | |
| Logic bench failures (`logic.failures`) | 0 | 0 of 47 checks | | | |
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

The lane now starts and carries data at slow_hot. One earlier run there, with
ramp corners every 1 ns, gave 2 errors over 127 bits from the final stage's
timing, so the margin inside the final stage at slow_hot is small (see
[doc/design_notes.rst](doc/design_notes.rst)). The bias block's replica
cascode (`xbias.xqrc`) sets the lane's largest Vbc, and a dcc code buffer
sets the largest sg13_lv voltage at fast_cold.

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

CPU seconds of each bench run of this stage, from the benches' own figures
(`cpu_s` where printed) and ngspice's logs, with eight cores shared by every
run. Every ngspice run is single-threaded.

| Bench | Runs in CI | CPU s each | Simulated span |
|---|---|---|---|
| lane | 4 corners | 3868 (typ), 2337 (slow_hot), 3845 (slow_cold), 4261 (fast_cold, hand run) | 922.4 ns: 900 ns of power-up with the clocks parked, then 22.4 ns of data |
| model | 4 corners | 140 to 153 | 114.4 ns of pulses for each channel |
| termination | 4 corners and 8 samples | 32 to 57 | 7.2 ns |
| dcd | 4 corners and 8 samples | 22 to 41 | 26 ns |
| standby | 4 corners | 60 to 180 | 0.3 to 1.2 us |
| cmos2cml_hot | 2 | 12 to 16 | a few ns |
| predriver_ac, final_mux_ac | 8 each, with the rows at 125 C | 1 to 2 | AC, 10 MHz to 100 GHz |
| logic, reset | 1 each | 61 to 66, and 3 | RTL in Icarus |
| faults | predriver_ac, dcd and logic at their corners | about 200 in all | |

The sum is about 16,500 CPU s, of which the four lanes take about 14,300.
On eight cores the specification check lasts about as long as the slowest
lane, about 75 minutes. On a 2-core machine it would take over two hours, so
CI does not fit that machine's 120 minutes yet, and the architecture's 400 CPU
s a lane corner is missed by a factor of eight to ten. Nearly all of the
lane's cost is its clocked data part: at typ about 16,500 accepted and 7,800
rejected steps over 22.4 ns, because trtol=1 holds the step near 1.4 ps
while the clocks run. With a looser truncation tolerance the kit's HBT
self-heating model met NaN near the clock start at every corner tried. The
case stands in `signoff/pending`.

The lane bench runs one transient from the supply ramp to the last bit, with
no operating point of its own and the HBTs' self-heating on throughout. The
supplies and the bench levels rise from 0 over 100 ns, en rises at 120 ns, and
the clocks stay parked until 900 ns, when the bias has settled at every
corner. It then launches 7 words (22.4 ns) of PRBS7 and measures the last 127
bits. The settings that made this run reach the data at typ, slow_hot and
fast_cold (a ramp with a corner every 0.5 ns, tanh-shaped clocks, a step that
closes in on the clock start, trtol=1) and the attempts behind them are in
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
