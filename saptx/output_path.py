"""Output path testbench"""

import argparse
import os
import resource
import sys
from dataclasses import dataclass

import numpy as np

from saptx import lane, measure, prbs
from saptx import netlist as flat

UI = lane.UI
BITS = 64
SEED = 0x7F

# data from the 4:2 stage, launched once the 5 GHz clock has run for five cycles
DATA_START = lane.T0 + 1e-9
DATA_OFFSET = 50e-12
DATA_EDGE = 40e-12
STREAM_SWING = 0.225
SETTLE = 1.2e-9
LATENCY_BITS = 12
STOP = DATA_START + BITS * UI + 1.5e-9

# landings tried in turn, each a list of leads before the clock start
# The second stops 0.3 ns before the clocks, as the lane's own did before it gained
# its two closest corners.
LANDINGS = (lane.LANDING, tuple(lead for lead in lane.LANDING if lead >= 0.3e-9))

# solvers tried in turn after every landing has failed
# Sparse and KLU meet 'Timestep too small' at different points of the power-up, so a
# deck that stops under one can run through under the other. At slow_hot Sparse
# stops at 502 ns in a bias replica pair with either landing, and KLU runs through.
SOLVERS = ("sparse", "klu")

# maximum step of the last try, after every landing and solver has failed
# At fast, 125 C with both supplies low, every landing and solver stopped 361.6 ns
# into the power-up in the bias block's replica pair, and a 0.1 ns step ran through.
FINE_STEP = 0.1e-9

PARENTS = ["lane/final_stage.sp", "lane/clocks.sp", "lane/tx_output.sp"]
TAPS = ("pre", "main", "post")

# instance prefixes of the blocks in the deck
OUTPUT_PATH = {"final muxes": ("xfinal.xmux_",), "retiming latches": ("xfinal.xeven", "xfinal.xodd"),
               "predrivers": ("xpd_",), "FFE segments": ("xout.xmain", "xout.xpost", "xout.xpre"),
               "cascode": ("xout.xcascode.",)}
OTHERS = {"bias": ("xbias.",), "clocks": ("xclocks.",), "duty detector": ("xdcd.",)}

# predriver collector nets, as the predriver names them
COLLECTORS = ("colp", "coln")


def worst_overshoot(figures):
    """The largest of named overshoot figures, with its name."""
    if not figures:
        raise measure.MeasureError("no overshoot figures given")
    name = max(figures, key=lambda key: figures[key])
    return name, figures[name]


def settled_levels(time, volts, unit_interval, sent, check, run=3):
    """Median level of ones and of zeros at the last bit of every run of at least `run` equal bits."""
    time, volts = measure.waveform(time, volts)
    sent = measure.bit_array(sent)
    bits = check.first + np.arange(check.bits_compared)
    values = sent[bits]
    levels = {0: [], 1: []}
    start = 0
    for index in range(1, len(values) + 1):
        if index == len(values) or values[index] != values[start]:
            if index - start >= run:
                instant = check.latency + bits[index - 1] * unit_interval
                levels[int(values[start])].append(float(measure.sample(time, volts, [instant])[0]))
            start = index
    if not levels[0] or not levels[1]:
        raise measure.MeasureError(f"the compared bits hold no run of {run} ones and {run} zeros")
    return float(np.median(levels[1])), float(np.median(levels[0]))


@dataclass(frozen=True)
class Step:
    overshoot_pct: float
    swing_v: float


def step_overshoot_pct(time, positive, negative, unit_interval, sent, settle, count, max_shift):
    return step_response(time, positive, negative, unit_interval, sent, settle, count, max_shift).overshoot_pct


