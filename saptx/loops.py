"""Impedance and duty loops: block characterisation and loop models"""

import math
import os
import re
import resource
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent

REFERENCE_OHM = 500.0
ZCAL_CODES = list(range(-1, 17))
# the sum network divides (rep + rref) and vcc by this much
SUM_DIVIDER = 2.5

CK5G_PERIOD = 200e-12
CK5G_EDGE = 25e-12
STROBE_EDGE = 60e-12
STROBE_AT = 0.5e-9
# the logic holds the strobe until valid, so each step holds it 1 ns, past the slowest decision
TRIP_STOP = 2.0e-9
RUN_STOP = 10e-9
DCC_CODES = range(-32, 32)


class CharacterisationError(RuntimeError):
    pass


@dataclass
class ZcalFigures:
    """zcal at one corner: the comparator input at every code with 500 ohm at rref, and its offset.

    sense_v[i] is sense - ref at code ZCAL_CODES[i] (code -1 and 16 are the end-code
    legs). The comparator reads 1 when sense - ref + offset_v is negative.
    """
    corner: str
    vcc_v: float
    sense_v: list
    replica_ohm: list
    series_ohm: float
    offset_v: float
    simulated_ns: float
    cpu_s: float

    def trip_code(self):
        """The code the search ends on with the reference in place."""
        model = ZcalModel(self)
        below = [code for code in range(16) if model.decide(code) == 0]
        return max(below) if below else 0


@dataclass
class DcdFigures:
    """dcd_detector and the corrector at one corner, in volts of the limiter's mean difference in chop 0.

    With the 5 GHz clock at the final stage at a duty (its crossings), the detector's limiter
    gives a mean difference of clock_offset_v + gain_v_per_pct * (duty - 50) + code_v * code
    in chop 0. The comparator reads 1 in chop 0 when that difference is above trip_v[0], and in
    chop 1 when it is below trip_v[1], as rising (True, False) records for a working chopper.
    With the chopper ahead of the limiter's outputs, the chop 1 trip is carried over to this
    difference through a clock run in chop 1. The filter holds ratio times the difference.
    The corrected duty is duty_at_zero_pct + input_gain * x + pct_per_code * code
    + cross_pct * x * code, with x the input duty less 50.
    """
    corner: str
    gain_v_per_pct: float
    clock_offset_v: float
    code_v: float
    trip_v: list
    ratio: float
    duty_at_zero_pct: float
    input_gain: float
    pct_per_code: float
    cross_pct: float
    rising: list = field(default_factory=lambda: [True, False])
    simulated_ns: float = 0.0
    cpu_s: float = 0.0

    @property
    def comparator_offset_v(self):
        """Offset that both chopper phases share, at the filter."""
        return self.ratio * (self.trip_v[1] - self.trip_v[0]) / 2

    def phase_offset_v(self, chop):
        """The detector's offset in one phase at the filter, as a 50% clock at code 0 reads it."""
        reading = self.ratio * (self.clock_offset_v - self.trip_v[chop])
        return reading if chop == 0 else -reading


# measurements

def window_mean(time, values, start, stop):
    """Time average of a waveform over [start, stop]."""
    time, values = np.asarray(time, float), np.asarray(values, float)
    if len(time) != len(values) or len(time) < 2:
        raise ValueError("a waveform needs matching time and value arrays of two points or more")
    if not time[0] <= start < stop <= time[-1]:
        raise ValueError(f"window {start:g} to {stop:g} s is outside the waveform")
    inside = (time > start) & (time < stop)
    points = np.concatenate([[start], time[inside], [stop]])
    levels = np.interp(points, time, values)
    return float(np.sum(np.diff(points) * (levels[1:] + levels[:-1]) / 2) / (stop - start))


def duty_pct(time, difference, start, stop):
    """Share of [start, stop] in which a differential waveform is positive, in percent.

    The window should hold whole periods. A waveform that never crosses zero in it fails.
    """
    time, difference = np.asarray(time, float), np.asarray(difference, float)
    if len(time) != len(difference) or len(time) < 2:
        raise ValueError("a waveform needs matching time and value arrays of two points or more")
    if not time[0] <= start < stop <= time[-1]:
        raise ValueError(f"window {start:g} to {stop:g} s is outside the waveform")
    inside = (time > start) & (time < stop)
    points = np.concatenate([[start], time[inside], [stop]])
    levels = np.interp(points, time, difference)
    if np.all(levels > 0) or np.all(levels <= 0):
        raise ValueError("the waveform does not cross zero in the window")
    high = 0.0
    for index in range(len(points) - 1):
        first, second = levels[index], levels[index + 1]
        span = points[index + 1] - points[index]
        if first > 0 and second > 0:
            high += span
        elif first > 0 or second > 0:
            share = abs(first if first > 0 else second) / (abs(first) + abs(second))
            high += span * share
    return 100.0 * high / (stop - start)


