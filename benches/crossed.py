#!/usr/bin/env python3
"""Crossed corners"""

import argparse
import json
import os
import re
import resource
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from saptx import ac, measure, netlist, raw  # noqa: E402

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT = PDK_ROOT / "ihp-sg13g2"
MODELS = KIT / "libs.tech/ngspice/models"
SPIRALS = ROOT / "build/spice/spirals.sp"
PREDRIVER = ROOT / "blocks/predriver.sp"
EXTRACTED = ROOT / "build/layout/predriver.spice"


@dataclass(frozen=True)
class Crossing:
    mos: str
    res: str
    cap: str
    hbt: str
    vdd: float
    vcc: float
    temp: float


CROSSINGS = {
    # locked corners, for reruns after a change
    "typ": Crossing("tt", "typ", "typ", "typ", 1.2, 2.5, 27),
    "slow_hot": Crossing("ss", "wcs", "wcs", "wcs", 1.14, 2.375, 125),
    "slow_cold": Crossing("ss", "wcs", "wcs", "wcs", 1.14, 2.375, -40),
    "fast_cold": Crossing("ff", "bcs", "bcs", "bcs", 1.26, 2.625, -40),

    # crossings that no locked corner pairs
    "a": Crossing("ss", "wcs", "wcs", "wcs", 1.26, 2.625, -40),
    "b": Crossing("ff", "bcs", "bcs", "bcs", 1.14, 2.375, 125),
    "c": Crossing("tt", "typ", "typ", "typ", 1.26, 2.625, 125),
    "d": Crossing("ff", "bcs", "bcs", "bcs", 1.26, 2.625, 125),
    "e": Crossing("ss", "bcs", "bcs", "wcs", 1.2, 2.5, 27),
    "e_cold": Crossing("ss", "bcs", "bcs", "wcs", 1.2, 2.5, -40),
    "e_hot": Crossing("ss", "bcs", "bcs", "wcs", 1.2, 2.5, 125),
    "f": Crossing("ff", "wcs", "wcs", "bcs", 1.2, 2.5, 27),
    "f_cold": Crossing("ff", "wcs", "wcs", "bcs", 1.2, 2.5, -40),
    "f_hot": Crossing("ff", "wcs", "wcs", "bcs", 1.2, 2.5, 125),
}
LOCKED = ["typ", "slow_hot", "slow_cold", "fast_cold"]
CROSSED = ["a", "b", "c", "d", "e", "f"]

# device limits of the architecture
HBT_VCE_MAX = 1.6
HBT_VBC_MAX = 0.3
LV_MOS_MAX = 1.32
TAIL_MIN = 0.2
SINK_ON = 0.3  # gate level below which a bias-unit sink counts as off


@dataclass(frozen=True)
class Bench:
    deck: str
    blocks: tuple
    extremes: tuple          # passives-against-transistors runs at a temperature extreme
    checks: tuple = ()       # (figure, "min" or "max", limit)
    budgets: tuple = ()      # the same for an architecture allocation, reported but not failed
    stress_from: float = 0.0  # seconds of each transient's saved span left out of the device limits
    stress: bool = True
    loop: str = ""           # a characterisation of saptx.loops in place of a deck
    sweeps: bool = True      # DC sweeps count towards the device limits


