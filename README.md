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
from the model fed by such simulations where the row says so. The predriver
is the one drawn block: `layout/predriver.py` draws it and `layout/extract.py`
extracts it, and rows that say so were simulated on that extraction. Only `signoff`'s verdict SIGNOFF PASS is
a sign-off. The rows not met are listed, with their best figures, in
[signoff/pending](signoff/pending).

The lane, lane_duty and model figures come from the clean-clone run of
`.ci/run` on d64fe33. The output-path and comparator figures come from the
clean-clone run on d148430, the predriver figures from `signoff sim` runs of
predriver_ac at each corner on the same design, the bias figures from the
clean-clone run on c16095f, and the others from `signoff sim` runs of each
bench at each corner on the tree of this stage. All are simulations of the
schematics with the predriver's extraction in its place, unless a row says
schematic or model. A dash means not measured. The peaking, group-delay and
bandwidth rows of the predriver and the final mux are read against the gain
and delay at 100 MHz, and the lower gain below 100 MHz is not counted.

| Row | Limit | typ | slow_hot | slow_cold | fast_cold |
|---|---|---|---|---|---|
| PRBS7 bit errors, long channel (`lane.bit_errors`) | 0 | 0 of 254 | 0 of 254 | 0 of 254 | 0 of 254 |
| Bits compared, two PRBS7 periods (`lane.bits_compared`, project row) | at least 254 | 254 | 254 | 254 | 254 |
| Far-end eye height (`lane.eye_height_mv`) | at least 50 mV | 176.4 mV | 129.7 mV | 169.4 mV | 189.7 mV |
| Far-end eye width (`lane.eye_width_ui`) | at least 0.40 UI | 0.83 UI | 0.81 UI | 0.84 UI | 0.83 UI |
| On-chip vdd-to-vss bounce (`lane.vdd_bounce_mv`) | at most 60 mV | 47.8 mV | 45.1 mV | 44.9 mV | 50.2 mV |
| Largest npn13G2 Vce over the whole run (`lane.hbt_vce_max_v`) | at most 1.6 V | 1.373 V | 1.263 V | 1.427 V | 1.470 V |
| Largest sg13_lv voltage over the whole run (`lane.lv_mos_vmax_v`) | at most 1.32 V | 1.253 V | 1.187 V | 1.214 V | 1.308 V |
| Largest npn13G2 Vbc over the whole run (`lane.hbt_vbc_max_v`, project row) | at most 0.3 V | 0.273 V | 0.268 V | 0.281 V | 0.2995 V |
| FFE bank current (`lane.ffe_current_ma`, project row) | 16 mA ±5% | 16.08 mA | 15.73 mA | 15.46 mA | 16.59 mA |
| Model against lane, eye height over the same 254 bits (`lane.model_error_pct`) | at most 20% | 1.4% | 2.4% | 1.4% | 2.6% |
| Model against lane with clk5's dcc code four steps above the loop's (`lane_duty.model_error_pct`, project row) | at most 20% | | 7.4% (lane 114.3 mV) | | |
| PRBS7 bit errors in that run (`lane_duty.bit_errors`, project row) | 0 | | 0 of 254 | | |
| Energy per bit, stretch (`lane.energy_pj_per_bit`) | at most 20 pJ/bit at typ | 19.70 pJ/bit | 16.75 pJ/bit | 16.88 pJ/bit | 23.37 pJ/bit |
| Short-channel eye, short profile (`model.short_eye_height_mv`, model) | at least 200 mV | 429 mV | 345 mV | 419 mV | 459 mV |
| Long-channel log10 error rate, stretch (`model.long_log10_ber`, model estimate) | at most -12 | -823 | -350 | -828 | -912 |
| Output impedance after calibration (`termination.zout_diff_ohm`) | 92 to 108 ohm | 100.5 ohm | 98.8 ohm | 101.1 ohm | 101.0 ohm |
| The same over 8 mismatch samples at typ | 92 to 108 ohm | 98.1 to 103.8 ohm | | | |
| Return loss up to 5 GHz (`termination.return_loss_db`) | at least 10 dB | 12.09 dB | 12.13 dB | 12.31 dB | 12.09 dB |
| Duty error after correction, 45% and 55% in (`dcd.dcd_corrected_pct`, model with the detector on transistors) | at most 1.5% | 0.15% | 0.13% | 0.12% | 0.14% |
| The same over 8 mismatch samples at typ | at most 1.5% | 0.15 to 1.00% | | | |
| Logic bench failures (`logic.failures`) | 0 | 0 of 62 checks (last stage; the logic did not change) | | | |
| Unknown outputs after reset (`reset.unknown_outputs`) | 0 | 0 of 105 bits (last stage) | | | |
| Predriver gain peaking up to 5 GHz, against the gain at 100 MHz (`predriver_ac.peaking_db`, extracted) | at most 0.5 dB | 0 dB | 0 dB | 0 dB | 0 dB |
| Predriver group-delay rise, against the delay at 100 MHz (`predriver_ac.delay_peaking_ps`, extracted) | at most 1 ps | 0 ps | 0 ps | 0 ps | 0 ps |
| Predriver bandwidth, stretch, against the gain at 100 MHz (`predriver_ac.bandwidth_ghz`, extracted) | at least 8 GHz | 14.1 GHz | 8.4 GHz | 11.6 GHz | 23.6 GHz |
| The same with the spiral shorted (`predriver_ac.bandwidth_shorted_ghz`, extracted) | | 9.1 GHz | 6.8 GHz | 8.4 GHz | 11.6 GHz |
| Bandwidth the spiral adds (`predriver_ac.spiral_share_pct`, project row at typ, extracted) | at least 25% | 56.0% | 23.5% | 38.6% | 103% |
| Predriver collector peaking from 100 MHz up, against the gain at 100 MHz (`predriver_ac.collector_peaking_db`, project row, extracted) | at most 0.05 dB | 0.0038 dB | 0.0023 dB | 0.0035 dB | 0.0054 dB |
| Predriver step overshoot, collector or output (`predriver_ac.step_overshoot_pct`, project row, extracted) | at most 5% | 0.23% | 0.19% | 0.17% | 1.61% |
| Predriver delay, 16 segments on against all off (`predriver_ac.delay_skew_ps`, extracted) | | 1.75 ps | 2.79 ps | 1.65 ps | 1.08 ps |
| Predriver layout, kit DRC (`signoff run signoff/predriver.toml`) | 0 errors | 0 errors in the predriver and its spiral cell, 15,399 um2 (spiral cell 3,639 um2) | | | |
| Predriver layout, LVS | a match | open: `signoff` flattens the spirals into a wire (tool row in `signoff/pending`); the project's extraction, spirals as black boxes, matches the schematic in `signoff`'s pex check | | | |
| Final mux gain peaking, against the gain at 100 MHz (`final_mux_ac.peaking_db`) | at most 0.5 dB | 0.016 dB | 0.010 dB | 0.016 dB | 0.023 dB |
| Final mux group-delay rise, against the delay at 100 MHz (`final_mux_ac.delay_peaking_ps`) | at most 1 ps | 0 ps | 0 ps | 0 ps | 0 ps |
| Peaking at 125 C, both supplies high, predriver and final mux, against the gain at 100 MHz (project rows) | at most 0.5 dB | 0 dB and 0.011 to 0.014 dB over the process corners run | | | |
| Output path, largest npn13G2 Vbc (`output_path.hbt_vbc_max_v`, project row) | at most 0.3 V | 0.263 V | 0.239 V | 0.262 V | 0.281 V |
| Output path, largest npn13G2 Vce (`output_path.hbt_vce_max_v`, project row) | at most 1.6 V | 1.27 V | 1.17 V | 1.32 V | 1.35 V |
| Output path, final mux overshoot (`output_path.final_mux_overshoot_pct`, project row) | at most 5% | 11.5% (miss) | 7.8% (miss) | 9.9% (miss) | 16.0% (miss) |
| Output path, predriver collector overshoot (project row) | at most 5% | 4.7% | 2.5% | 2.7% | 10.7% (miss) |
| Output path, predriver output overshoot (project row) | at most 5% | 7.9% (miss) | 5.0% (miss) | 7.1% (miss) | 8.7% (miss) |
| Output path at fast, 125 C, both supplies low, Vbc and Vce (project rows) | 0.3 and 1.6 V | | | | 0.245 and 1.163 V |
| Comparators' sg13_lv voltage, both strobed six times from kit flip-flops (`comparator_stress.lv_mos_vmax_v`, project row, schematic) | at most 1.32 V | 1.248 V | 1.189 V | 1.206 V | 1.306 V |
| cmos2cml sg13_lv voltage at 125 C, both supplies high (`cmos2cml_hot.lv_mos_vmax_v`, project row) | at most 1.32 V | 1.296 V (last stage; the blocks did not change) | | | 1.292 V |
| Standby npn13G2 Vce, bias off (`standby.hbt_vce_max_v`, project row) | at most 1.6 V | 1.33 V | 1.13 V | 1.36 V | 1.48 V |
| Standby sg13_lv voltage, bias off (`standby.lv_mos_vmax_v`, project row) | at most 1.32 V | 1.20 V | 1.14 V | 1.14 V | 1.26 V |
| Bias block standby Vbc (`bias_op.standby_vbc_max_v`, project row) | at most 0.3 V | 0.088 V | 0.093 V | 0.104 V | 0.081 V |
| Bias block start-up Vce (`bias_op.startup_vce_max_v`, project row) | at most 1.6 V | 1.243 V | 1.149 V | 1.259 V | 1.389 V |
| Bias block start-up Vbc (`bias_op.startup_vbc_max_v`, project row) | at most 0.3 V | 0.165 V | 0.146 V | 0.217 V (after the clean-clone run, with the start-up sensor read at its own base) | 0.178 V |
| Bias block enabled Vbc (`bias_op.enabled_vbc_max_v`, project row) | at most 0.3 V | 0.182 V | 0.170 V | 0.178 V | 0.193 V |
| The same four at fast, 125 C, both supplies low (project rows) | 0.3, 1.6, 0.3 and 0.3 V | | | | 0.067, 1.241, 0.142 and 0.169 V |

