"""Board channel models"""

import argparse
import functools
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

LIGHT_SPEED = 299_792_458.0

# board: 100 ohm edge-coupled stripline pair in FR-4, per conductor (odd mode)
Z_SIDE = 50.0
EPSILON_R = 4.0
LOSS_TANGENT = 0.02
TRACE_WIDTH = 100e-6
TRACE_THICKNESS = 17.5e-6
COPPER_RESISTIVITY = 1.72e-8

# The strip's own skin resistance is 82 ohm/m at 1 GHz for this width. The return
# current in the planes and the copper roughness raise it to the figure below.
SKIN_RESISTANCE_1GHZ = 180.0

# The connector is matched and is modelled as this much extra trace, at most.
CONNECTOR_LENGTH_MAX = 0.03

TARGET_FREQUENCY = 5e9
FIT_TOLERANCE_DB = 0.25
FIT_BAND = (10e6, 10e9)

# Corners above the band give the loss its slope near 10 GHz.
CORNER_BAND = (10e6, 40e9)
CELLS_MIN = 2
CELLS_MAX = 8

# differential impedance at either end, other end in 100 ohm, held from IMPEDANCE_BAND[0] to 5 GHz
IMPEDANCE_TOLERANCE = 0.1
IMPEDANCE_BAND = (1e6, TARGET_FREQUENCY)
IMPEDANCE_WEIGHT = 5.0

CHANNELS = {"long": (0.25, 14.0), "short": (0.08, 5.0)}
PAD_CAPACITANCE = 200e-15
UI = 100e-12


@dataclass(frozen=True)
class Section:
    """One cell of one conductor: a dielectric half, the conductor, the other half, then its line.

    r_dielectric and c_dielectric are one half's branch, and both halves are alike. A cell
    with no delay is joined straight to the next.
    """
    r_dc: float
    r_skin: float
    l_skin: float
    r_dielectric: float
    c_dielectric: float
    delay: float

    def series(self, omega):
        jw = 1j * np.asarray(omega, dtype=float)
        impedance = self.r_dc + 0 * jw
        if self.r_skin > 0:
            impedance = impedance + jw * self.l_skin * self.r_skin / (self.r_skin + jw * self.l_skin)
        return impedance

    def shunt(self, omega):
        """Admittance of one dielectric half. The board's dielectric conducts no DC."""
        jw = 1j * np.asarray(omega, dtype=float)
        if self.c_dielectric <= 0:
            return 0 * jw
        return jw * self.c_dielectric / (1 + jw * self.r_dielectric * self.c_dielectric)


@dataclass(frozen=True)
class Channel:
    name: str
    length: float
    loss_db: float
    connector_length: float
    sections: tuple
    delay: float


def line_constants(frequency):
    """Per-metre R, L, G and C of one conductor of the pair."""
    frequency = np.asarray(frequency, dtype=float)
    r_dc = COPPER_RESISTIVITY / (TRACE_WIDTH * TRACE_THICKNESS)
    r_skin = SKIN_RESISTANCE_1GHZ * np.sqrt(frequency / 1e9)
    r = np.hypot(r_dc, r_skin)
    l = Z_SIDE * math.sqrt(EPSILON_R) / LIGHT_SPEED
    c = math.sqrt(EPSILON_R) / (Z_SIDE * LIGHT_SPEED)
    g = 2 * np.pi * frequency * c * LOSS_TANGENT
    return r, l, g, c


def trace_loss_db(frequency, length):
    """Attenuation of a matched run of the trace, in dB."""
    r, l, g, c = line_constants(frequency)
    omega = 2 * np.pi * np.asarray(frequency, dtype=float)
    gamma = np.sqrt((r + 1j * omega * l) * (g + 1j * omega * c))
    return 20 / math.log(10) * gamma.real * length


def rounded(value, digits=6):
    """Round to the digits that the netlist carries, and drop negligible values."""
    return 0.0 if abs(value) < 1e-30 else float(f"{value:.{digits - 1}e}")