def step_response(time, positive, negative, unit_interval, sent, settle, count, max_shift):
    """Largest excursion of either side past its settled level, in percent of its settled swing, and the smaller swing.

    The bits are found on the differential signal, which must carry them
    without error. Each side's settled levels are taken at the last bit of
    runs of three or more.
    """
    time, positive = measure.waveform(time, positive)
    _, negative = measure.waveform(time, negative)
    check = measure.compare_bits(time, positive - negative, unit_interval, sent, settle, count, max_shift)
    if check.bit_errors:
        raise measure.MeasureError(f"{check.bit_errors} bit errors in {check.bits_compared}, so no settled levels")

    # judge the span of the compared bits
    start = check.latency + check.first * unit_interval - unit_interval / 2
    stop = start + check.bits_compared * unit_interval
    worst, swings = 0.0, []
    for volts in (positive, negative):
        one, zero = settled_levels(time, volts, unit_interval, sent, check)
        swing = abs(one - zero)
        if swing < 1e-3:
            raise measure.MeasureError(f"a side swings only {swing * 1e3:.3g} mV")
        _, inside = measure.window(time, volts, start, stop)
        above = inside.max() - max(one, zero)
        below = min(one, zero) - inside.min()
        worst = max(worst, above / swing, below / swing)
        swings.append(swing)
    return Step(100 * worst, min(swings))


def stream_source(name, bits, swing=STREAM_SWING):
    """One 5 Gb/s stream as the 4:2 mux drives it: its own rppd load and output wire, real edges."""
    levels = {"p": ["{vcc}" if bit else f"{{vcc-{swing}}}" for bit in bits],
              "n": [f"{{vcc-{swing}}}" if bit else "{vcc}" for bit in bits]}
    lines = []
    for side in ("p", "n"):
        points = [("0", "0"), (f"{lane.RAMP:.4e}", levels[side][0])]
        for index in range(1, len(bits)):
            if bits[index] != bits[index - 1]:
                edge = DATA_START + DATA_OFFSET + 2 * index * UI
                points += [(f"{edge:.6e}", levels[side][index - 1]), (f"{edge + DATA_EDGE:.6e}", levels[side][index])]
        text = " ".join(f"{time} {value}" for time, value in points)
        lines += [f"V{name}{side} {name}_src{side} 0 PWL({text})",
                  f"XR{name}{side} {name}_src{side} {name}{side} 0 rppd w=2u l=1.95u b=0",
                  f"C{name}{side} {name}{side} 0 15f"]
    return "\n".join(lines)


def parked_clock(name):
    return "\n".join([f"V{name}p {name}_srcp 0 {lane.ramped('{vcc-0.25}')}", f"R{name}p {name}_srcp {name}p 50",
                      f"V{name}n {name}_srcn 0 {lane.ramped('{vcc}')}", f"R{name}n {name}_srcn {name}n 50"])


def output_instance(trim_code):
    """tx_output with the long profile's enables and the trim code at vdd levels."""
    enables = lane.profile_enables(lane.SETUPS["long"].profile)
    ports = ["drv_mainp", "drv_mainn", "drv_postp", "drv_postn", "drv_prep", "drv_pren"]
    for bank, size in (("main", 16), ("post", 6), ("pre", 3)):
        ports += ["vdd" if enables[f"{bank}_en{segment}"] else "0" for segment in range(size)]
    ports += ["vdd" if trim_code >> bit & 1 else "0" for bit in range(3, -1, -1)]
    return f"Xout {' '.join(ports)} vcas ffe_bias txp txn vcc vdd 0 tx_output"


def instances(trim_code):
    """The blocks under test, wired as the lane top wires them."""
    lines = [
        "Xbias en rext bias vcas vcc vdd 0 enh c2c_vcas c2c_vclamp ffe_bias drv_prep drv_pren drv_mainp",
        "+ drv_mainn drv_postp drv_postn bias",
        "Xclocks ck5gp ck5gn ck2g5p ck2g5n ck1g25p ck1g25n 0 0 0 0 0 0 clk5p clk5n clk2p clk2n clk1p clk1n",
        "+ bias vcc vdd 0 clocks",
        "Xdcd clk5p clk5n dcd_chop dcd_strobe dcd_out dcd_valid bias vcc vdd 0 dcd_detector",
        "Xfinal evenp evenn oddp oddn clk5p clk5n prep pren mainp mainn postp postn bias ffe_bias vcc 0 final_stage",
    ]
    lines += [f"Xpd_{tap} {tap}p {tap}n drv_{tap}p drv_{tap}n bias vcc 0 predriver" for tap in TAPS]
    return "\n".join(lines + [output_instance(trim_code)])