def trip_level(levels, decisions):
    """The input level where a comparator's decisions change, from strobes at monotonic levels.

    Returns the midpoint between the last level before the change and the first after it.
    Levels that do not move one way, decisions other than 0 and 1, no change or more than
    one change all fail.
    """
    levels = [float(level) for level in levels]
    decisions = list(decisions)
    if len(levels) != len(decisions) or len(levels) < 2:
        raise ValueError("need a decision for every level, two at least")
    if any(decision not in (0, 1) for decision in decisions):
        raise ValueError(f"decisions must be 0 or 1, got {decisions}")
    steps = np.diff(levels)
    if not (np.all(steps > 0) or np.all(steps < 0)):
        raise ValueError("the strobed levels do not move one way")
    changes = [index for index in range(1, len(decisions)) if decisions[index] != decisions[index - 1]]
    if not changes:
        raise ValueError(f"the comparator never changed its decision between {levels[0]:g} and {levels[-1]:g}")
    if len(changes) > 1:
        raise ValueError(f"the comparator changed its decision {len(changes)} times")
    index = changes[0]
    return (levels[index - 1] + levels[index]) / 2


def read_values(text, names):
    """Values printed as 'name = number' by ngspice, the last of each; a missing one fails."""
    values = {}
    for name in names:
        found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)", text, flags=re.MULTILINE)
        if not found:
            raise CharacterisationError(f"ngspice printed no value for {name}")
        try:
            values[name] = float(found[-1])
        except ValueError:
            raise CharacterisationError(f"ngspice printed {found[-1]!r} for {name}") from None
    return values


def fit_linear(rows, values, count):
    """Least-squares coefficients of value = sum(coefficient * term); too few or degenerate rows fail."""
    matrix = np.array(rows, float)
    if matrix.ndim != 2 or matrix.shape[1] != count or len(rows) != len(values):
        raise ValueError(f"need rows of {count} terms, one for each value")
    if np.linalg.matrix_rank(matrix) < count:
        raise ValueError(f"the points do not fix {count} coefficients")
    solution, *_ = np.linalg.lstsq(matrix, np.array(values, float), rcond=None)
    return [float(value) for value in solution]


def fit_clock(points):
    """Mean difference at 50% and code 0, per % duty and per code, from (duty, code, volts)."""
    return fit_linear([[1.0, duty - 50.0, code] for duty, code, _ in points], [value for *_, value in points], 3)


def fit_corrector(points):
    """Duty at code 0 for 50% in, input gain, duty per code and cross term from (input %, code, duty %)."""
    rows = [[1.0, duty_in - 50.0, code, (duty_in - 50.0) * code] for duty_in, code, _ in points]
    return fit_linear(rows, [duty for *_, duty in points], 4)


# loop models

class ZcalModel:
    """zcal's comparator as the logic sees it.

    decide(code) is 1 when the replica leg at that trim code reads above the reference and 0
    when below, for codes 0 to 15 and the end-code legs at -1 and 16. rref_ohm may be None
    (open) or 0.0 (short). Other references move the comparator input as the series divider
    does, from the replica values measured with 500 ohm in place.
    """

    def __init__(self, figures, rref_ohm=REFERENCE_OHM):
        if rref_ohm is not None and (not math.isfinite(rref_ohm) or rref_ohm < 0):
            raise ValueError(f"rref_ohm {rref_ohm!r} must be None, zero or positive")
        self.figures = figures
        self.rref_ohm = rref_ohm

    def _divider(self, replica, reference):
        figures = self.figures
        if reference is None:
            return figures.vcc_v / SUM_DIVIDER
        total = replica + figures.series_ohm + reference
        return figures.vcc_v * (reference - replica) / total / SUM_DIVIDER

    def sense_v(self, code):
        if code not in ZCAL_CODES:
            raise ValueError(f"trim code {code} is outside -1 to 16")
        index = ZCAL_CODES.index(code)
        replica = self.figures.replica_ohm[index]
        shift = self._divider(replica, self.rref_ohm) - self._divider(replica, REFERENCE_OHM)
        return self.figures.sense_v[index] + shift

    def decide(self, code):
        return 1 if self.sense_v(code) + self.figures.offset_v < 0 else 0