def build_sections(r_dc, r_skin, corner, delay, final=False):
    """Cells from the DC resistance, each cell's skin step and corner, and the line delay.

    Each dielectric half is the dual of half the skin branch (Rdiel Rskin = 2 Z0^2 and
    Cdiel = Lskin / 2 Z0^2), so a cell's image impedance stays near Z0 at every frequency
    and its loss is shared equally by the conductor and the dielectric. The final cells
    drop skin steps below 1e-4 of the largest and round every value to what the netlist
    carries, so that S21 here and in ngspice come from the same values.
    """
    count = len(r_skin)
    floor = max(r_skin) * 1e-4 if final else 0.0
    shares = line_shares(count)
    keep = rounded if final else float
    sections = []
    for index in range(count):
        skin = float(r_skin[index]) if r_skin[index] > floor else 0.0
        inductance = skin / (2 * np.pi * corner[index])
        sections.append(Section(
            r_dc=keep(r_dc / count), r_skin=keep(skin), l_skin=keep(inductance),
            r_dielectric=keep(2 * Z_SIDE**2 / skin) if skin > 0 else 0.0,
            c_dielectric=keep(inductance / (2 * Z_SIDE**2)),
            delay=keep(delay * shares[index])))
    return tuple(sections)


def line_shares(count):
    """Share of the delay in the line behind each cell: one line, the cells split at its two ends.

    A short line behind every cell limits ngspice's time step to that line's delay whenever
    the wave's slope changes at its ports, which doubled the long channel's time points
    after a supply ramp. The cells are matched on their own, so grouping them costs little
    of the impedance.
    """
    near = (count + 1) // 2
    return [0.0] * (near - 1) + [1.0] + [0.0] * (count - near)


def impedance(channel, frequency, end="near"):
    """Differential impedance at one end of the channel, the other end in 100 ohm."""
    (a, b), (c, d) = abcd(channel, frequency)
    if end == "near":
        side = (a * Z_SIDE + b) / (c * Z_SIDE + d)
    elif end == "far":
        side = (d * Z_SIDE + b) / (c * Z_SIDE + a)
    else:
        raise ValueError(f"end {end!r} is neither near nor far")
    return 2 * side


def impedance_error(channel, frequency=None):
    """Largest relative distance of either end's differential impedance from 100 ohm."""
    if frequency is None:
        frequency = np.geomspace(*IMPEDANCE_BAND, 200)
    worst = 0.0
    for end in ("near", "far"):
        worst = max(worst, float(np.max(np.abs(impedance(channel, frequency, end) / (2 * Z_SIDE) - 1))))
    return worst


def fit_ladder(name, length, loss_db, connector_length, delay, count):
    """Least-squares cells of a given count against the trace's loss and a 100 ohm match."""
    total = length + connector_length

    # the copper's own DC resistance, shared equally by the cells
    r_dc = COPPER_RESISTIVITY / (TRACE_WIDTH * TRACE_THICKNESS) * total

    # targets with the pads, in the band and above it
    band = np.geomspace(FIT_BAND[0], TARGET_FREQUENCY, 40)
    band_target = trace_loss_db(band, total) + pads_loss_db(band)
    upper = np.linspace(1.1 * TARGET_FREQUENCY, FIT_BAND[1], 10)
    upper_target = trace_loss_db(upper, total) + pads_loss_db(upper)
    match_band = np.geomspace(*IMPEDANCE_BAND, 60)

    # skin steps in ohm, then their corners as log10 of hertz
    low, high = np.log10(CORNER_BAND)
    start = np.concatenate([np.full(count, 10.0), np.linspace(low, high, count)])
    lower = np.concatenate([np.zeros(count), np.full(count, low)])
    upper_bound = np.concatenate([np.full(count, np.inf), np.full(count, high)])

    def make(x, final=False):
        return Channel(name, length, loss_db, connector_length,
                       build_sections(r_dc, x[:count], 10 ** x[count:], delay, final), delay)

    def residual(x):
        model = make(x)
        near = impedance(model, match_band, "near") / (2 * Z_SIDE) - 1
        far = impedance(model, match_band, "far") / (2 * Z_SIDE) - 1
        return np.concatenate([
            channel_loss_db(model, band) - band_target,
            channel_loss_db(model, upper) - upper_target,
            5 * (channel_loss_db(model, [TARGET_FREQUENCY]) - loss_db),
            IMPEDANCE_WEIGHT * np.concatenate([near.real, near.imag, far.real, far.imag])])

    solution = least_squares(residual, start, bounds=(lower, upper_bound), x_scale="jac", max_nfev=400)
    return make(solution.x, final=True)