def landing(leads):
    """A source with corners at the given leads before the clock start, which cut the time step there."""
    corners = [lane.T0 - lead for lead in leads]
    points = " ".join(f"{time:.6e} {index % 2}" for index, time in enumerate(corners, 1))
    return f"Vlanding landing 0 PWL(0 0 {points})\nRlanding landing 0 1k"


def deck(header, cells, trim_code, saved, leads=lane.LANDING, solver="sparse", max_step=lane.MAX_STEP):
    bits = prbs.prbs7(SEED, BITS)
    parts = ["* SAPTX output path", f".include {header}", f".include {cells}"]
    parts += [f".include {lane.ROOT / path}" for path in PARENTS]

    # supplies, enable and the bias resistor
    parts += [f"Vvcc vcc 0 {lane.stepped_ramp('vcc')}", f"Vvdd vdd 0 {lane.stepped_ramp('vdd')}",
              lane.enable(ground="0"), lane.bias_resistor(ground="0")]

    # clocks, 5 GHz running from T0 and the slower ones parked
    parts += [lane.cml_clock("ck5g", 200e-12, 25e-12), parked_clock("ck2g5"), parked_clock("ck1g25")]

    # even and odd streams, even bit first
    parts += [stream_source("even", bits[0::2]), stream_source("odd", bits[1::2])]

    # duty detector parked, far end of 100 ohm
    parts += ["Rpark_chop dcd_chop 0 100", "Rpark_strobe dcd_strobe 0 100",
              "Cload_out dcd_out 0 35f", "Cload_valid dcd_valid 0 35f", "Rload txp txn 100"]

    parts += [instances(trim_code), landing(leads), f".options {lane.SOLVERS[solver]}{lane.OPTIONS}", f".save {' '.join(saved)}",
              f".tran {lane.GRID:.3e} {STOP:.6e} {lane.T0:.6e} {max_step:.3e} uic",
              ".control", "set filetype=binary", "run", "rusage all", "write output_path.raw", ".endc", ".end"]
    return "\n".join(parts) + "\n"


def stress_view(cells, folder, trim_code):
    top = folder / "output_path_stress.sp"
    parents = "\n".join(f".include {lane.ROOT / path}" for path in PARENTS)
    top.write_text(f"* output path stress view\n.include {cells}\n{parents}\n{instances(trim_code)}\n.end\n")
    return flat.flatten(str(top), title=True)


def group(devices, prefixes):
    chosen = [device for device in devices if device.name.startswith(prefixes)]
    if not chosen:
        raise measure.MeasureError(f"no device under {prefixes}")
    return chosen


def overshoot_nodes():
    nodes = {}
    for tap in TAPS:
        nodes[f"final mux {tap}"] = (f"v({tap}p)", f"v({tap}n)")
        nodes[f"predriver {tap} collector"] = tuple(f"v(xpd_{tap}.{net})" for net in COLLECTORS)
        nodes[f"predriver {tap} output"] = (f"v(drv_{tap}p)", f"v(drv_{tap}n)")
    return nodes