class DcdModel:
    """dcd_detector's comparator and the corrector as the logic sees them.

    decide(chop, code) is the comparator's output for chopper phase 0 or 1 and signed dcc
    code -32 to 31. In phase 0 a 1 means the corrected duty reads above 50%, in phase 1
    below. detector_offset_v, when given, replaces the comparator's measured offset (volts at
    the filter, the part that both phases share).
    """

    def __init__(self, figures, input_duty_pct=50.0, detector_offset_v=None):
        self.figures = figures
        self.input_duty_pct = input_duty_pct
        shared = figures.comparator_offset_v if detector_offset_v is None else detector_offset_v
        centre = (figures.trip_v[0] + figures.trip_v[1]) / 2
        half = shared / figures.ratio
        self.trip_v = [centre - half, centre + half]

    def duty_pct(self, code):
        if code not in DCC_CODES:
            raise ValueError(f"dcc code {code} is outside -32 to 31")
        figures = self.figures
        error = self.input_duty_pct - 50.0
        return (figures.duty_at_zero_pct + figures.input_gain * error + figures.pct_per_code * code
                + figures.cross_pct * error * code)

    def difference_v(self, code):
        figures = self.figures
        return (figures.clock_offset_v + figures.gain_v_per_pct * (self.duty_pct(code) - 50.0)
                + figures.code_v * code)

    def decide(self, chop, code):
        if chop not in (0, 1):
            raise ValueError(f"chop must be 0 or 1, got {chop}")
        above = self.difference_v(code) > self.trip_v[chop]
        return 1 if above == self.figures.rising[chop] else 0


# transistor runs

def bench_inputs(bench):
    """Corner header, cell netlist and run folder that signoff hands a command bench."""
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise SystemExit(f"{bench}: SIGNOFF_HEADER and SIGNOFF_NETLIST must name the corner header and the cells")
    return header, netlist, Path(os.environ.get("SIGNOFF_DIR", "."))


def child_cpu_s(start):
    """CPU seconds of the child processes since the usage record start."""
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    return used.ru_utime - start.ru_utime + used.ru_stime - start.ru_stime


def kit_spiceinit(folder):
    """A start-up file for a run outside signoff, with the kit's OSDI models and one thread."""
    osdi = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck"]
    lines += [f"osdi {path}" for path in sorted(osdi.glob("*.osdi"))]
    (Path(folder) / ".spiceinit").write_text("\n".join(lines) + "\n")


def run_ngspice(folder, name, text):
    """Run one deck in batch mode; return its log and the CPU seconds it took."""
    folder = Path(folder)
    if "SPICE_USERINIT_DIR" not in os.environ and not (folder / ".spiceinit").exists():
        kit_spiceinit(folder)
    (folder / f"{name}.sp").write_text(text)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    result = subprocess.run(["ngspice", "-b", f"{name}.sp", "-o", f"{name}.log"], cwd=folder,
                            stdout=subprocess.DEVNULL, stderr=subprocess.STDOUT)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    log = (folder / f"{name}.log").read_text(errors="replace") if (folder / f"{name}.log").exists() else ""
    if result.returncode != 0 or re.search(r"^\s*Error", log, flags=re.MULTILINE) or "aborted" in log:
        raise CharacterisationError(f"ngspice failed on {folder / name}.sp (exit {result.returncode}); see {name}.log")
    return log, cpu


def _pulse(name, plus, low, high, delay, edge_2080, period, duty):
    full = edge_2080 / 0.6
    width = duty * period - full
    return f"{name} {plus} 0 PULSE({low} {high} {delay - full / 2:.6e} {full:.6e} {full:.6e} {width:.6e} {period:.6e})"


def _bench_bias():
    return ["Ibias vcc bias 100u",
            "XMbias bias bias 0 0 sg13_hv_nmos w=16u l=1u ng=2 as=2.72p ad=2.72p ps=17.4u pd=17.4u"]


def _code_level(code, bit):
    return "{vdd}" if code >> bit & 1 else "0"


def header_value(header, name):
    """A supply the corner header sets with .param, the last setting."""
    text = Path(header).read_text()
    found = re.findall(rf"^\s*\.param\s+{name}\s*=\s*([-+0-9.eE]+)\s*$", text, flags=re.MULTILINE | re.IGNORECASE)
    if not found:
        raise CharacterisationError(f"{header} sets no {name}")
    return float(found[-1])


