"""Tap pulse responses on transistors"""

import os
import re
import resource
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from saptx import output_path

ROOT = Path(__file__).resolve().parent.parent

UI = 100e-12
CLOCK_PERIOD = 2 * UI
STEP = 1e-12
BANKS = ("pre", "main", "post")
# bits of the even stream (the serial stream's even bits) and of the odd stream
PARITIES = ("even", "odd")

# every pre and post segment on, so each bank's pulse is read at its largest
MEASURE_SEGMENTS = {"pre": 3, "main": 7, "post": 6}

# launch times: one bit per bank and parity, far enough apart that their tails do not overlap
FIRST_LAUNCH = 10 * CLOCK_PERIOD
SPACING = 92 * CLOCK_PERIOD
LEAD = 4 * UI
TAIL_LIMIT = 1e-3
TAIL_MIN_UI = 150


# the final mux's nominal '0' levels, on which the bank run replays the final stage run's pulses
NOMINAL_LEVELS = {"p": "{vcc-0.205}", "n": "{vcc}"}
# largest distance of the replayed polyline from the final stage run's samples, 0.25% of a bit's step
REPLAY_TOLERANCE = 1e-3

# the final mux's own load, through which the replay drives each predriver input
# The bias block's operating point in the bank run depends on how the inputs are driven. With an
# ideal source on each input it failed in the bandgap at slow_hot, or put 34 mA through the pads at
# slow_cold and fast_cold, and through the mux's load it held at every corner.
MUX_LOAD = "rppd w=4u l=1.85u b=0"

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

    banks holds an even bit's pulses and odd an odd bit's; with odd None, one
    set serves both. Sample 0 of every bank lies `lead` seconds before that
    bit's reference instant. The pre bank's pulse is one UI early and the post
    bank's one UI late, and both carry their bank's inversion.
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
    odd: dict = None
    dcc_code: int = 0
    duty_pct: float = float("nan")

    def __post_init__(self):
        lengths = set()
        for parity, banks in (("even", self.banks), ("odd", self.odd)):
            if banks is None and parity == "odd":
                continue
            if set(banks) != set(BANKS):
                raise PulseError(f"pulses need the banks {BANKS}, got {sorted(banks)}")
            for name, values in banks.items():
                values = np.asarray(values, dtype=float)
                if values.ndim != 1 or len(values) < 8 or not np.all(np.isfinite(values)):
                    raise PulseError(f"the {parity} {name} bank's pulse is not a finite 1-D array of samples")
                banks[name] = values
                lengths.add(len(values))
        if len(lengths) != 1:
            raise PulseError(f"the bank pulses differ in length: {sorted(lengths)}")
        if not 0 < self.step <= self.unit_interval / 8:
            raise PulseError(f"a step of {self.step!r} s cannot sample a {self.unit_interval!r} s UI")

    @property
    def time(self):
        return np.arange(len(self.banks["main"])) * self.step - self.lead

    @property
    def span_ui(self):
        return len(self.banks["main"]) * self.step / self.unit_interval

    def save(self, path):
        odd = self.odd if self.odd is not None else {}
        np.savez(path, channel=self.channel, step=self.step, unit_interval=self.unit_interval, lead=self.lead,
                 corner=self.corner, trim_code=self.trim_code, cpu_seconds=self.cpu_seconds,
                 simulated_s=self.simulated_s, dcc_code=self.dcc_code, duty_pct=self.duty_pct,
                 **{f"bank_{name}": self.banks[name] for name in BANKS},
                 **{f"odd_{name}": values for name, values in odd.items()})

    @classmethod
    def load(cls, path):
        with np.load(path) as data:
            odd = {name: data[f"odd_{name}"] for name in BANKS} if f"odd_{BANKS[0]}" in data else None
            return cls(channel=str(data["channel"]), step=float(data["step"]),
                       unit_interval=float(data["unit_interval"]), lead=float(data["lead"]),
                       banks={name: data[f"bank_{name}"] for name in BANKS}, corner=str(data["corner"]),
                       trim_code=int(data["trim_code"]), cpu_seconds=float(data["cpu_seconds"]),
                       simulated_s=float(data["simulated_s"]), odd=odd, dcc_code=int(data["dcc_code"]),
                       duty_pct=float(data["duty_pct"]))