BENCHES = {
    "predriver_ac": Bench(
        "benches/predriver_ac.sp", ("predriver",), ("e_cold", "e_hot", "f_cold", "f_hot"),
        (("peaking_db", "max", 0.5), ("delay_peaking_ps", "max", 1.0))),
    "final_mux_ac": Bench(
        "benches/final_mux_ac.sp", ("final_mux",), ("e_cold", "e_hot", "f_cold", "f_hot"),
        (("peaking_db", "max", 0.5), ("delay_peaking_ps", "max", 1.0))),
    "output_cap": Bench(
        "benches/output_cap.sp", ("termination", "level_up", "pad_esd"), ("e_cold", "e_hot", "f_cold", "f_hot"),
        (("p_return_loss_db", "min", 10), ("n_return_loss_db", "min", 10), ("zout_nearest_100_ohm", "min", 92),
         ("zout_nearest_100_ohm", "max", 108), ("zout_monotonic", "min", 1)),
        (("p_total_ff", "max", 350), ("n_total_ff", "max", 350), ("p_termination_ff", "max", 60),
         ("n_termination_ff", "max", 60), ("p_cascode_ff", "max", 40), ("n_cascode_ff", "max", 40))),
    "serialiser_tran": Bench(
        "benches/serialiser_tran.sp", ("cml_latch", "cml_mux", "clk_buffer", "final_mux"),
        ("e_cold", "e_hot", "f_cold", "f_hot"),
        (("main_bit_errors", "max", 0), ("pre_bit_errors", "max", 0), ("post_bit_errors", "max", 0)),
        stress_from=1e-9),
    "rail_z": Bench(
        "benches/rail_z.sp", ("decap",), ("e_hot", "f_hot"),
        (("rail_q", "max", 1.5),), stress=False),
    "bias_op": Bench(
        "benches/bias_op.sp", ("bias", "predriver"), ("e_cold", "e_hot", "f_cold", "f_hot"),
        (("lv_stress_v", "max", LV_MOS_MAX), ("lv_stress_off_v", "max", LV_MOS_MAX)),
        stress_from=1e-6),
    "cmos2cml_slow": Bench(
        "benches/cmos2cml_slow.sp", ("cmos2cml",), ("e_cold", "f_hot"),
        (("tail_headroom_v", "min", TAIL_MIN),), stress_from=1e-9),
    "dcc_tran": Bench(
        "benches/dcc_tran.sp", ("dcc",), ("e_cold", "f_hot"),
        (("dcc_monotonic", "min", 1), ("dcc_vbc_max_v", "max", HBT_VBC_MAX), ("dcc_lv_vmax_v", "max", LV_MOS_MAX)),
        stress_from=0.4e-9),
    "front_tran": Bench(
        "benches/front_tran.sp", ("sel4", "cmos2cml", "phase_buffer"), ("e_cold", "f_hot"),
        (("bit_order_errors", "max", 0), ("front_delay_min_ns", "min", 0.2), ("front_delay_max_ns", "max", 0.6),
         ("capture_setup_ns", "min", 0.8), ("capture_hold_ns", "min", 0.8),
         ("lv_cmos2cml_vmax_v", "max", LV_MOS_MAX)),
        stress_from=3.2e-9),
    "output_op": Bench(
        "benches/output_op.sp", ("ffe_segment", "output_cascode", "tx_output"), ("e_cold", "e_hot", "f_cold", "f_hot"),
        (("zout108_ohm", "min", 108), ("zout92_ohm", "max", 92), ("zout108_vbc_max_v", "max", HBT_VBC_MAX),
         ("zout92_vbc_max_v", "max", HBT_VBC_MAX), ("zout108_vce_max_v", "max", HBT_VCE_MAX),
         ("zout92_vce_max_v", "max", HBT_VCE_MAX)),
        # The vcas window sweep takes the cascodes past their limits on purpose.
        sweeps=False),
    "zcal": Bench(
        "", ("zcal",), ("e_cold", "e_hot", "f_cold", "f_hot"),
        (("zcal_trip_code", "min", 1), ("zcal_trip_code", "max", 14)), loop="zcal"),
    "dcd": Bench(
        "", ("dcd_detector", "dcc"), ("e_cold", "f_hot"),
        (("dcd_gain_mv_per_pct", "min", 0), ("dcc_pct_per_code", "min", 0)), loop="dcd"),
}


class RunError(RuntimeError):
    pass


# deck

def header(crossing):
    dio = {"tt": "dio_tt", "ss": "dio_ss", "ff": "dio_ff"}[crossing.mos]
    return [
        f".lib {MODELS}/cornerMOSlv.lib mos_{crossing.mos}",
        f".lib {MODELS}/cornerMOShv.lib mos_{crossing.mos}",
        f".lib {MODELS}/cornerRES.lib res_{crossing.res}",
        f".lib {MODELS}/cornerCAP.lib cap_{crossing.cap}",
        f".lib {MODELS}/cornerHBT.lib hbt_{crossing.hbt}",
        f".lib {MODELS}/cornerDIO.lib {dio}",
        f".include {MODELS}/sg13g2_bondpad.lib",
        ".option seed=1",
        f".temp {crossing.temp:g}",
        f".param vdd={crossing.vdd:g}",
        f".param vcc={crossing.vcc:g}",
    ]


