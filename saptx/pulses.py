"""Tap pulse responses on transistors"""

import os
import re
import resource
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent

UI = 100e-12
CLOCK_PERIOD = 2 * UI
STEP = 1e-12
BANKS = ("pre", "main", "post")
TAP_OFFSET = {"pre": -1, "main": 0, "post": 1}

# every pre and post segment on, so each bank's pulse is read at its largest
MEASURE_SEGMENTS = {"pre": 3, "main": 7, "post": 6}

# launch times: one bit per bank, far enough apart that their tails do not overlap
FIRST_LAUNCH = 10 * CLOCK_PERIOD
SPACING = 92 * CLOCK_PERIOD
LEAD = 4 * UI
TAIL_LIMIT = 1e-3
TAIL_MIN_UI = 150

# final mux output: 1.5 mA switched in its 137 ohm load, 205 mV swing, 25 ps edges
MUX_SWING = 0.205
MUX_LOAD = "rppd w=4u l=1.85u b=0"
DATA_EDGE = 25e-12 / 0.6

# time steps of the transistor run and of the channel run
NEAR_STEP = 5e-12
MAX_STEP = 200e-12
FAR_STEP = 2e-12


# common-mode check of the transistor run before the first launch
TERMINATION_OHM = 50.0
TAIL_RANGE_MA = (13.0, 19.0)


class PulseError(RuntimeError):
    pass


@dataclass
class Pulses:
    """Far-end differential pulse of one enabled segment of each bank, for a one-bit '1' among zeros.

    Sample 0 of every bank lies `lead` seconds before the main bank's launch of
    that bit. The pre bank's pulse is one UI early and the post bank's one UI
    late, and both carry their bank's inversion.
    """
    channel: str
    step: float
    unit_interval: float
    lead: float
    banks: dict
    corner: str = ""
    trim_code: int = -1
    cpu_seconds: float = float("nan")
    simulated_s: float = float("nan")
    notes: list = field(default_factory=list)

    def __post_init__(self):
        if set(self.banks) != set(BANKS):
            raise PulseError(f"pulses need the banks {BANKS}, got {sorted(self.banks)}")
        lengths = {len(np.asarray(values)) for values in self.banks.values()}
        if len(lengths) != 1:
            raise PulseError(f"the bank pulses differ in length: {sorted(lengths)}")
        for name, values in self.banks.items():
            values = np.asarray(values, dtype=float)
            if values.ndim != 1 or len(values) < 8 or not np.all(np.isfinite(values)):
                raise PulseError(f"the {name} bank's pulse is not a finite 1-D array of samples")
            self.banks[name] = values
        if not 0 < self.step <= self.unit_interval / 8:
            raise PulseError(f"a step of {self.step!r} s cannot sample a {self.unit_interval!r} s UI")

    @property
    def time(self):
        return np.arange(len(self.banks["main"])) * self.step - self.lead

    @property
    def span_ui(self):
        return len(self.banks["main"]) * self.step / self.unit_interval

    def save(self, path):
        np.savez(path, channel=self.channel, step=self.step, unit_interval=self.unit_interval, lead=self.lead,
                 corner=self.corner, trim_code=self.trim_code, cpu_seconds=self.cpu_seconds,
                 simulated_s=self.simulated_s, **{f"bank_{name}": self.banks[name] for name in BANKS})

    @classmethod
    def load(cls, path):
        with np.load(path) as data:
            return cls(channel=str(data["channel"]), step=float(data["step"]),
                       unit_interval=float(data["unit_interval"]), lead=float(data["lead"]),
                       banks={name: data[f"bank_{name}"] for name in BANKS}, corner=str(data["corner"]),
                       trim_code=int(data["trim_code"]), cpu_seconds=float(data["cpu_seconds"]),
                       simulated_s=float(data["simulated_s"]))


def launches():
    """Clock edge at which each bank's mux sends its one '1' bit."""
    return {name: FIRST_LAUNCH + index * SPACING for index, name in enumerate(BANKS)}


def stop_time():
    return FIRST_LAUNCH + len(BANKS) * SPACING