def fit_error_db(channel):
    """Largest distance of the ladder's loss from the trace's, up to the target frequency."""
    frequency = np.geomspace(FIT_BAND[0], TARGET_FREQUENCY, 100)
    return float(np.max(np.abs(channel_loss_db(channel, frequency) - target_loss_db(channel, frequency))))


@functools.lru_cache(maxsize=16)
def design(name, length, loss_db):
    """Fit a ladder and ideal line to a trace length and its loss at the target frequency."""
    if isinstance(length, bool) or not isinstance(length, (int, float)) or not 0 < length <= 1.0:
        raise ValueError(f"channel {name}: length {length!r} m is outside 0 to 1 m")
    if isinstance(loss_db, bool) or not isinstance(loss_db, (int, float)) or not 0 < loss_db < 60:
        raise ValueError(f"channel {name}: loss {loss_db!r} dB is outside 0 to 60 dB")
    trace_db = loss_db - float(pads_loss_db(TARGET_FREQUENCY))
    connector_length = trace_db / float(trace_loss_db(TARGET_FREQUENCY, 1.0)) - length
    if not 0 <= connector_length <= CONNECTOR_LENGTH_MAX:
        raise ValueError(
            f"channel {name}: {loss_db} dB over {length * 100:g} cm of trace leaves "
            f"{connector_length * 100:.1f} cm for the connector, outside 0 to {CONNECTOR_LENGTH_MAX * 100:g} cm")
    delay = (length + connector_length) * math.sqrt(EPSILON_R) / LIGHT_SPEED

    # add cells until both the loss and the impedance hold
    for count in range(CELLS_MIN, CELLS_MAX + 1):
        model = fit_ladder(name, length, loss_db, connector_length, delay, count)
        if fit_error_db(model) <= FIT_TOLERANCE_DB and impedance_error(model) <= IMPEDANCE_TOLERANCE:
            return model
    raise ValueError(f"channel {name}: no ladder of up to {CELLS_MAX} cells fits within {FIT_TOLERANCE_DB} dB "
                     f"and {IMPEDANCE_TOLERANCE:.0%} of 100 ohm")


def channel(name):
    if name not in CHANNELS:
        raise ValueError(f"unknown channel {name!r}, expected one of {sorted(CHANNELS)}")
    return design(name, *CHANNELS[name])


def abcd(channel, frequency, near_pad=0.0, far_pad=0.0):
    """ABCD matrices of one conductor with shunt pad capacitance at its ends."""
    omega = 2 * np.pi * np.asarray(frequency, dtype=float)
    one = np.ones_like(omega, dtype=complex)
    zero = np.zeros_like(omega, dtype=complex)
    total = np.array([[one, zero], [zero, one]])

    def chain(matrix):
        return np.einsum("ij...,jk...->ik...", total, matrix)

    # chain the near pad, each cell and its line, and the far pad
    total = chain(np.array([[one, zero], [1j * omega * near_pad, one]]))
    for section in channel.sections:
        shunt = section.shunt(omega) * one
        total = chain(np.array([[one, zero], [shunt, one]]))
        total = chain(np.array([[one, section.series(omega) * one], [zero, one]]))
        total = chain(np.array([[one, zero], [shunt, one]]))
        phase = omega * section.delay
        total = chain(np.array([[np.cos(phase) * one, 1j * Z_SIDE * np.sin(phase)],
                                [1j * np.sin(phase) / Z_SIDE, np.cos(phase) * one]]))
    return chain(np.array([[one, zero], [1j * omega * far_pad, one]]))