def circuit(deck, cells=None):
    """The deck's lines after its title, with every cell included and every path made absolute."""
    lines = deck.read_text().splitlines()[1:]
    lines = [line.replace("$ROOT", str(ROOT)).replace("$PDK_ROOT", str(PDK_ROOT)) for line in lines]
    for index, line in enumerate(lines):
        words = line.split(None, 1)
        if words and words[0].lower() in (".include", ".inc") and len(words) == 2:
            target = Path(words[1].strip().strip("'\""))
            if not target.is_absolute():
                lines[index] = f".include {(deck.parent / target).resolve()}"
    cells = [SPIRALS, *sorted((ROOT / "blocks").glob("*.sp"))] if cells is None else cells
    return [f".include {path}" for path in cells] + lines


def no_self_heating(text):
    return re.sub(r"(\bnpn13G2\b[^\n;]*?)(\s*(;|$))", r"\1 selft=0\2", text, flags=re.MULTILINE)


def without_self_heating(folder):
    """Copies of the blocks with selft=0 on every npn13G2."""
    folder.mkdir()
    for path in (ROOT / "blocks").glob("*.sp"):
        (folder / path.name).write_text(no_self_heating(path.read_text()))
    return folder


def project_path(path):
    return path.relative_to(ROOT) if path.is_relative_to(ROOT) else path


def extracted_predriver():
    """The extracted predriver's subcircuit lines, or None while the predriver has no extraction."""
    if not EXTRACTED.is_file():
        return None
    ports = {}
    for path in (PREDRIVER, EXTRACTED):
        try:
            subcircuits = netlist.parse(netlist.read_lines(path))[0]
        except netlist.NetlistError as error:
            raise RunError(f"{path}: {error}") from error
        if "predriver" not in subcircuits:
            raise RunError(f"{path} defines no predriver subcircuit")
        ports[path] = subcircuits["predriver"].ports
    if ports[EXTRACTED] != ports[PREDRIVER]:
        raise RunError(f"the predriver in {project_path(EXTRACTED)} has ports {' '.join(ports[EXTRACTED])}, but the one in "
                       f"{project_path(PREDRIVER)} has {' '.join(ports[PREDRIVER])}; redraw or re-extract the predriver")

    # Keep the predriver alone. The spirals that the extraction leaves as black
    # boxes take their models from the spiral file, and the netlist parser
    # refuses a second definition of a subcircuit.
    lines, inside = [], False
    for line in EXTRACTED.read_text().splitlines():
        words = line.lower().split()
        inside = inside or words[:2] == [".subckt", "predriver"]
        if inside:
            lines.append(line)
            if words[:1] == [".ends"]:
                break
    return lines


def cell_paths(blocks, folder, self_heating):
    """The spirals and every block, with the extracted predriver in place of its schematic where there is one."""
    paths = [SPIRALS, *sorted(blocks.glob("*.sp"))]
    lines = extracted_predriver()
    if lines is None:
        return paths
    text = "\n".join(["* Predriver, extracted", *lines]) + "\n"
    extracted = folder / "predriver_extracted.sp"
    extracted.write_text(text if self_heating else no_self_heating(text))
    return [extracted if path.name == PREDRIVER.name else path for path in paths]


def predriver_kind(cells):
    return "schematic" if any(path.name == PREDRIVER.name for path in cells) else "extracted"


def stress_devices(path):
    leaves = {**netlist.HBT, **netlist.LV_MOS, "sg13_hv_nmos": ("d", "g", "s", "b")}
    others = netlist.KIT_OTHERS - {"sg13_hv_nmos"}
    return netlist.flatten(path, leaves=leaves, others=others)


def tails(devices):
    """Bias-unit sinks: sg13_hv nMOS on the bias line, or on an FFE segment's switched copy of it."""
    return [device for device in devices if device.cell == "sg13_hv_nmos"
            and device.nets["s"] == netlist.GROUND and device.nets["d"] != device.nets["g"]
            and (device.nets["g"] == "bias" or device.nets["g"].endswith(".gate"))]