def mux_output(bank, launch, stop):
    """One tap's final mux output: a '1' for one UI at launch, else '0', through the mux's own load resistor."""
    lines = []
    for side, levels in (("p", (f"{{vcc-{MUX_SWING}}}", "{vcc}")), ("n", ("{vcc}", f"{{vcc-{MUX_SWING}}}"))):
        points = [(0, 0), (launch - DATA_EDGE / 2, 0), (launch + DATA_EDGE / 2, 1),
                  (launch + UI - DATA_EDGE / 2, 1), (launch + UI + DATA_EDGE / 2, 0), (stop, 0)]
        text = " ".join(f"{time:.6e} {levels[high]}" for time, high in points)
        lines += [f"V{bank}{side} {bank}{side}_src 0 PWL({text})",
                  f"XR{bank}{side} {bank}{side}_src {bank}{side} 0 {MUX_LOAD}"]
    return lines


def far_end_deck(channel, time, near_p, near_n, stop):
    """The channel netlist and far-end load alone, driven by the near-end voltages of the transistor run."""
    from saptx import lane

    lines = [f"* SAPTX far end of channel_{channel} from the transistor near end",
             f".include {ROOT / f'lane/channel_{channel}.sp'}", ""]
    for name, values in (("txp", near_p), ("txn", near_n)):
        points = [f"{instant:.9e} {value:.9e}" for instant, value in zip(time, values)]
        rows = [" ".join(points[start:start + 6]) for start in range(0, len(points), 6)]
        lines += [f"V{name} {name} 0 PWL({rows[0]}", *(f"+ {row}" for row in rows[1:]), "+ )"]
    lines += [f"Xchannel txp txn rxp rxn channel_{channel}", lane.far_end(), "",
              ".options method=gear reltol=1e-5 abstol=1e-13 vntol=1e-8",
              ".save v(rxp) v(rxn)",
              f".tran {FAR_STEP:.3e} {stop:.6e} 0 {FAR_STEP:.3e}",
              ".control", "set filetype=binary", "run", "rusage all", "write pulses.raw", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def lane_top_lines():
    """Element lines of the lane top, each with its continuation lines joined."""
    lines = []
    for line in (ROOT / "lane/lane_top.sp").read_text().splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        elif line.strip() and not line.startswith("*"):
            lines.append(line.strip())
    return lines


def output_section(trim_code):
    """The lane top's bias, predrivers, their wires and the output stage, with the bench's codes on their ports.

    The lines are read from the lane top, so the bench wires these blocks
    exactly as the lane does.
    """
    levels = {"vss": "0"}
    for bank, size in (("main", 16), ("post", 6), ("pre", 3)):
        for segment in range(size):
            levels[f"{bank}_en{segment}"] = "vdd" if segment < MEASURE_SEGMENTS[bank] else "0"
    for bit in range(4):
        levels[f"trim{bit}"] = "vdd" if trim_code >> bit & 1 else "0"

    # take the five blocks, and any wire capacitor on the tap nets
    blocks = re.compile(r"(?i)^(xbias|xpd_(pre|main|post)|xout)\s")
    taps = {f"{bank}{side}" for bank in ("pre", "main", "post") for side in "pn"}
    lines = lane_top_lines()
    chosen = [line for line in lines if blocks.match(line)]
    if len(chosen) != 5:
        raise PulseError(f"lane/lane_top.sp gave {len(chosen)} of the 5 bias, predriver and output instances")
    chosen += [line for line in lines if line[0] in "cC" and len(line.split()) > 1 and line.split()[1] in taps]
    return [" ".join(levels.get(word, word) for word in line.split()) for line in chosen]


def deck(header, netlist, channel, trim_code):
    """The transistor bench: predrivers, FFE banks, cascode, termination, pads and channel to the far-end load."""
    from saptx import channel as channels
    from saptx import lane

    if channel not in channels.CHANNELS:
        raise PulseError(f"no channel {channel!r}")
    if isinstance(trim_code, bool) or not isinstance(trim_code, (int, np.integer)) or not 0 <= trim_code <= 15:
        raise PulseError(f"trim code {trim_code!r} is outside 0 to 15")
    stop = stop_time()
    lines = [f"* SAPTX tap pulses over channel_{channel}",
             f".include {header}", f".include {netlist}",
             f".include {ROOT / 'lane/tx_output.sp'}", f".include {ROOT / f'lane/channel_{channel}.sp'}", ""]
    lines += [f"* trim code {trim_code}; segments on: pre {MEASURE_SEGMENTS['pre']}, "
              f"main {MEASURE_SEGMENTS['main']}, post {MEASURE_SEGMENTS['post']}",
              "* Each final mux is a source through the mux's own rppd load, 205 mV of swing and 25 ps edges.",
              "* Without the 5 GHz clock the steps can grow in the tails, which keeps the run within its budget.", ""]

    # add the supplies, enable and the bias block's external resistor
    lines += ["Vvcc vcc 0 {vcc}", "Vvdd vdd 0 {vdd}", "Ven en_src 0 {vdd}", "Ren en_src en 100",
              lane.bias_resistor("0"), ""]

    # drive one mux output per tap, with the final stage's own output wire estimate
    for bank, launch in launches().items():
        lines += mux_output(bank, launch, stop)
        lines += [f"Cw_stage_{bank}p {bank}p 0 8f", f"Cw_stage_{bank}n {bank}n 0 8f", ""]

    # take the bias, predrivers and output from the lane top, then add the channel
    lines += ["* from the lane top"] + output_section(trim_code)
    lines += ["", f"Xchannel txp txn rxp rxn channel_{channel}", lane.far_end(), ""]

    # The deck stays on Sparse. Under KLU its operating point met a singular matrix at
    # xout.xpre2.tail on both channels, so every run paid for a failed attempt.
    lines += [".options method=gear reltol=1e-4 abstol=1e-12 vntol=1e-7",
              ".save v(rxp) v(rxn) v(txp) v(txn)",
              f".tran {NEAR_STEP:.3e} {stop:.6e} 0 {MAX_STEP:.3e}",
              ".control", "set filetype=binary", "run", "rusage all", "write pulses.raw", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def analysis_seconds(log):
    """ngspice's own analysis time from a batch log, which also proves that the run finished."""
    analysis = re.findall(r"(?im)^\s*Total analysis time \(seconds\)\s*=\s*([0-9.eE+-]+)", log)
    if not analysis:
        raise PulseError("the ngspice log gives no analysis time")
    return float(analysis[-1])


def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def simulate(text, folder, name):
    """Run one deck in its folder and return its plot; raise when ngspice fails."""
    from saptx import lane, raw

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck_path = folder / f"{name}.sp"
    deck_path.write_text(text.replace("write pulses.raw", f"write {name}.raw"))
    (folder / f"{name}.raw").unlink(missing_ok=True)
    if "SPICE_USERINIT_DIR" not in os.environ and not (folder / ".spiceinit").is_file():
        lane.kit_spiceinit(folder)
    result = subprocess.run(["ngspice", "-b", deck_path.name, "-o", f"{name}.log"], cwd=folder,
                            stdout=subprocess.DEVNULL, stderr=subprocess.DEVNULL)
    log = (folder / f"{name}.log").read_text(errors="replace") if (folder / f"{name}.log").is_file() else ""
    if result.returncode != 0 or not (folder / f"{name}.raw").is_file() or "simulation(s) aborted" in log:
        raise PulseError(f"ngspice failed on {deck_path} (exit {result.returncode}); see {folder / (name + '.log')}")
    # raise when the log shows no finished analysis
    analysis_seconds(log)
    return raw.read_raw(folder / f"{name}.raw")


def extract(time, far, stop, tail_limit=TAIL_LIMIT):
    """Per-segment bank pulses from the far-end waveform of the three launches."""
    time = np.asarray(time, dtype=float)
    far = np.asarray(far, dtype=float)
    if time.ndim != 1 or time.shape != far.shape or len(time) < 16 or not np.all(np.isfinite(far)):
        raise PulseError("the far-end waveform is not a finite 1-D array matching its time")
    if time[-1] < stop * 0.999:
        raise PulseError(f"the run ended at {time[-1] * 1e9:.2f} ns, before {stop * 1e9:.2f} ns")
    count = int(round(SPACING / STEP))
    windows = {}
    for bank, launch in launches().items():
        # take the level before the launch, then half the excursion per segment
        start = launch - LEAD
        before = (time >= start - 2 * UI) & (time <= start)
        if not np.any(before):
            raise PulseError(f"no samples before the {bank} launch")
        baseline = float(np.mean(far[before]))
        instants = start + np.arange(count) * STEP
        if instants[-1] > time[-1]:
            raise PulseError(f"the run does not cover the {bank} bank's window")
        windows[bank] = (np.interp(instants, time, far) - baseline) / 2 / MEASURE_SEGMENTS[bank]

    # check that every tail has decayed before the next launch
    peak = np.max(np.abs(windows["main"]))
    if peak <= 0:
        raise PulseError("the main bank gave no pulse")
    for bank, pulse in windows.items():
        end = np.max(np.abs(pulse[-int(round(4 * UI / STEP)):]))
        if end > tail_limit * peak:
            raise PulseError(f"the {bank} bank's tail is still {end / peak * 100:.3f}% of the main cursor "
                             f"at the end of its window")

    # move each tap by its own offset, so that every bank refers to one data bit
    banks = {}
    for bank, pulse in windows.items():
        shift = int(round(TAP_OFFSET[bank] * UI / STEP))
        if shift > 0:
            pulse = np.concatenate([np.zeros(shift), pulse[:-shift]])
        elif shift < 0:
            pulse = np.concatenate([pulse[-shift:], np.zeros(-shift)])
        banks[bank] = pulse
    main = banks["main"]
    peak_index = int(np.argmax(np.abs(main)))
    after = (len(main) - peak_index) * STEP / UI
    if after < TAIL_MIN_UI:
        raise PulseError(f"the window holds only {after:.0f} UI after the main cursor")
    return banks


def tail_current_ma(vcc, near_p, near_n):
    """FFE tail current from the pads' common-mode drop below vcc across the nominal termination.

    The far-end load is differential, so only the terminations carry the
    common-mode current.
    """
    drop = 2 * vcc - float(near_p) - float(near_n)
    if not np.isfinite(drop):
        raise PulseError("the pad levels before the first launch are not finite")
    return drop / TERMINATION_OHM * 1e3


def check_operating_point(vcc, time, near_p, near_n):
    """Raise unless the transistor run carries the bank's 16 mA before the first launch.

    An operating point with the bias block's core in its off state gave pulses
    a third of their size without any error from ngspice.
    """
    before = np.asarray(time) < FIRST_LAUNCH - 2 * CLOCK_PERIOD
    if np.count_nonzero(before) < 2:
        raise PulseError("the transistor run holds no samples before the first launch")
    current = tail_current_ma(vcc, np.mean(np.asarray(near_p)[before]), np.mean(np.asarray(near_n)[before]))
    low, high = TAIL_RANGE_MA
    if not low <= current <= high:
        raise PulseError(f"the pads carry {current:.2f} mA before the first launch, outside {low:g} to {high:g} mA; "
                         "the transistor run's operating point is wrong")
    return current


def tap_pulses(header, netlist, folder, channel, trim_code=8, corner=""):
    """Far-end pulse of one segment of each bank over one channel, from one transistor transient.

    The far end comes from a second run of the same channel netlist and far-end
    load, driven by the near-end voltages of the transistor run. The ideal line
    lets the transistor run's step grow past the far-end pulse, while the channel
    and load are linear, so the near-end voltages alone set the far end.
    """
    name = f"pulses_{channel}"
    before = children_cpu()

    # run the transistor bench
    near = simulate(deck(header, netlist, channel, trim_code), folder, name)
    near_cpu = children_cpu() - before
    print(f"pulses: {channel} transistor run, {len(near.time)} points in {near_cpu:.1f} CPU s", flush=True)

    # check the run's operating point
    from saptx import loops

    current = check_operating_point(loops.header_value(header, "vcc"), near.time, near["v(txp)"], near["v(txn)"])
    print(f"pulses: {current:.2f} mA in the terminations before the first launch", flush=True)

    far = simulate(far_end_deck(channel, near.time, near["v(txp)"], near["v(txn)"], stop_time()),
                   folder, f"{name}_far")
    far_cpu = children_cpu() - before - near_cpu
    print(f"pulses: {channel} channel run, {len(far.time)} points in {far_cpu:.1f} CPU s", flush=True)
    banks = extract(far.time, far["v(rxp)"] - far["v(rxn)"], stop_time())
    pulses = Pulses(channel=channel, step=STEP, unit_interval=UI, lead=LEAD, banks=banks, corner=corner,
                    trim_code=trim_code, cpu_seconds=near_cpu + far_cpu, simulated_s=float(near.time[-1]),
                    notes=[f"segments on while measured: pre {MEASURE_SEGMENTS['pre']}, main "
                           f"{MEASURE_SEGMENTS['main']}, post {MEASURE_SEGMENTS['post']}",
                           "each bank's pulse is taken as linear in its segment count"])
    pulses.save(Path(folder) / f"{name}.npz")
    return pulses