The lane carries PRBS7 with no errors at every corner on the extracted
layout of the peaked predriver, and its stress figures cover the whole run,
power-up and standby included. The device limits are not held while en falls
with both supplies up, or while a supply ramps with en high. The bias block's
replica devices then pass 0.3 V of base-collector forward bias, and briefly
1.6 V of Vce, and no row covers those edges
([doc/interfaces.rst](doc/interfaces.rst)). With the bias block's standby clamps, unit-ready release and folded
replica loop, `hbt_stress` is met at every corner. The final stage's
retiming latches take their tails from a blend of the bias line and the
absolute unit, so their swing no longer rises with the bias line at
fast_cold, and `hbt_vbc` is met at every corner. Its largest figure is
0.2995 V at fast_cold in the 2.5 GHz clock buffer, half a millivolt under the
limit, 33 ns after the clocks start. The predriver's drawn wiring cost bandwidth, and its spiral was
re-sized on the extracted node. Over one PRBS7 period the slow_hot eye read
132 mV against 139 mV on the schematic predriver, and over two periods it
is 129.7 mV.
The output-path bench shows the final mux's tail recharge at each select
edge as an 8 to 16% excursion at its outputs, which the predriver passes on.
Its Vbc and Vce rows are met, and the overshoot rows are listed in
`signoff/pending`.