def with_writes(lines, vectors, sweeps=True):
    """Save the stressed nodes after every analysis, appending to limits.raw."""
    write = "write limits.raw " + " ".join(vectors)
    analysis = re.compile(r"^\s*(tran|op|run|dc|resume)\b" if sweeps else r"^\s*(tran|op|run|resume)\b", re.IGNORECASE)
    small_signal = re.compile(r"^\s*ac\b", re.IGNORECASE)
    result, in_control, has_control, written = [], False, False, False
    for line in lines:
        keyword = line.strip().lower()
        if keyword == ".control":
            in_control = has_control = True
            result += [line, "set appendwrite", "set filetype=binary"]
            continue
        if keyword == ".endc":
            in_control = False
        if in_control and small_signal.match(line) and not written:
            # An AC run alone leaves no node voltages, so an operating point goes first.
            result += ["op", write]
            written = True
        if keyword == ".end" and not has_control:
            # Quit before batch mode runs the netlist's analyses a second time.
            result += [".control", "set appendwrite", "set filetype=binary", "run", write, "quit", ".endc"]
        result.append(line)
        if in_control and analysis.match(line):
            result.append(write)
            written = True
    return result


# limits

def read_plots(path):
    """Every plot of a binary raw file. A written operating point repeats its scale, so the first copy is kept."""
    data = path.read_bytes()
    plots, position = [], 0
    while position < len(data) and data[position:].strip():
        header, names = {}, []
        while True:
            end = data.index(b"\n", position)
            line = data[position:end].decode("ascii", errors="replace")
            position = end + 1
            key, _, value = line.partition(":")
            key = key.strip().lower()
            if key == "binary":
                break
            if key == "values":
                raise RunError(f"{path} is not a binary raw file")
            if key == "variables":
                for _ in range(int(header["no. variables"])):
                    end = data.index(b"\n", position)
                    names.append(data[position:end].decode("ascii").split()[1].lower())
                    position = end + 1
                continue
            header[key] = value.strip()
        if "complex" in header.get("flags", "").lower():
            raise RunError(f"{path} holds a complex plot")
        points = int(header["no. points"])
        size = points * len(names) * 8
        if len(data) - position < size:
            raise RunError(f"{path} is truncated")
        table = np.frombuffer(data, dtype="<f8", count=points * len(names), offset=position)
        table = table.reshape(points, len(names))
        position += size
        vectors = {}
        for column, name in enumerate(names):
            vectors.setdefault(name, table[:, column])
        plots.append(raw.Plot(header.get("title", ""), header.get("plotname", ""), header.get("flags", ""), vectors))
    if not plots:
        raise RunError(f"{path} holds no plot")
    return plots


def node(plot, net, length):
    if net == netlist.GROUND:
        return np.zeros(length)
    for name in (f"v({net})", net):
        if name in plot:
            values = np.real(np.asarray(plot[name]))
            if values.shape != (length,):
                raise RunError(f"{name} has {values.shape} points where the plot has {length}")
            return values
    raise RunError(f"node {net} was not saved in plot {plot.name!r}")


def owners(path, devices):
    """The leaf block that holds each device, or "bench" for a testbench part."""
    blocks = {block.stem for block in (ROOT / "blocks").glob("*.sp")}
    subcircuits, top, _ = netlist.parse(netlist.read_lines(path))
    cells = {}

    def descend(instances, prefix):
        for instance, _, cell, _ in instances:
            if cell in subcircuits:
                cells[prefix + instance] = cell
                descend(subcircuits[cell].instances, f"{prefix}{instance}.")

    descend(top, "")
    found = {}
    for device in devices:
        parts = device.name.split(".")
        found[device.name] = "bench"
        for end in range(len(parts) - 1, 0, -1):
            if cells.get(".".join(parts[:end])) in blocks:
                found[device.name] = cells[".".join(parts[:end])]
                break
    return found


def device_limits(plots, devices, owner, stress_from):
    """Worst device figures of each block over every saved plot, with the device that set each."""
    sinks = {device.name for device in tails(devices)}
    worst, where = {}, {}

    def keep(device, name, value, larger):
        key = f"{owner[device.name]}.{name}"
        if key not in worst or (value > worst[key] if larger else value < worst[key]):
            worst[key] = float(value)
            where[key] = device.name

    for plot in plots:
        length = len(np.atleast_1d(next(iter(plot.vectors.values()))))
        inside = np.ones(length, dtype=bool)
        if "time" in plot:
            time = np.asarray(plot["time"])
            inside = time >= time[0] + stress_from
            if not inside.any():
                continue
        cache = {}

        def voltage(net):
            if net not in cache:
                cache[net] = node(plot, net, length)[inside]
            return cache[net]

        for device in devices:
            if device.cell == "npn13g2":
                keep(device, "hbt_vce_max_v", (voltage(device.nets["c"]) - voltage(device.nets["e"])).max(), True)
                keep(device, "hbt_vbc_max_v", (voltage(device.nets["b"]) - voltage(device.nets["c"])).max(), True)
            elif device.cell in netlist.LV_MOS:
                terminals = [voltage(device.nets[terminal]) for terminal in ("d", "g", "s", "b")]
                across = max(np.abs(one - other).max() for index, one in enumerate(terminals)
                             for other in terminals[index + 1:])
                keep(device, "lv_mos_vmax_v", across, True)
            elif device.name in sinks:
                # Skip a sink while its gate line is off, as in standby, because it carries no current.
                on = voltage(device.nets["g"]) > SINK_ON
                if on.any():
                    keep(device, "tail_min_v", voltage(device.nets["d"])[on].mean(), False)
    return worst, where