def transfer(channel, frequency, source=Z_SIDE, load=Z_SIDE, near_pad=0.0, far_pad=0.0):
    """Load voltage over source open-circuit voltage."""
    (a, b), (c, d) = abcd(channel, frequency, near_pad, far_pad)
    return 1 / (a + b / load + c * source + d * source / load)


def s21(channel, frequency, near_pad=0.0, far_pad=0.0):
    """Differential S21 referred to 100 ohm. The two conductors are not coupled."""
    return 2 * transfer(channel, frequency, near_pad=near_pad, far_pad=far_pad)


def insertion_loss_db(channel, frequency, near_pad=0.0, far_pad=0.0):
    return -20 * np.log10(np.abs(s21(channel, frequency, near_pad, far_pad)))


def pads_loss_db(frequency):
    """Loss of the two pad capacitances alone on a matched line."""
    omega = 2 * np.pi * np.asarray(frequency, dtype=float)
    return -40 * np.log10(np.abs(2 / (2 + 1j * omega * PAD_CAPACITANCE * Z_SIDE)))


def channel_loss_db(channel, frequency):
    """Insertion loss with the pads at both ends, as the lane sees the channel."""
    return insertion_loss_db(channel, frequency, PAD_CAPACITANCE, PAD_CAPACITANCE)


def target_loss_db(channel, frequency):
    return trace_loss_db(frequency, channel.length + channel.connector_length) + pads_loss_db(frequency)


def bit_spectrum(frequency, ui, edge):
    """Spectrum of one trapezoidal bit: 0-100% edges, 50% points one UI apart."""
    return ui * np.sinc(frequency * ui) * np.sinc(frequency * edge) * np.exp(-1j * np.pi * frequency * (ui + edge))


def pulse_response(channel, ui=UI, edge=25e-12 / 0.6, amplitude=1.0, near_pad=0.0, far_pad=0.0,
                   step=0.5e-12, span=64e-9):
    """Far-end differential voltage for one bit of the source's open-circuit voltage."""
    if not 0 < edge < ui or not 0 < step <= edge / 4:
        raise ValueError(f"pulse of {ui!r} s with {edge!r} s edges cannot be sampled every {step!r} s")
    if span < 4 * channel.delay + 20e-9:
        raise ValueError(f"span {span!r} s is too short for a channel delay of {channel.delay:.3e} s")
    # filter the bit's spectrum and return to time
    count = int(round(span / step))
    frequency = np.fft.rfftfreq(count, step)
    response = transfer(channel, frequency, near_pad=near_pad, far_pad=far_pad)
    spectrum = amplitude * bit_spectrum(frequency, ui, edge) * response
    time = np.arange(count) * step
    return time, np.fft.irfft(spectrum, count) / step


def spice_number(value):
    return f"{value:.5e}"