def main(argv=None):
    parser = argparse.ArgumentParser(description="Device stress and overshoot of the output path at one corner.")
    parser.parse_args(argv)
    header, cells, folder, corner = lane.corner_bench("output_path")
    if "SPICE_USERINIT_DIR" not in os.environ:
        lane.kit_spiceinit(folder)

    # list the devices and the saved nets
    trim_code = lane.TRIM_CODES[corner]
    devices = stress_view(cells, folder, trim_code)
    nodes = overshoot_nodes()
    saved = sorted(set(flat.saved_vectors(devices)) | {name for pair in nodes.values() for name in pair})

    # Run with the HBTs' self-heating off. With it on, the output cascode met NaN in the
    # self-heating model at the clock start at typ, and the step collapsed.
    cool_cells = lane.without_self_heating(cells, folder)
    print(f"output_path: {len(devices)} devices, {len(saved)} saved vectors, trim code {trim_code}, "
          f"{BITS} bits of PRBS7 from {DATA_START * 1e9:.0f} ns", flush=True)

    # run from the supply ramp to the last bit, trying each landing with each solver in turn,
    # then the first landing under KLU with the fine step
    from saptx import raw
    attempts = [(solver, leads, lane.MAX_STEP) for solver in SOLVERS for leads in LANDINGS]
    attempts.append(("klu", LANDINGS[0], FINE_STEP))
    for attempt, (solver, leads, max_step) in enumerate(attempts):
        (folder / "output_path.sp").write_text(deck(header, cool_cells, trim_code, saved, leads, solver, max_step))
        (folder / "output_path.raw").unlink(missing_ok=True)
        result, seconds = lane.run_ngspice(folder, "output_path")
        print(f"output_path: transient {attempt} ({solver}, landing {LANDINGS.index(leads)}, maximum step "
              f"{max_step * 1e9:.1f} ns) took {seconds:.1f} CPU s", flush=True)
        if result.returncode == 0 and (folder / "output_path.raw").is_file():
            break
        os.replace(folder / "output_path.log", folder / f"output_path_attempt{attempt}.log")
        print(f"output_path: transient {attempt} failed (exit {result.returncode}); see output_path_attempt{attempt}.log",
              flush=True)
    else:
        sys.exit(f"output_path: ngspice failed with every landing, solver and step; see {folder}/output_path_attempt*.log")
    plot = raw.read_raw(folder / "output_path.raw")
    if plot.time[-1] < 0.999 * STOP:
        sys.exit(f"output_path: the run stopped at {plot.time[-1] * 1e9:.3f} ns; see {folder / 'output_path.log'}")

    # stress during the data, and at the clock start for the log
    data = lane.within(plot.vectors, DATA_START, STOP)
    start = lane.within(plot.vectors, lane.T0, DATA_START)
    path_devices = [device for prefixes in OUTPUT_PATH.values() for device in group(devices, prefixes)]
    for title, prefixes in {**OUTPUT_PATH, **OTHERS}.items():
        chosen = group(devices, prefixes)
        vbc, vce = measure.hbt_vbc_max_v(chosen, data), measure.hbt_vce_max_v(chosen, data)
        early = measure.hbt_vbc_max_v(chosen, start)
        note = "" if title in OUTPUT_PATH else ", judged by its own bench"
        print(f"output_path: {title}{note}: Vbc {vbc.value:.4f} V ({vbc.device}), Vce {vce.value:.4f} V "
              f"({vce.device}); Vbc at the clock start {early.value:.4f} V ({early.device})", flush=True)
    vbc, vce = measure.hbt_vbc_max_v(path_devices, data), measure.hbt_vce_max_v(path_devices, data)
    print(f"output_path: largest Vbc at {vbc.device}, largest Vce at {vce.device}", flush=True)

    # overshoot of every tap, bits found on each node
    time = plot.time - DATA_START
    sent = prbs.prbs7(SEED, BITS)
    measured = {}
    for title, (positive, negative) in nodes.items():
        step = step_response(time, plot[positive], plot[negative], UI, sent, SETTLE, BITS - LATENCY_BITS - 2,
                             LATENCY_BITS)
        measured[title] = step.overshoot_pct
        print(f"output_path: {title} overshoot {step.overshoot_pct:.2f}%, settled swing {step.swing_v * 1e3:.1f} mV",
              flush=True)
    figures = {}
    for kind, key in (("final mux", "final_mux_overshoot_pct"), ("collector", "predriver_collector_overshoot_pct"),
                      ("output", "predriver_output_overshoot_pct")):
        name, value = worst_overshoot({title: each for title, each in measured.items()
                                       if title.startswith(kind) or title.endswith(kind)})
        print(f"output_path: largest {kind} overshoot at {name}", flush=True)
        figures[key] = value

    print(f"hbt_vbc_max_v = {vbc.value:.6g}")
    print(f"hbt_vce_max_v = {vce.value:.6g}")
    for key, value in figures.items():
        print(f"{key} = {value:.6g}")
    print(f"simulated_ns = {STOP * 1e9:.6g}")
    usage = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    print(f"cpu_s = {sum(each.ru_utime + each.ru_stime for each in usage):.6g}")


if __name__ == "__main__":
    main()