# figures of each bench

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")


def printed_figures(log):
    figures = {}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1).lower()] = float(match.group(2))
    return figures


def ac_figures(table):
    frequency, gain = ac.read_table(table)
    return {"peaking_db": ac.peaking_db(frequency, gain), "delay_peaking_ps": ac.delay_peaking_ps(frequency, gain),
            "bandwidth_ghz": ac.bandwidth_ghz(frequency, gain)}


def zout_figures(log):
    values = [float(value) for value in re.findall(r"^\s*zdiff\[\d+\]\s*=\s*(\S+)", log, re.MULTILINE)]
    if not values:
        values = [float(value) for value in re.findall(r"^\s*\d+\s+(\S+)\s*$", log.split("zdiff", 1)[-1], re.MULTILINE)]
    if len(values) != 16:
        raise RunError(f"output_cap printed {len(values)} trim-code impedances, not 16")
    nearest = min(values, key=lambda value: abs(value - 100))
    return {"zout_code_lowest_ohm": min(values), "zout_code_highest_ohm": max(values),
            "zout_nearest_100_ohm": nearest,
            "zout_monotonic": float(all(np.diff(values) < 0) or all(np.diff(values) > 0))}


def columns(path, count):
    """Columns of a wrdata file that holds `count` vectors, each behind its own scale."""
    table = np.loadtxt(path)
    if table.ndim != 2 or table.shape[1] != 2 * count:
        raise RunError(f"{path} has shape {table.shape}, expected {2 * count} columns")
    return table[:, 0], [table[:, 2 * index + 1] for index in range(count)]


def serialiser_figures(folder, log):
    unit_interval = 100e-12

    # times from the start of the data span, which follows the power-up
    start = printed_figures(log).get("data_start_ns")
    if start is None:
        raise RunError("serialiser_tran printed no data_start_ns")
    time, streams = columns(folder / "serialiser_nets.txt", 17)
    time = time - start * 1e-9

    # read the sent bits back from the streams, bit 8k+j in the middle of slot k of stream j
    slots = np.arange(21) * 800e-12
    sent = np.array([np.interp(slots, time, streams[stream]) > 0 for stream in range(8)], dtype=np.uint8)
    sent = sent.T.reshape(-1)

    time, outputs = columns(folder / "serialiser_tran.txt", 3)
    time = time - start * 1e-9
    figures = {}
    for name, volts in zip(("main", "pre", "post"), outputs):
        check = measure.compare_bits(time, volts, unit_interval, sent, settle=6e-9, count=96, max_shift=60)
        figures[f"{name}_bit_errors"] = check.bit_errors
        figures[f"{name}_latency_ps"] = check.latency * 1e12
        figures[f"{name}_eye_height_mv"] = measure.eye_height_mv(time, volts, unit_interval, sent, check)
    figures["bits_compared"] = 96
    return figures


def loop_figures(kind, crossing, folder, cells):
    """A loop block characterised by saptx.loops at the crossing's header."""
    from saptx import loops

    header_path = folder / "header.sp"
    header_path.write_text("\n".join(header(crossing)) + "\n")
    cells_path = folder / "cells.sp"
    cells_path.write_text("\n".join(f".include {path}" for path in cells) + "\n")
    if kind == "zcal":
        found = loops.characterise_zcal(header_path, cells_path, folder)
        return {"zcal_trip_code": found.trip_code(), "zcal_offset_mv": 1e3 * found.offset_v,
                "zcal_series_ohm": found.series_ohm, "zcal_replica_min_ohm": min(found.replica_ohm),
                "zcal_replica_max_ohm": max(found.replica_ohm), "zcal_cpu_s": found.cpu_s}
    found = loops.characterise_dcd(header_path, cells_path, folder)
    return {"dcd_gain_mv_per_pct": 1e3 * found.gain_v_per_pct, "dcd_clock_offset_mv": 1e3 * found.clock_offset_v,
            "dcd_comparator_offset_mv": 1e3 * found.comparator_offset_v, "dcc_pct_per_code": found.pct_per_code,
            "dcc_duty_at_zero_pct": found.duty_at_zero_pct, "dcd_cpu_s": found.cpu_s}