def launches():
    """The instant at which each bank's mux output replays its bit of each parity: {(bank, parity): time}."""
    order = [(bank, parity) for bank in BANKS for parity in PARITIES]
    return {key: FIRST_LAUNCH + index * SPACING for index, key in enumerate(order)}


def stop_time():
    return FIRST_LAUNCH + len(BANKS) * len(PARITIES) * SPACING


def corners(time, values, tolerance):
    """Indices of a polyline through the samples that stays within tolerance of every one, ends included.

    Each corner of a PWL source is a breakpoint at which ngspice restarts its
    step small, so the replay keeps only the corners that its shape needs.
    """
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.shape != values.shape or len(time) < 2 or not np.all(np.isfinite(values)):
        raise PulseError("a polyline needs matching finite time and value arrays of two points or more")
    kept, start = [0], 0
    while start < len(time) - 1:
        # extend the segment from start as far as every sample on it stays within the tolerance
        end = start + 1
        while end + 1 < len(time):
            trial = end + 1
            line = np.interp(time[start:trial + 1], time[[start, trial]], values[[start, trial]])
            if np.max(np.abs(line - values[start:trial + 1])) > tolerance:
                break
            end = trial
        kept.append(end)
        start = end
    return kept


def mux_replay(bank, found, stop):
    """One tap's final mux output as the final stage run gave it: its '0' levels with each parity's pulse at its launch.

    Each side's change from '0' rides on the mux's nominal '0' level, 205 mV
    below vcc or at vcc, as a polyline within REPLAY_TOLERANCE of the run's
    samples, and drives the predriver through the mux's own rppd load and
    output wire. The run's own '0' levels lie within a few mV of the nominal
    ones. The change is a pwl() of time in a B source, which sets no
    breakpoints, so the step follows the circuit.
    """
    offsets = WINDOW[0] + np.arange(found.wave("even", bank).shape[1]) * found.step
    lines = []
    for index, side in enumerate("pn"):
        points = [(0.0, 0.0)]
        for parity in PARITIES:
            launch = launches()[bank, parity]
            change = found.wave(parity, bank)[index]
            kept = corners(offsets, change, REPLAY_TOLERANCE)
            points += [(launch + offsets[at], change[at]) for at in kept]
        points.append((stop, 0.0))
        pairs = [f"{time:.6e},{value:.6e}" for time, value in points]
        rows = [", ".join(pairs[start:start + 6]) for start in range(0, len(pairs), 6)]
        name = f"{bank}{side}"
        lines += [f"B{name} {name}_src 0 V = {NOMINAL_LEVELS[side]} + pwl(time,\n+ " + ",\n+ ".join(rows) + ")",
                  f"XR{name} {name}_src {name} 0 {MUX_LOAD}", f"Cw_stage_{name} {name} 0 8f"]
    return lines


def window_starts(stop):
    """A source with a corner one UI before each replay window, so that the step restarts small there.

    The B sources set no breakpoints, and a step that had grown to 200 ps in
    a tail could pass over the start of the next bit.
    """
    starts = sorted(launch + WINDOW[0] - UI for launch in launches().values())
    points = " ".join(f"{time:.6e} {index % 2}" for index, time in enumerate(starts, 1))
    return [f"Vwindows windows 0 PWL(0 0 {points} {stop:.6e} {len(starts) % 2})", "Rwindows windows 0 1k"]


# final stage run: the real final stage and its clocks at the lane's codes
# The clock inputs sit at their crossing for the operating point, so every CML pair in the clock path
# starts from its running share of current and heat. From the parked side, clk5's duty drifted by 1.6%
# over 20 ns at slow_hot as the HBTs warmed, and the runs to reach the settled duty cost 100 to 800 CPU s.
MUX_CLOCK_START = 0.5e-9
CK5G_EDGE = 25e-12

# test bits 2.7 ns after the clock starts; at slow_hot clk5's duty stays within 0.1% from 1 ns on
EVEN_PAIR = 13
ODD_PAIR = EVEN_PAIR + 5

# an even number of UI before the even test bit, so the all-zero windows lie at the same clock
# phase as the test bits' and before either
ZERO_SHIFT = 14 * UI