The PRBS rows compare two PRBS7 periods (254 bits) after the pipeline has
filled. The period is odd, so only two periods show every bit pattern in both
half-rate phases. A run of 254 bits proves no low error rate, and ngspice's
devices are silent in a transient. The model's error rate is an estimate that assumes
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
| Python 3.11 with numpy, scipy, matplotlib, pytest, cocotb, klayout | spirals, channels, measurements, the model, the lane and loop benches, the logic's bench, the predriver layout (`requirements.txt`, which every make target installs) |
| KLayout and Magic | the kit's LVS deck for the predriver's devices and Magic for its capacitance, in `make layout-extract` |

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
`make layout` draws the predriver into `build/gds/predriver.gds`, `make
layout-extract` extracts it into `build/layout/predriver.spice` with the
spirals as two-pin black boxes, and `make layout-png` redraws
[doc/predriver_layout.png](doc/predriver_layout.png). `make test` runs the
extraction before `signoff`.
`python3 benches/crossed.py` runs the design benches at the crossed corners
(outside CI; results in [doc/design_notes.rst](doc/design_notes.rst)).

## Repository

| Folder | Contains |
|---|---|
| `layout/` | the predriver's layout script, its extraction and the spiral's black box for LVS |
| `blocks/` | one leaf block per file, hand-written SPICE with the reason for each size beside the device; `spiral_*.toml` hold the spiral geometries |
| `lane/` | the parents (serialiser stages, final stage, clocks, output stage, lane top) and the generated channels |
| `rtl/` | the logic in synthesisable SystemVerilog, top `saptx_logic` (register map and sequencer in [doc/registers.rst](doc/registers.rst)) |
| `benches/` | ngspice decks: the AC and stress benches that signoff runs, the block benches used in design, and the crossed-corner runner |
| `saptx/` | Python: spirals, channels, measurements, the lane, loop, model and logic benches, the loop models and the peak-distortion model ([doc/model.rst](doc/model.rst)) |
| `tests/` | unit tests, `tests/cases` (inputs written here), `tests/faults` (planted bugs) |
| `signoff/` | the configuration, the locked limits and the pending list |
| `doc/` | interfaces, design review, design notes, plan changes and plots |

## Benches and CPU time

CPU seconds of each bench run, from the clean-clone run on d64fe33 where the
row says so, and otherwise from the `signoff sim` runs behind the results
above, which ran up to twelve at a time on eight cores and read high. The
figures are the benches' own `cpu_s` where printed. Every ngspice run is
single-threaded.