POST = {
    "predriver_ac": lambda folder, log: ac_figures(folder / "predriver_ac.txt"),
    "final_mux_ac": lambda folder, log: ac_figures(folder / "final_mux_ac.txt"),
    "output_cap": lambda folder, log: zout_figures(log),
    "serialiser_tran": serialiser_figures,
}


# run

FAILURE = re.compile(r"(^|\s)error\b|timestep too small|simulation\(s\) aborted|no convergence|"
                     r"measure .* failed|failed to|singular matrix", re.IGNORECASE)


def judge(result, figures, name, kind, limit, where="failures"):
    if name not in figures:
        result["failures"].append(f"{name} not printed")
        return
    value = figures[name]
    if not np.isfinite(value) or (kind == "max" and value > limit) or (kind == "min" and value < limit):
        result[where].append(f"{name} = {value:.4g} against {kind} {limit:g}")


def run_loop(bench_name, bench, crossing_name, crossing, folder, cells, self_heating):
    result = {"bench": bench_name, "crossing": crossing_name, "self_heating": self_heating,
              "predriver": predriver_kind(cells), "figures": {}, "failures": [], "over_budget": [], "worst_devices": {}}
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    previous = os.environ.get("SIGNOFF_CORNER")
    os.environ["SIGNOFF_CORNER"] = crossing_name
    try:
        result["figures"] = loop_figures(bench.loop, crossing, folder, cells)
    except Exception as error:  # a failed characterisation is this run's outcome
        result["failures"].append(f"{type(error).__name__}: {error}")
    finally:
        if previous is None:
            os.environ.pop("SIGNOFF_CORNER")
        else:
            os.environ["SIGNOFF_CORNER"] = previous
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    result["cpu_s"] = round((after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime), 1)
    for name, kind, limit in bench.checks:
        if result["figures"]:
            judge(result, result["figures"], name, kind, limit)
    result["outcome"] = "fail" if result["failures"] else "pass"
    (folder / "result.json").write_text(json.dumps(result, indent=1) + "\n")
    return result