# kept around each test bit: the pre tap's copy one UI early, the post tap's one UI late, and the
# latches' and muxes' settling after them
WINDOW = (-5 * UI, 7 * UI)
MUX_STEP = 2e-12
# settings of the final stage run, tried in turn: maximum step and options
# With the clock inputs at their crossing, the operating point failed at slow_cold in the dcc and at
# fast_cold in a retiming latch until every node had a 1e12 ohm shunt. At slow_hot the first settings
# stopped 3.6 ns in with 'Timestep too small' in the dcc, and trtol=1 ran through in 81 CPU s.
MUX_TRIES = ((10e-12, "method=gear reltol=1e-3 abstol=1e-12 vntol=1e-6 rshunt=1e12"),
             (10e-12, "method=gear reltol=1e-3 abstol=1e-12 vntol=1e-6 trtol=1 rshunt=1e12"),
             (2e-12, "method=gear reltol=1e-4 abstol=1e-12 vntol=1e-7 rshunt=1e12"))
MUX_STOP = MUX_CLOCK_START + output_path.DATA_OFFSET + (2 * ODD_PAIR + 12) * UI


def stream_pair_edge(pair):
    """Start of one 5 Gb/s stream bit, as far after a rising crossing of ck5g as in the output-path bench."""
    return MUX_CLOCK_START + output_path.DATA_OFFSET + 2 * pair * UI


def stream(name, pair):
    """One stream as the 4:2 mux drives it, through its own rppd load: zeros with a single '1' at the pair.

    Swing and edge are the output-path bench's.
    """
    start = stream_pair_edge(pair)
    swing, edge = output_path.STREAM_SWING, output_path.DATA_EDGE
    lines = []
    for side, levels in (("p", (f"{{vcc-{swing}}}", "{vcc}")), ("n", ("{vcc}", f"{{vcc-{swing}}}"))):
        points = [(0, 0), (start, 0), (start + edge, 1), (start + 2 * UI, 1), (start + 2 * UI + edge, 0)]
        text = " ".join(f"{time:.6e} {levels[high]}" for time, high in points)
        lines += [f"V{name}{side} {name}_src{side} 0 PWL({text})",
                  f"XR{name}{side} {name}_src{side} {name}{side} 0 rppd w=2u l=1.95u b=0",
                  f"C{name}{side} {name}{side} 0 15f"]
    return lines


def dcc_ports(dcc_code):
    """dcc5 to dcc0 at logic levels for a code from -32 to 31, in two's complement as the logic drives them."""
    if isinstance(dcc_code, bool) or not isinstance(dcc_code, (int, np.integer)) or not -32 <= dcc_code <= 31:
        raise PulseError(f"dcc code {dcc_code!r} is outside -32 to 31")
    code = int(dcc_code) & 0x3F
    return ["vdd" if code >> bit & 1 else "0" for bit in range(5, -1, -1)]


def clock_section(dcc_code):
    """The lane top's clocks, duty detector and final stage, with the detector's output wires, at the dcc code."""
    levels = {"vss": "0", **dict(zip([f"dcc{bit}" for bit in range(5, -1, -1)], dcc_ports(dcc_code)))}
    blocks = re.compile(r"(?i)^(xclocks|xdcd|xfinal)\s")
    lines = lane_top_lines()
    chosen = [line for line in lines if blocks.match(line)]
    if len(chosen) != 3:
        raise PulseError(f"lane/lane_top.sp gave {len(chosen)} of the 3 clocks, detector and final stage instances")
    chosen += [line for line in lines if line[0] in "cC" and len(line.split()) > 1
               and line.split()[1] in ("dcd_out", "dcd_valid")]
    return [" ".join(levels.get(word, word) for word in line.split()) for line in chosen]