def netlist(channel, command):
    """Subcircuit text of one channel, both conductors alike."""
    trace_db = float(trace_loss_db(TARGET_FREQUENCY, channel.length + channel.connector_length))
    lines = [
        f"* Generated by `{command}` from saptx/channel.py. Do not edit.",
        f"* {channel.name} channel: {channel.length * 100:g} cm of board trace and a connector, "
        f"{channel.loss_db:g} dB at {TARGET_FREQUENCY / 1e9:g} GHz with 200 fF at each end (model)",
        f"* Board: 100 ohm differential stripline, two uncoupled 50 ohm conductors, FR-4 with er {EPSILON_R:g} "
        f"and tan d {LOSS_TANGENT:g}, copper {TRACE_WIDTH * 1e6:g} x {TRACE_THICKNESS * 1e6:g} um, "
        f"skin resistance {SKIN_RESISTANCE_1GHZ:g} ohm/m at 1 GHz",
        f"* Connector taken as {channel.connector_length * 100:.2f} cm of the same trace. "
        f"Trace and connector lose {trace_db:.2f} dB at {TARGET_FREQUENCY / 1e9:g} GHz",
        f"* {len(channel.sections)} loss cells, split at the two ends of an ideal line of {channel.delay * 1e12:.1f} ps",
        "* Each cell's two dielectric halves are the dual of its skin branch, so the cell stays near 50 ohm",
        "* and its loss is shared equally by conductor and dielectric.",
        "* The pads are not in the subcircuit: the near end's is the lane's pad_esd, the far end's the bench's.",
        f".subckt channel_{channel.name} inp inn outp outn",
    ]
    # write each conductor's cells and lines
    for side, start, end in (("p", "inp", "outp"), ("n", "inn", "outn")):
        lines.append("")
        lines.append(f"* {start} to {end}")
        node = start
        count = len(channel.sections)
        for index, section in enumerate(channel.sections, 1):
            stem = f"{side}{index}"
            after = end if index == count else stem
            output = f"{stem}b" if section.delay > 0 else after
            halves = (node, output) if section.r_skin > 0 else ()
            for half, shunt_node in zip("ab", halves):
                lines.append(f"Rdiel_{stem}{half} {shunt_node} {stem}d{half} {spice_number(section.r_dielectric)}")
                lines.append(f"Cdiel_{stem}{half} {stem}d{half} 0 {spice_number(section.c_dielectric)}")
            if section.r_skin > 0:
                lines.append(f"Rdc_{stem} {node} {stem}a {spice_number(section.r_dc)}")
                lines.append(f"Rskin_{stem} {stem}a {output} {spice_number(section.r_skin)}")
                lines.append(f"Lskin_{stem} {stem}a {output} {spice_number(section.l_skin)}")
            else:
                lines.append(f"Rdc_{stem} {node} {output} {spice_number(section.r_dc)}")
            if section.delay > 0:
                lines.append(f"T_{stem} {output} 0 {after} 0 Z0={Z_SIDE:g} TD={spice_number(section.delay)} rel=10")
            node = after
    lines += ["", f".ends channel_{channel.name}"]
    return "\n".join(lines) + "\n"


def write_netlists(folder):
    folder = Path(folder)
    if not folder.is_dir():
        raise FileNotFoundError(f"{folder} is not a folder")
    command = "python3 -m saptx.channel lane/"
    for name in CHANNELS:
        path = folder / f"channel_{name}.sp"
        path.write_text(netlist(channel(name), command))
        print(f"wrote {path}")


def read_netlist(text, fitted):
    """The channel that a written netlist describes, taken from its p-side cells.

    fitted gives the name and lengths, which the netlist only restates.
    """
    values = {}
    for line in text.splitlines():
        fields = line.split()
        if not fields or fields[0].startswith(("*", ".")):
            continue
        kind, _, stem = fields[0].partition("_")
        match = re.fullmatch(r"p(\d+)([ab]?)", stem)
        if not match:
            continue
        element = values.setdefault(int(match.group(1)), {})
        if kind == "T":
            delays = [field for field in fields if field.upper().startswith("TD=")]
            if len(delays) != 1:
                raise ValueError(f"unparsed line: {line!r}")
            element["T"] = float(delays[0][3:])
            continue
        if len(fields) != 4:
            raise ValueError(f"unparsed netlist line: {line!r}")
        element[kind + match.group(2)] = float(fields[3])
    if not values:
        raise ValueError("no p-side cells in the netlist")

    # rebuild each cell, with both dielectric halves alike
    sections = []
    for index in sorted(values):
        element = values[index]
        halves = [(element.get(f"Rdiel{half}", 0.0), element.get(f"Cdiel{half}", 0.0)) for half in "ab"]
        if halves[0] != halves[1]:
            raise ValueError(f"cell {index} has unequal dielectric halves {halves}")
        try:
            sections.append(Section(
                r_dc=element["Rdc"], r_skin=element.get("Rskin", 0.0), l_skin=element.get("Lskin", 0.0),
                r_dielectric=halves[0][0], c_dielectric=halves[0][1], delay=element.get("T", 0.0)))
        except KeyError as missing:
            raise ValueError(f"cell {index} lacks {missing}") from None
    return Channel(fitted.name, fitted.length, fitted.loss_db, fitted.connector_length,
                   tuple(sections), sum(section.delay for section in sections))