def zcal_op_deck(header, netlist):
    """zcal with 500 ohm at rref, an operating point at every code."""
    vdd = header_value(header, "vdd")
    lines = ["* zcal operating points", f".include {header}", f".include {netlist}",
             "Vcc vcc 0 {vcc}", "Vdd vdd 0 {vdd}", *_bench_bias()]
    for name in ("c3", "c2", "c1", "c0", "e1", "e0"):
        lines += [f"V{name} {name}_src 0 0", f"R{name} {name}_src {name} 100"]
    lines += ["Vstrobe strobe_src 0 0", "Rstrobe strobe_src strobe 100",
              f"Rref rref 0 {REFERENCE_OHM:g}", "Xpad rref vcc 0 pad_esd",
              "Xdut rref c3 c2 c1 c0 e1 e0 strobe out valid bias vcc vdd 0 zcal",
              "Cout out 0 10f", "Cvalid valid 0 10f", ".control"]
    for code in ZCAL_CODES:
        trim = min(max(code, 0), 15)
        sets = [f"alter v{name} dc = {vdd if trim >> bit & 1 else 0}"
                for name, bit in (("c3", 3), ("c2", 2), ("c1", 1), ("c0", 0))]
        sets += [f"alter ve1 dc = {vdd if code == 16 else 0}", f"alter ve0 dc = {vdd if code == -1 else 0}"]
        tag = f"m{-code}" if code < 0 else str(code)
        lines += sets + ["op",
                         f"let sense_{tag} = v(xdut.sense) - v(xdut.ref)",
                         f"let rep_{tag} = v(xdut.rep)",
                         f"let pin_{tag} = v(rref)",
                         f"print sense_{tag} rep_{tag} pin_{tag}"]
    lines += ["let vcc_level = v(vcc)", "print vcc_level", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def bisection_control(source, centre, span, level, out, vdd, steps=7, rising=None):
    """Control lines that bisect a DC source for the comparator's trip.

    Each step runs its own operating point and one strobe, then prints the comparator
    input and the decision held after the strobe. Set rising when the output rises with
    the source, or leave it None to strobe the low end first and take the sense from it.
    """
    # start off centre, so that a perfectly matched latch is never strobed at exact balance
    shift = span / 2 ** (steps + 2)
    low, high = centre - span / 2 + shift, centre + span / 2 + shift

    def strobe(tag, value):
        return [f"  alter {source} dc = {value}",
                f"  tran 5p {TRIP_STOP:.3e}",
                f"  let probe = {level}",
                f"  meas tran level find probe at={STROBE_AT:.3e}",
                f"  meas tran decided max v(valid) from={STROBE_AT:.3e} to={TRIP_STOP - 0.1e-9:.3e}",
                f"  meas tran held find {out} at={TRIP_STOP - 0.02e-9:.3e}",
                f"  echo trip_step {tag} $&level $&held $&decided"]

    # create every vector before the first analysis, so that it lives in the const plot
    lines = [f"let low = {low:.6e}", f"let high = {high:.6e}", "let step = 0", "let middle = 0",
             "let rising = 1"]
    if rising is None:
        lines += [line.strip() for line in strobe("end", "$&low")]
        lines += [f"if held > {vdd / 2:.4f}", "  let rising = 0", "end"]
    else:
        lines += [f"let rising = {1 if rising else 0}"]
    lines += [f"while step < {steps}", "  let middle = (low + high) / 2"]
    lines += strobe("$&step", "$&middle")
    lines += [f"  if held > {vdd / 2:.4f}",
              "    if rising > 0.5",
              "      let high = middle",
              "    else",
              "      let low = middle",
              "    end",
              "  else",
              "    if rising > 0.5",
              "      let low = middle",
              "    else",
              "      let high = middle",
              "    end",
              "  end",
              "  let step = step + 1",
              "end"]
    return lines


def read_trip_steps(text, vdd):
    """(level, decision) of every decided bisection step sorted by level, and the undecided levels.

    A step whose latch had not decided while strobe was high, or whose held output sits
    between the rails, was strobed inside the latch's metastable window about its trip.
    """
    steps = re.findall(r"^trip_step\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)", text, flags=re.MULTILINE)
    if not steps:
        raise CharacterisationError("ngspice printed no comparator steps")
    points, undecided = [], []
    for step, level, held, decided in steps:
        try:
            level, held, decided = float(level), float(held), float(decided)
        except ValueError:
            raise CharacterisationError(f"unreadable comparator step {step}: {level} {held} {decided}") from None
        if decided < 0.8 * vdd or 0.2 * vdd < held < 0.8 * vdd:
            undecided.append(level)
        else:
            points.append((level, 1 if held > vdd / 2 else 0))
    return sorted(points), undecided


def trip_from_steps(points, undecided):
    """The trip level from bisection steps: the undecided level if a step met one, else the bracket's middle.

    Decided steps must read one way below the trip and the other way above it.
    """
    if not undecided:
        return trip_level([level for level, _ in points], [decision for _, decision in points])
    trip = float(np.median(undecided))
    below = {decision for level, decision in points if level < trip}
    above = {decision for level, decision in points if level > trip}
    if len(below) > 1 or len(above) > 1 or (below and below == above):
        raise ValueError(f"the decided steps do not change sign at the undecided level {trip:g}")
    return trip


def rises_through(points, trip):
    """Whether decisions go from 0 to 1 as the level rises through the trip, by a vote of the decided steps.

    The steps of a bisection can all land on one side of the trip when the latch stays
    undecided close to it, so the lowest step alone cannot tell the sense.
    """
    rising = sum(1 for level, decision in points if (level > trip) == (decision == 1))
    if not points or 2 * rising == len(points):
        raise ValueError("the decided steps do not tell which way the comparator turns")
    return 2 * rising > len(points)


def zcal_strobe_deck(header, netlist, code, centre, span):
    """zcal at one code, its comparator bisected by a DC current into rref."""
    vdd = header_value(header, "vdd")
    lines = ["* zcal comparator trip", f".include {header}", f".include {netlist}",
             "Vcc vcc 0 {vcc}", "Vdd vdd 0 {vdd}", *_bench_bias()]
    trim = min(max(code, 0), 15)
    for name, bit in (("c3", 3), ("c2", 2), ("c1", 1), ("c0", 0)):
        lines += [f"V{name} {name}_src 0 {_code_level(trim, bit)}", f"R{name} {name}_src {name} 100"]
    lines += [f"Ve1 e1_src 0 {'{vdd}' if code == 16 else 0}", "Re1 e1_src e1 100",
              f"Ve0 e0_src 0 {'{vdd}' if code == -1 else 0}", "Re0 e0_src e0 100"]
    lines += [_pulse("Vstrobe", "strobe_src", 0, "{vdd}", STROBE_AT, STROBE_EDGE, 2 * TRIP_STOP, 0.25),
              "Rstrobe strobe_src strobe 100",
              f"Rref rref 0 {REFERENCE_OHM:g}", "Xpad rref vcc 0 pad_esd", "Iset 0 rref 0",
              "Xdut rref c3 c2 c1 c0 e1 e0 strobe out valid bias vcc vdd 0 zcal",
              "Cout out 0 10f", "Cvalid valid 0 10f", ".control"]
    lines += bisection_control("iset", centre, span, "v(xdut.sense) - v(xdut.ref)", "v(out)", vdd, steps=6, rising=False)
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def characterise_zcal(header, netlist, folder):
    """zcal at the header's corner: comparator input at every code, then its trip point."""
    folder = Path(folder)
    corner = os.environ.get("SIGNOFF_CORNER", "unnamed")
    log, cpu = run_ngspice(folder, "zcal_op", zcal_op_deck(header, netlist))
    tags = [f"m{-code}" if code < 0 else str(code) for code in ZCAL_CODES]
    names = [f"{kind}_{tag}" for tag in tags for kind in ("sense", "rep", "pin")] + ["vcc_level"]
    values = read_values(log, names)
    vcc = values["vcc_level"]
    sense = [values[f"sense_{tag}"] for tag in tags]
    replica, series = [], []
    for tag in tags:
        current = values[f"pin_{tag}"] / REFERENCE_OHM
        if current <= 0:
            raise CharacterisationError(f"no current in the reference at code {tag}")
        replica.append((vcc - values[f"rep_{tag}"]) / current)
        series.append((values[f"rep_{tag}"] - values[f"pin_{tag}"]) / current)
    print(f"zcal: {corner}: comparator input {sense[1] * 1e3:.2f} mV at code 0, "
          f"{sense[16] * 1e3:.2f} mV at code 15", flush=True)

    # bisect the comparator at the code nearest its trip, moving rref by a current
    nearest = min(range(16), key=lambda code: abs(sense[code + 1]))
    sensitivity = 184.0    # ohm: about 460 ohm at rref over the sum network's 2.5
    vdd = header_value(header, "vdd")
    log, more = run_ngspice(folder, "zcal_trip", zcal_strobe_deck(
        header, netlist, nearest, -sense[nearest + 1] / sensitivity, 16e-3 / sensitivity))
    cpu += more
    points, undecided = read_trip_steps(log, vdd)
    try:
        trip = trip_from_steps(points, undecided)
    except ValueError as error:
        raise CharacterisationError(f"zcal comparator at code {nearest}: {error}") from None
    offset = -trip
    print(f"zcal: comparator offset {offset * 1e3:.3f} mV (strobed at code {nearest})", flush=True)
    return ZcalFigures(corner=corner, vcc_v=vcc, sense_v=sense, replica_ohm=replica,
                       series_ohm=float(np.median(series)), offset_v=offset,
                       simulated_ns=6 * TRIP_STOP * 1e9, cpu_s=cpu)



# input duty, dcc code and settling time of each segment of the clock run
# The code only ever steps up, because the corrector took about 0.8 ns to settle after a
# step down and 0.4 ns after a step up.
DCD_SEGMENTS = [(45.0, -16, 0.4e-9), (55.0, -16, 0.2e-9), (55.0, 16, 0.4e-9), (45.0, 16, 0.2e-9)]
WINDOW = 0.8e-9


def segment_starts(segments=DCD_SEGMENTS):
    starts, time = [], 0.0
    for *_, settle in segments:
        starts.append(time)
        time += settle + WINDOW
    return starts + [time]


def segment_windows(segments=DCD_SEGMENTS):
    """Whole ck5g periods at the end of every segment of the clock run."""
    starts = segment_starts(segments)
    return [(starts[index] + settle, starts[index + 1]) for index, (*_, settle) in enumerate(segments)]


def clock_pwl(high, low, middle, segments=DCD_SEGMENTS, period=CK5G_PERIOD, edge_2080=CK5G_EDGE):
    """A PWL clock line whose duty follows each segment, rising at the start of every period.

    It starts half-way, because from a parked clock the operating point failed at fast_cold.
    """
    full = edge_2080 / 0.6
    starts = segment_starts(segments)
    points = [(0.0, middle)]
    for index, (duty_in, *_) in enumerate(segments):
        for cycle in range(int(round((starts[index + 1] - starts[index]) / period))):
            start = starts[index] + cycle * period + full
            fall = start + duty_in / 100 * period
            points += [(start - full / 2, low), (start + full / 2, high), (fall - full / 2, high), (fall + full / 2, low)]
    return "PWL(" + " ".join(f"{time:.6e} {level}" for time, level in points) + ")"


def code_pwl(bit, vdd, segments=DCD_SEGMENTS):
    levels = [vdd if (code & 0x3F) >> bit & 1 else 0.0 for _, code, _ in segments]
    starts = segment_starts(segments)
    points = [f"0 {levels[0]:g}"]
    for index in range(1, len(levels)):
        points += [f"{starts[index]:.4e} {levels[index - 1]:g}", f"{starts[index] + 50e-12:.4e} {levels[index]:g}"]
    return "PWL(" + " ".join(points) + ")"


def without_self_heating(netlist, folder):
    """A copy of the cells with every npn13G2's self-heating off, for the clock run.

    From an operating point with the clock parked, the HBTs' thermal state drifts
    for far longer than the run, and the duty at the final stage crept by 0.1% per ns.
    """
    text = Path(netlist).read_text()
    lines = [line + " selft=0" if re.match(r"(?i)^x\S*\s.*\bnpn13g2\b", line) else line
             for line in text.split("\n")]
    path = Path(folder) / "cells_no_self_heating.spice"
    path.write_text("\n".join(lines))
    return path


def dcd_clock_deck(header, netlist, segments=DCD_SEGMENTS, shunt_ohm=1e12):
    """The 5 GHz path as in the lane (dcc, buffer, final stage and detector), in segments, in chop 0 then chop 1."""
    vdd = header_value(header, "vdd")
    stop = segment_starts(segments)[-1]
    lines = ["* 5 GHz clock at the detector", f".include {header}", f".include {netlist}",
             f".include {ROOT / 'lane/clocks.sp'}", f".include {ROOT / 'lane/final_stage.sp'}",
             "Vcc vcc 0 {vcc}", "Vdd vdd 0 {vdd}", *_bench_bias()]

    # ck5g at CML data levels through 50 ohm, the other clocks and the data parked
    lines += [f"Vck5gp ck5g_srcp 0 {clock_pwl('{vcc}', '{vcc-0.25}', '{vcc-0.125}', segments)}",
              f"Vck5gn ck5g_srcn 0 {clock_pwl('{vcc-0.25}', '{vcc}', '{vcc-0.125}', segments)}",
              "Rck5gp ck5g_srcp ck5gp 50", "Rck5gn ck5g_srcn ck5gn 50"]
    for clock in ("ck2g5", "ck1g25", "even", "odd"):
        lines += [f"V{clock}p {clock}_srcp 0 {{vcc}}", f"R{clock}p {clock}_srcp {clock}p 50",
                  f"V{clock}n {clock}_srcn 0 {{vcc-0.25}}", f"R{clock}n {clock}_srcn {clock}n 50"]
    for bit in range(6):
        lines += [f"Vcode{bit} code{bit}_src 0 {code_pwl(bit, vdd, segments)}", f"Rcode{bit} code{bit}_src code{bit} 100"]
    lines += ["Vchop chop_src 0 0", "Rchop chop_src chop 100", "Vstrobe strobe_src 0 0", "Rstrobe strobe_src strobe 100"]

    lines += ["Xclocks ck5gp ck5gn ck2g5p ck2g5n ck1g25p ck1g25n code5 code4 code3 code2 code1 code0",
              "+ clk5p clk5n clk2p clk2n clk1p clk1n bias vcc vdd 0 clocks",
              "Xfinal evenp evenn oddp oddn clk5p clk5n prep pren mainp mainn postp postn bias bias vcc 0 final_stage",
              "Xdet clk5p clk5n chop strobe out valid bias vcc vdd 0 dcd_detector",
              "Cout out 0 10f", "Cvalid valid 0 10f",
              # a shunt on every node lets the operating point converge at fast_cold
              f".options rshunt={shunt_ohm:g}",
              ".save v(clk5p) v(clk5n) v(xdet.lp) v(xdet.ln) v(xdet.ap) v(xdet.an)",
              ".control", "op", "let ratio_p = v(xdet.ap) / v(xdet.lp)", "let ratio_n = v(xdet.an) / v(xdet.ln)",
              "print ratio_p ratio_n", f"tran 5p {stop + 20e-12:.4e}", "set filetype=binary", "write dcd_clock.raw",
              # repeat in chop 1, for a chopper that sits ahead of the limiter's outputs
              f"alter vchop dc = {vdd}", f"tran 5p {stop + 20e-12:.4e}", "write dcd_clock_chop1.raw",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def dcd_comparator_deck(header, netlist, level, span):
    """The detector on DC clock levels, its comparator bisected by the p line in each chopper phase."""
    vdd = header_value(header, "vdd")
    lines = ["* dcd_detector comparator trip", f".include {header}", f".include {netlist}",
             "Vcc vcc 0 {vcc}", "Vdd vdd 0 {vdd}", *_bench_bias(),
             f"Vckp ckp_src 0 {level:.6f}", "Rckp ckp_src ckp 50",
             f"Vckn ckn_src 0 {level:.6f}", "Rckn ckn_src ckn 50",
             "Vchop chop_src 0 0", "Rchop chop_src chop 100",
             _pulse("Vstrobe", "strobe_src", 0, "{vdd}", STROBE_AT, STROBE_EDGE, 2 * TRIP_STOP, 0.25),
             "Rstrobe strobe_src strobe 100",
             "Xdet ckp ckn chop strobe out valid bias vcc vdd 0 dcd_detector",
             "Cout out 0 10f", "Cvalid valid 0 10f", ".control"]
    for chop in (0, 1):
        lines += [f"alter vchop dc = {vdd if chop else 0}"]
        steps = bisection_control("vckp", level, span, "v(xdet.lp) - v(xdet.ln)", "v(out)", vdd, steps=8)
        lines += [line.replace("trip_step", f"trip_step{chop}") for line in steps]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def characterise_dcd(header, netlist, folder):
    """dcd_detector and the dcc at the header's corner: gain, trips and duty per code."""
    from saptx import raw

    folder = Path(folder)
    corner = os.environ.get("SIGNOFF_CORNER", "unnamed")
    stop = segment_starts()[-1]
    cells = without_self_heating(netlist, folder)
    # With the corrector's code buffers sized up, the operating point at fast_cold
    # needs 1 Gohm shunts (a few nA, alike on both sides of the detector).
    try:
        log, cpu = run_ngspice(folder, "dcd_clock", dcd_clock_deck(header, cells))
    except CharacterisationError as error:
        print(f"dcd: {error}; repeating with 1 Gohm shunts", flush=True)
        log, cpu = run_ngspice(folder, "dcd_clock", dcd_clock_deck(header, cells, shunt_ohm=1e9))
    simulated = 2 * stop
    values = read_values(log, ["ratio_p", "ratio_n"])
    differences, corrector, levels = [], [], []
    for chop, name in ((0, "dcd_clock.raw"), (1, "dcd_clock_chop1.raw")):
        plot = raw.read_raw(folder / name)
        time, positive, negative = plot.time, plot["v(clk5p)"], plot["v(clk5n)"]
        limited = plot["v(xdet.lp)"] - plot["v(xdet.ln)"]
        differences.append([])
        for (duty_in, code, _), (start, end) in zip(DCD_SEGMENTS, segment_windows()):
            duty = duty_pct(time, positive - negative, start, end)
            difference = window_mean(time, limited, start, end)
            differences[chop].append((duty, code, difference))
            if chop == 0:
                corrector.append((duty_in, code, duty))
                levels.append(window_mean(time, (positive + negative) / 2, start, end))
            print(f"dcd: {corner}: chop {chop}, {duty_in:g}% in, code {code:+d}: {duty:.3f}% at the final stage, "
                  f"{difference * 1e3:.3f} mV from the limiter", flush=True)
    ratios = [values["ratio_p"], values["ratio_n"]]
    clock_offset, gain, code_v = fit_clock(differences[0])
    chop1_offset, chop1_gain, chop1_code_v = fit_clock(differences[1])
    centre, input_gain, per_code, cross = fit_corrector(corrector)
    if gain <= 0:
        raise CharacterisationError(f"the clock's mean difference fell with duty ({gain * 1e3:.3f} mV per %)")
    if per_code <= 0:
        raise CharacterisationError(f"the corrector's step came out at {per_code:.4f}% per code")

    # bisect the comparator in each phase about the clock's own common level
    vdd = header_value(header, "vdd")
    level = float(np.mean(levels))
    log, more = run_ngspice(folder, "dcd_trip", dcd_comparator_deck(header, netlist, level, 48e-3))
    cpu, simulated = cpu + more, simulated + 18 * TRIP_STOP
    trips, rising = [], []
    for chop in (0, 1):
        points, undecided = read_trip_steps(log.replace(f"trip_step{chop} ", "trip_step "), vdd)
        try:
            trip = trip_from_steps(points, undecided)
            trips.append(trip)
            rising.append(rises_through(points, trip))
        except ValueError as error:
            raise CharacterisationError(f"dcd_detector comparator in chop {chop}: {error}") from None

    # express the chop 1 trip in the chop 0 difference, through the chop 1 clock run
    swing = chop1_gain / gain
    if abs(swing) < 0.2:
        raise CharacterisationError(f"the limiter's reading per % duty in chop 1 is {swing:.3f} of that in chop 0")
    trips[1] = clock_offset + (trips[1] - chop1_offset) / swing
    if swing < 0:
        rising[1] = not rising[1]
    print(f"dcd: chop 1 clock {chop1_gain * 1e3:.3f} mV per % and {chop1_code_v * 1e3:.3f} mV per code "
          f"({swing:.3f} and {chop1_code_v / code_v if code_v else math.nan:.3f} of chop 0), "
          f"offset {chop1_offset * 1e3:.3f} mV", flush=True)
    if rising != [True, False]:
        print(f"dcd: the comparator's sense in chop 0 and 1 is {rising}, where a working chopper gives "
              f"[True, False]", flush=True)
    figures = DcdFigures(corner=corner, gain_v_per_pct=gain, clock_offset_v=clock_offset, code_v=code_v,
                         trip_v=trips, ratio=float(np.mean(ratios)), duty_at_zero_pct=centre,
                         input_gain=input_gain, pct_per_code=per_code, cross_pct=cross, rising=rising,
                         simulated_ns=simulated * 1e9, cpu_s=cpu)
    print(f"dcd: clock {gain * 1e3:.3f} mV per % ({gain * figures.ratio * 1e3:.3f} at the filter), "
          f"trips {trips[0] * 1e3:.3f} and {trips[1] * 1e3:.3f} mV, comparator "
          f"{figures.comparator_offset_v * 1e3:.3f} mV; dcc {per_code:.4f}% per code, {centre:.3f}% at code 0 "
          f"for 50% in, {input_gain:.3f} of the input's error", flush=True)
    return figures


def corner_codes(header, netlist, folder):
    """Characterise zcal and dcd_detector at the corner and let the logic find both codes on their models.

    The duty loop sees the bench's 50% clock. Returns the trim and dcc codes with the figures.
    """
    from saptx import logic

    zcal = characterise_zcal(header, netlist, folder)
    dcd = characterise_dcd(header, netlist, folder)
    duty = DcdModel(dcd, input_duty_pct=50.0)
    result = logic.run_loops(ZcalModel(zcal).decide, duty.decide)
    if not result.ready:
        raise CharacterisationError(f"the logic ended in state {result.state} on the loop models")
    print(f"loops: trim code {result.trim_code}, dcc code {result.dcc_code:+d} "
          f"({duty.duty_pct(result.dcc_code):.3f}% at the final stage)", flush=True)
    return {"trim_code": result.trim_code, "dcc_code": result.dcc_code, "zcal": zcal, "dcd": dcd,
            "duty_pct": duty.duty_pct(result.dcc_code), "loop": result}