def mux_deck(header, netlist, trim_code, dcc_code, settings=MUX_TRIES[0]):
    """The final stage, its clocks and the detector's load as the lane top wires them, with the bank pulses' output.

    ck5g starts from its crossing. The even stream carries one '1' at
    EVEN_PAIR and the odd stream one at ODD_PAIR, and every tap mux's output
    is saved.
    """
    from saptx import lane

    if isinstance(trim_code, bool) or not isinstance(trim_code, (int, np.integer)) or not 0 <= trim_code <= 15:
        raise PulseError(f"trim code {trim_code!r} is outside 0 to 15")
    wave = lane.smooth_wave(CLOCK_PERIOD, CK5G_EDGE, MUX_CLOCK_START, balanced=True)
    lines = [f"* SAPTX final stage run, trim code {trim_code}, dcc code {dcc_code:+d}",
             f".include {header}", f".include {netlist}",
             *(f".include {ROOT / path}" for path in ("lane/clocks.sp", "lane/final_stage.sp", "lane/tx_output.sp")),
             "", "Vvcc vcc 0 {vcc}", "Vvdd vdd 0 {vdd}", "Ven en_src 0 {vdd}", "Ren en_src en 100",
             lane.bias_resistor("0"), ""]

    # ck5g at CML levels through 50 ohm, at its crossing until it starts, and the slower clocks parked
    lines += ["Vck5gp_dc ck5g_dcp 0 {vcc-0.25}", "Vck5gn_dc ck5g_dcn 0 {vcc}",
              f"Bck5gp ck5g_srcp ck5g_dcp V = 0.125*(1 + {wave})",
              f"Bck5gn ck5g_srcn ck5g_dcn V = -0.125*(1 + {wave})",
              "Rck5gp ck5g_srcp ck5gp 50", "Rck5gn ck5g_srcn ck5gn 50"]
    for clock in ("ck2g5", "ck1g25"):
        lines += [f"V{clock}p {clock}_srcp 0 {{vcc-0.25}}", f"R{clock}p {clock}_srcp {clock}p 50",
                  f"V{clock}n {clock}_srcn 0 {{vcc}}", f"R{clock}n {clock}_srcn {clock}n 50"]

    # the two streams, each with its single '1'
    lines += stream("even", EVEN_PAIR) + stream("odd", ODD_PAIR)

    # the lane top's clocks, detector and final stage, the detector's inputs parked
    lines += ["", "* from the lane top"] + clock_section(dcc_code)
    lines += ["Rpark_chop dcd_chop 0 100", "Rpark_strobe dcd_strobe 0 100"]

    # the bias, predrivers and output stage as in the bank run, into the far end's 100 ohm
    lines += ["* from the lane top"] + output_section(trim_code) + ["Rload txp txn 100", ""]
    saved = " ".join(f"v({bank}{side})" for bank in BANKS for side in "pn")
    max_step, options = settings
    lines += [f".options {options}",
              f".save {saved} v(clk5p) v(clk5n)",
              f".tran {MUX_STEP:.3e} {MUX_STOP:.6e} 0 {max_step:.3e}",
              ".control", "set filetype=binary", "run", "rusage all", "write pulses.raw", ".endc", ".end"]
    return "\n".join(lines) + "\n"


@dataclass
class MuxPulses:
    """Each tap mux's output for a lone '1' of each parity, with the all-zero output at the same clock phase removed.

    samples[parity][bank] is a (2, n) array of the p and n sides' change from
    their '0' levels, on a grid of `step` from WINDOW[0] after the bit's
    reference instant. The even bit's reference is the main mux's rising
    crossing, and the odd bit's lies a whole number of UI after it, so any
    skew between the two parities stays in their pulses. levels holds each
    tap's '0' levels (p, n).
    """
    step: float
    samples: dict
    levels: dict
    duty_pct: float = float("nan")
    dcc_code: int = 0

    def wave(self, parity, bank):
        return np.asarray(self.samples[parity][bank], dtype=float)


def duty_pct(time, clock, start, stop):
    """Share of the period that the differential clock spends above zero, over whole periods from start to stop."""
    from saptx import loops

    return loops.duty_pct(time, clock, start, stop)


def rising_crossing(time, volts, after, before):
    """First time after `after` and before `before` at which volts rises through zero, interpolated."""
    time = np.asarray(time, dtype=float)
    volts = np.asarray(volts, dtype=float)
    inside = np.nonzero((time >= after) & (time <= before))[0]
    for index in inside[:-1]:
        if volts[index] < 0 <= volts[index + 1]:
            return float(time[index] + (0 - volts[index]) / (volts[index + 1] - volts[index])
                         * (time[index + 1] - time[index]))
    raise PulseError(f"no rising crossing between {after * 1e9:.3f} and {before * 1e9:.3f} ns")