def same_channel(text, fitted, tolerance_db=0.01):
    """True where a written netlist has the fitted channel's nodes and, within tolerance_db, its loss.

    The least-squares fit is not unique in every element: on another numpy or
    LAPACK build the short channel's 0.5 mohm series resistors moved by 30%
    while its loss moved by less than 0.001 dB. The netlist is therefore
    compared by its structure, its delay and its insertion loss up to 20 GHz.
    """
    fresh = netlist(fitted, "python3 -m saptx.channel lane/")
    structure = [line.split()[:3] for line in text.splitlines() if line and not line.startswith("*")]
    if structure != [line.split()[:3] for line in fresh.splitlines() if line and not line.startswith("*")]:
        return False
    written = read_netlist(text, fitted)
    if abs(written.delay - fitted.delay) > 0.1e-12:
        return False
    frequency = np.linspace(10e6, 20e9, 400)
    difference = insertion_loss_db(written, frequency, PAD_CAPACITANCE, PAD_CAPACITANCE) - \
        insertion_loss_db(fitted, frequency, PAD_CAPACITANCE, PAD_CAPACITANCE)
    return bool(np.max(np.abs(difference)) <= tolerance_db)


def check_netlists(folder):
    """Compare the committed netlists in folder with the ones the fit gives now."""
    folder = Path(folder)
    stale = []
    for name in CHANNELS:
        path = folder / f"channel_{name}.sp"
        if not path.is_file():
            raise FileNotFoundError(f"{path} is missing")
        if same_channel(path.read_text(), channel(name)):
            print(f"{path} is current")
        else:
            stale.append(str(path))
    return stale


def plot(path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    frequency = np.linspace(10e6, 10e9, 400)
    figure, axes = plt.subplots(figsize=(5.5, 3.4), dpi=100)
    for name, colour in (("long", "tab:red"), ("short", "tab:blue")):
        model = channel(name)
        axes.plot(frequency / 1e9, channel_loss_db(model, frequency), color=colour,
                  label=f"{name}, {model.length * 100:g} cm, cells and line")
        axes.plot(frequency / 1e9, target_loss_db(model, frequency), color=colour, linestyle=":",
                  label=f"{name}, trace and connector")
        axes.plot([TARGET_FREQUENCY / 1e9], [model.loss_db], marker="o", color=colour, linestyle="none")
        axes.annotate(f"{model.loss_db:g} dB target", (TARGET_FREQUENCY / 1e9, model.loss_db),
                      textcoords="offset points", xytext=(-8, 6), ha="right", fontsize=8)
    axes.set_xlim(0, 10)
    axes.invert_yaxis()
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("differential insertion loss (dB)")
    axes.set_title("Channel models with 200 fF at each end, 100 ohm (saptx.channel S21)", fontsize=9)
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)
    print(f"wrote {path}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m saptx.channel", description="Write the channel models.")
    parser.add_argument("folder", nargs="?", help="folder for channel_long.sp and channel_short.sp")
    parser.add_argument("--plot", metavar="PNG", help="write the insertion-loss plot")
    parser.add_argument("--check", action="store_true", help="compare the folder's netlists instead of writing them")
    args = parser.parse_args(argv)
    if not args.folder and not args.plot:
        parser.error("give a folder, --plot, or both")

    # report the fit of each channel
    for name in CHANNELS:
        model = channel(name)
        print(f"{name}: {len(model.sections)} cells, {channel_loss_db(model, TARGET_FREQUENCY):.2f} dB "
              f"at {TARGET_FREQUENCY / 1e9:g} GHz, fit within {fit_error_db(model):.2f} dB, "
              f"impedance within {impedance_error(model):.1%} of 100 ohm, delay {model.delay * 1e12:.1f} ps")

    if args.folder and args.check:
        stale = check_netlists(args.folder)
        if stale:
            print(f"stale channel netlists: {', '.join(stale)}")
            return 1
    elif args.folder:
        write_netlists(args.folder)
    if args.plot:
        plot(args.plot)
    return 0


if __name__ == "__main__":
    sys.exit(main())