def run(bench_name, crossing_name, out, keep_raw=False, self_heating=True):
    bench = BENCHES[bench_name]
    crossing = CROSSINGS[crossing_name]
    folder = out / crossing_name / bench_name
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)

    blocks = ROOT / "blocks" if self_heating else without_self_heating(folder / "blocks")
    cells = cell_paths(blocks, folder, self_heating)
    if bench.loop:
        return run_loop(bench_name, bench, crossing_name, crossing, folder, cells, self_heating)

    # write the circuit, then the deck with the crossing's header
    body = circuit(ROOT / bench.deck, cells)
    (folder / "circuit.sp").write_text("\n".join(body) + "\n")
    devices = stress_devices(folder / "circuit.sp") if bench.stress else []
    if devices:
        vectors = netlist.saved_vectors(devices)
        body = with_writes(body, vectors, bench.sweeps)
    title = (ROOT / bench.deck).read_text().splitlines()[0].lstrip("* ")
    deck = [f"* {title}, crossing {crossing_name}", *header(crossing), *body]
    (folder / "run.sp").write_text("\n".join(deck) + "\n")
    spiceinit = (KIT / "libs.tech/ngspice/.spiceinit").read_text()
    (folder / ".spiceinit").write_text(spiceinit + "\nset num_threads=1\n")

    # run ngspice alone and time it
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    environment = {**os.environ, "PDK_ROOT": str(PDK_ROOT), "PDK": "ihp-sg13g2", "ROOT": str(ROOT)}
    with open(folder / "run.log", "w") as log_file:
        status = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log_file,
                                stderr=subprocess.STDOUT, env=environment).returncode
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    log = (folder / "run.log").read_text(errors="replace")

    # collect the figures and judge them
    result = {"bench": bench_name, "crossing": crossing_name, "self_heating": self_heating,
              "predriver": predriver_kind(cells), "cpu_s": round(cpu, 1), "figures": {},
              "failures": [], "over_budget": [], "worst_devices": {}}
    problems = sorted({line.strip() for line in log.splitlines() if FAILURE.search(line)})
    if status != 0:
        result["failures"].append(f"ngspice exited with {status}")
    result["failures"] += problems[:5]
    figures = result["figures"]
    try:
        figures.update(printed_figures(log))
        if bench_name in POST:
            figures.update(POST[bench_name](folder, log))
        if devices:
            owner = owners(folder / "circuit.sp", devices)
            limits, where = device_limits(read_plots(folder / "limits.raw"), devices, owner, bench.stress_from)
            figures.update(limits)
            result["worst_devices"] = where
    except (RunError, ValueError, KeyError, OSError, measure.MeasureError) as error:
        result["failures"].append(f"measurement: {error}")

    # bench figures, then every block's device limits
    for name, kind, limit in bench.checks:
        judge(result, figures, name, kind, limit)
    for name, kind, limit in bench.budgets:
        judge(result, figures, name, kind, limit, "over_budget")
    device_checks = (("hbt_vce_max_v", "max", HBT_VCE_MAX), ("hbt_vbc_max_v", "max", HBT_VBC_MAX),
                     ("lv_mos_vmax_v", "max", LV_MOS_MAX), ("tail_min_v", "min", TAIL_MIN))
    for key in sorted(figures):
        block, _, name = key.partition(".")
        for check, kind, limit in device_checks:
            if name == check and block != "bench":
                judge(result, figures, key, kind, limit)
    result["outcome"] = "fail" if result["failures"] else "pass"
    (folder / "result.json").write_text(json.dumps(result, indent=1) + "\n")
    if (folder / "limits.raw").exists() and not keep_raw:
        (folder / "limits.raw").unlink()
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the design benches at crossed corners, one at a time.")
    parser.add_argument("--bench", action="append", choices=sorted(BENCHES), help="bench to run (repeatable)")
    parser.add_argument("--crossing", action="append", choices=sorted(CROSSINGS),
                        help="crossing to run (repeatable); by default a to f and each bench's own extremes")
    parser.add_argument("--out", type=Path, default=ROOT / "build/crossed", help="folder for the runs")
    parser.add_argument("--keep-raw", action="store_true", help="keep limits.raw in each run folder")
    parser.add_argument("--no-self-heating", action="store_true",
                        help="run the blocks with selft=0 on every npn13G2 (for decks whose operating point fails with it)")
    args = parser.parse_args(argv)

    # check the predriver's extraction against its schematic once, before any run
    try:
        drawn = extracted_predriver() is not None
    except RunError as error:
        print(f"crossed: {error}", flush=True)
        return 2
    if drawn:
        print(f"crossed: predriver extracted, from {project_path(EXTRACTED)}", flush=True)
    else:
        print(f"crossed: predriver schematic, from {project_path(PREDRIVER)}, since no extraction is built", flush=True)

    # run every pair in turn
    failed_runs = 0
    cpu_total = 0.0
    for bench_name in args.bench or list(BENCHES):
        names = args.crossing or CROSSED + list(BENCHES[bench_name].extremes)
        for crossing_name in names:
            print(f"crossed: {bench_name} at {crossing_name} ...", flush=True)
            result = run(bench_name, crossing_name, args.out, args.keep_raw, not args.no_self_heating)
            cpu_total += result["cpu_s"]
            shown = ", ".join(f"{name} {value:.4g}" for name, value in sorted(result["figures"].items()))
            print(f"crossed: {bench_name} at {crossing_name}: {result['outcome']} in {result['cpu_s']} CPU s; {shown}",
                  flush=True)
            for failure in result["failures"]:
                print(f"crossed:   {failure}", flush=True)
            for excess in result["over_budget"]:
                print(f"crossed:   over budget: {excess}", flush=True)
            with open(args.out / "results.jsonl", "a") as summary:
                summary.write(json.dumps(result) + "\n")
            failed_runs += result["outcome"] != "pass"
    print(f"crossed: {failed_runs} runs failed, {cpu_total:.0f} CPU s in all", flush=True)
    return 1 if failed_runs else 0


if __name__ == "__main__":
    sys.exit(main())