def mux_windows(time, vectors, stop=MUX_STOP):
    """Each tap mux's pulse for the even and the odd test bit from the final stage run.

    vectors maps 'v(mainp)' and the like to arrays on `time`.
    """
    time = np.asarray(time, dtype=float)
    if time.ndim != 1 or len(time) < 16 or np.any(np.diff(time) <= 0):
        raise PulseError("the final stage run's time is not a rising 1-D array")
    if time[-1] < stop * 0.999:
        raise PulseError(f"the final stage run ended at {time[-1] * 1e9:.2f} ns, before {stop * 1e9:.2f} ns")
    waves = {}
    for bank in BANKS:
        for side in "pn":
            name = f"v({bank}{side})"
            if name not in vectors:
                raise PulseError(f"the final stage run saved no {name}")
            values = np.asarray(vectors[name], dtype=float)
            if values.shape != time.shape or not np.all(np.isfinite(values)):
                raise PulseError(f"{name} is not a finite array matching the run's time")
            waves[bank, side] = values

    # the even bit's reference: the main mux's rising crossing after its stream bit starts
    start = stream_pair_edge(EVEN_PAIR)
    main = waves["main", "p"] - waves["main", "n"]
    references = {"even": rising_crossing(time, main, start, start + 8 * UI)}
    references["odd"] = references["even"] + 2 * (ODD_PAIR - EVEN_PAIR) * UI + UI
    offsets = WINDOW[0] + np.arange(int(round((WINDOW[1] - WINDOW[0]) / MUX_STEP)) + 1) * MUX_STEP
    samples, levels = {}, {}
    zeros = {"even": references["even"] - ZERO_SHIFT,
             "odd": references["odd"] - ZERO_SHIFT - 2 * (ODD_PAIR - EVEN_PAIR) * UI}
    for parity, reference in references.items():
        samples[parity] = {}
        for bank in BANKS:
            rows = []
            for side in "pn":
                here = np.interp(reference + offsets, time, waves[bank, side])
                zero = np.interp(zeros[parity] + offsets, time, waves[bank, side])
                rows.append(here - zero)
            samples[parity][bank] = np.array(rows)
    before = (time >= stream_pair_edge(EVEN_PAIR) - 2 * ZERO_SHIFT) & (time <= stream_pair_edge(EVEN_PAIR) - ZERO_SHIFT)
    for bank in BANKS:
        levels[bank] = tuple(float(np.mean(waves[bank, side][before])) for side in "pn")

    # each parity's main pulse must swing the main mux's output positive
    for parity in PARITIES:
        swing = samples[parity]["main"][0] - samples[parity]["main"][1]
        if np.max(swing) <= 0.05:
            raise PulseError(f"the main mux's {parity} pulse reaches only {np.max(swing) * 1e3:.1f} mV")
    return MuxPulses(step=MUX_STEP, samples=samples, levels=levels)


def mux_pulses(header, netlist, folder, trim_code, dcc_code):
    """Run the final stage at the lane's codes and return its tap muxes' pulses of each parity."""
    before = children_cpu()
    for attempt, settings in enumerate(MUX_TRIES):
        try:
            plot = simulate(mux_deck(header, netlist, trim_code, dcc_code, settings), folder, "pulses_final_stage")
            break
        except PulseError as error:
            if attempt == len(MUX_TRIES) - 1:
                raise
            kept = Path(folder) / f"pulses_final_stage_try{attempt}.log"
            os.replace(Path(folder) / "pulses_final_stage.log", kept)
            print(f"pulses: final stage run {attempt} failed ({error}); kept as {kept.name}, trying the next settings",
                  flush=True)
    cpu = children_cpu() - before
    found = mux_windows(plot.time, plot.vectors)
    start = stream_pair_edge(EVEN_PAIR) - 10 * CLOCK_PERIOD
    found.duty_pct = duty_pct(plot.time, plot["v(clk5p)"] - plot["v(clk5n)"], start, start + 20 * CLOCK_PERIOD)
    found.dcc_code = int(dcc_code)
    print(f"pulses: final stage at dcc code {dcc_code:+d}, clk5 duty {found.duty_pct:.2f}% at the test bits, "
          f"{len(plot.time)} points in {cpu:.1f} CPU s", flush=True)
    return found, cpu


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