| Bench | Runs in CI | CPU s each | Simulated span |
|---|---|---|---|
| lane | 4 corners | 1832 (typ), 1123 (slow_hot), 1648 (slow_cold), 1994 (fast_cold), from the clean-clone run of `.ci/run` on d64fe33 | 935.2 ns: 900 ns of power-up with the clocks parked, then 35.2 ns of data |
| lane_duty | slow_hot | 1095, from the same run | as the lane |
| output_path | 4 corners and the hot, low-supply crossing | 215 to 395 at the corners and 366 at the crossing, from the same run | 908.9 ns: 900 ns of power-up, then 64 bits |
| model | 4 corners | 176 (typ) to 319 (slow_cold), from the same run; the final stage run 50 to 147 (slow_hot, with a failed first try) and each bank run 38 to 109 | 5.35 ns of the final stage, then 112.4 ns of pulses for each channel |
| termination | 4 corners and 8 samples | 11 to 23, from the same run | 12 ns |
| dcd | 4 corners and 8 samples | 20 to 27, from the same run | 26 ns in each chopper phase, and 2 ns for each comparator step |
| comparator_stress | 4 corners | 130 to 160 | about 240 ns from the supply ramp, six strobes of each comparator |
| standby | 4 corners | 60 to 370 (last stage) | 0.3 to 1.2 us |
| cmos2cml_hot | 2 | 12 to 16 (last stage) | a few ns |
| bias_op | 4 corners, each with the hot crossing | 39 to 41 | 4 us from the supply ramp with en at 120 ns, then 2 us held low at vcc 2.625 V |
| predriver_ac | 8, with the rows at 125 C, and 4 more in the predriver configuration | about 31 | AC, 10 MHz to 200 GHz, and two 1.3 ns steps |
| predriver configuration | layout, extraction, DRC, LVS, pex, predriver_ac at 4 corners, the layout fault | about 60 for the spec and 26 for the fault, wall time in the same run | |
| final_mux_ac | 8, with the rows at 125 C | about 4 | AC, 10 MHz to 100 GHz |
| logic, reset | 1 each | 45, and about 3 (last stage) | RTL in Icarus |
| faults | predriver_ac, dcd and logic at their corners | about 400 in all | |

The clean-clone run of `.ci/run` on d64fe33, with `../shared` beside the
clone and an empty home folder, exited 0 with SIGNOFF OPEN for both
configurations, the lock compared, faults 3 of 3 and 1 of 1, and 340 unit
tests passed. It took 11,784 CPU s of user time and 57 s of system time, and
35 minutes on eight cores. The five lane runs took 7,692 s of it. With ideal
packing a 2-core machine would need about 99 minutes, inside CI's 120-minute limit,
but no run has been made on two cores, so the case stays in
`signoff/pending`. The lane corners miss the architecture's 1,200 CPU s a
corner by a factor of up to 1.66. The same run on d148430, with a 127-bit
comparison and the earlier pulse bench, took 17,163 CPU s.

The lane bench runs one transient from the supply ramp to the last bit, with
no operating point of its own, the HBTs' self-heating on throughout and KLU as
its solver. It powers up as the product does. The supplies and the bench
levels rise from 0 over 100 ns and en rises at 120 ns with every FFE segment
off. From 350 ns one segment turns on every eight ph0 cycles (25.6 ns), the
main bank first, then post, then pre, so the last is on at 734 ns. The clocks
stay parked until 900 ns. The twelve latches that hold while the clocks are
parked (c0 to c3 of the 8:4 stage, ae, be, ao and bo of the 4:2 stage, and e1,
e3, o1 and o3 of the final stage) each take a 20 uA bench current into one
output until 850 ns, so they start in a defined state and none regenerates
from a balanced one. The bench then launches 11 words (35.2 ns) of PRBS7 and
compares 254 bits, two PRBS7 periods, at one sampling phase. It saves its stress vectors from t = 0 and keeps
every accepted point, so the three stress figures are the worst over the whole
run, power-up included, with the device, its terminals and the time in the
log for each block group. Only the data span is interpolated, for the bits,
eye, bounce, FFE current and energy. The settings behind this run (a ramp with
a corner every 0.5 ns, tanh-shaped clocks, a step that closes in on the clock
start, trtol=1 through the first word of data and 3 after it, 1 throughout at
typ) and the attempts behind them are in
[doc/design_notes.rst](doc/design_notes.rst). Before the transient the bench
runs the loops for its codes and characterises one kit flip-flop at the
corner. After it, it runs the model's final stage and bank runs at the same
corner and codes for `model_error_pct` ([doc/model.rst](doc/model.rst)). The
lane_duty bench runs the same lane at slow_hot with the dcc code four steps
above the loop's, 1.27% of the period at 0.319% a step. The launching flip-flops are each the kit flop's own two
output inverters, driven at the clock-to-Q of one kit flop characterised at
the run's corner.

## Codes and profile

The lane takes its trim and dcc codes from the logic, run on models of this
corner's zcal and dcd_detector (`saptx.loops.corner_codes`), and its FFE
profile from the register block's long reset profile (pre 0, post 5 of 16
segments). The generated deck states each of them.