def deck(header, netlist, channel, trim_code, found):
    """The transistor bench: predrivers, FFE banks, cascode, termination, pads and channel to the far-end load.

    found holds the tap muxes' pulses from the final stage run, which drive the predrivers' inputs.
    """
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
              f"* Each final mux output replays the final stage run at dcc code {found.dcc_code:+d}, one bit of each",
              "* parity. Without the 5 GHz clock the steps can grow in the tails, which keeps the run within its budget.",
              ""]

    # add the supplies, enable and the bias block's external resistor
    lines += ["Vvcc vcc 0 {vcc}", "Vvdd vdd 0 {vdd}", "Ven en_src 0 {vdd}", "Ren en_src en 100",
              lane.bias_resistor("0"), ""]

    # drive each tap's predriver input with its mux's output from the final stage run
    for bank in BANKS:
        lines += mux_replay(bank, found, stop) + [""]
    lines += window_starts(stop) + [""]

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
    """Per-segment bank pulses of each parity from the far-end waveform of the six launches: {parity: {bank: pulse}}.

    The replayed mux outputs already place each tap's copy of the bit one UI
    apart, so every window refers to the bit's own reference instant.
    """
    time = np.asarray(time, dtype=float)
    far = np.asarray(far, dtype=float)
    if time.ndim != 1 or time.shape != far.shape or len(time) < 16 or not np.all(np.isfinite(far)):
        raise PulseError("the far-end waveform is not a finite 1-D array matching its time")
    if time[-1] < stop * 0.999:
        raise PulseError(f"the run ended at {time[-1] * 1e9:.2f} ns, before {stop * 1e9:.2f} ns")
    count = int(round(SPACING / STEP))
    windows = {parity: {} for parity in PARITIES}
    for (bank, parity), launch in launches().items():
        # take the level before the launch, then half the excursion per segment
        start = launch - LEAD
        before = (time >= start - 2 * UI) & (time <= start)
        if not np.any(before):
            raise PulseError(f"no samples before the {bank} bank's {parity} launch")
        baseline = float(np.mean(far[before]))
        instants = start + np.arange(count) * STEP
        if instants[-1] > time[-1]:
            raise PulseError(f"the run does not cover the {bank} bank's {parity} window")
        windows[parity][bank] = (np.interp(instants, time, far) - baseline) / 2 / MEASURE_SEGMENTS[bank]

    # check that every tail has decayed before the next launch
    for parity, banks in windows.items():
        peak = np.max(np.abs(banks["main"]))
        if peak <= 0:
            raise PulseError(f"the main bank gave no {parity} pulse")
        for bank, pulse in banks.items():
            end = np.max(np.abs(pulse[-int(round(4 * UI / STEP)):]))
            if end > tail_limit * peak:
                raise PulseError(f"the {bank} bank's {parity} tail is still {end / peak * 100:.3f}% of the main "
                                 "cursor at the end of its window")
        main = banks["main"]
        after = (len(main) - int(np.argmax(np.abs(main)))) * STEP / UI
        if after < TAIL_MIN_UI:
            raise PulseError(f"the {parity} window holds only {after:.0f} UI after the main cursor")
    return windows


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


def tap_pulses(header, netlist, folder, channel, found, trim_code=8, corner=""):
    """Far-end pulse of one segment of each bank and parity over one channel, from one transistor transient.

    found holds the tap muxes' outputs from the final stage run at the lane's
    codes (mux_pulses). The far end comes from a second run of the same channel
    netlist and far-end load, driven by the near-end voltages of the transistor
    run. The ideal line lets the transistor run's step grow past the far-end
    pulse, while the channel and load are linear, so the near-end voltages alone
    set the far end.
    """
    name = f"pulses_{channel}"
    before = children_cpu()

    # run the transistor bench
    near = simulate(deck(header, netlist, channel, trim_code, found), folder, name)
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
    windows = extract(far.time, far["v(rxp)"] - far["v(rxn)"], stop_time())
    pulses = Pulses(channel=channel, step=STEP, unit_interval=UI, lead=LEAD, banks=windows["even"],
                    odd=windows["odd"], corner=corner, trim_code=trim_code, cpu_seconds=near_cpu + far_cpu,
                    simulated_s=float(near.time[-1]), dcc_code=found.dcc_code, duty_pct=found.duty_pct,
                    notes=[f"segments on while measured: pre {MEASURE_SEGMENTS['pre']}, main "
                           f"{MEASURE_SEGMENTS['main']}, post {MEASURE_SEGMENTS['post']}",
                           "each bank's pulse is taken as linear in its segment count",
                           f"final mux outputs from the final stage run at dcc code {found.dcc_code:+d}, "
                           f"clk5 duty {found.duty_pct:.2f}% at its test bits"])
    pulses.save(Path(folder) / f"{name}.npz")
    return pulses
