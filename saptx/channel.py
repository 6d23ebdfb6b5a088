"""Board channel models"""

import argparse
import functools
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares, nnls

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
SECTION_DELAY = 10e-12
SECTIONS_MAX = 12
MATCH_WEIGHT = 5.0

CHANNELS = {"long": (0.25, 14.0), "short": (0.08, 5.0)}
PAD_CAPACITANCE = 200e-15
UI = 100e-12


@dataclass(frozen=True)
class Section:
    """One ladder section of one conductor: series branch, then shunt branch."""
    r_dc: float
    r_skin: float
    l_skin: float
    l: float
    c: float
    g: float
    r_dielectric: float
    c_dielectric: float

    def series(self, omega):
        jw = 1j * omega
        impedance = self.r_dc + jw * self.l
        if self.r_skin > 0:
            impedance = impedance + jw * self.l_skin * self.r_skin / (self.r_skin + jw * self.l_skin)
        return impedance

    def shunt(self, omega):
        jw = 1j * omega
        admittance = self.g + jw * self.c
        if self.c_dielectric > 0:
            admittance = admittance + jw * self.c_dielectric / (1 + jw * self.r_dielectric * self.c_dielectric)
        return admittance


@dataclass(frozen=True)
class Channel:
    name: str
    length: float
    loss_db: float
    connector_length: float
    sections: tuple
    delay: float

    @property
    def line_delay(self):
        """Delay left to the ideal line behind the ladder."""
        ladder = sum(math.sqrt(section.l * section.c) for section in self.sections)
        return rounded(self.delay - ladder)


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


def corners(count):
    """Log-spaced branch corners across the fit band, one a section.

    The highest corners go to the middle sections. Their large series resistance would
    otherwise sit at an end of the ladder and reflect the far pad's echo back along the
    lossless line.
    """
    ascending = np.geomspace(FIT_BAND[0], FIT_BAND[1], count)
    from_middle = sorted(range(count), key=lambda index: (abs(index - (count - 1) / 2), index))
    placed = np.empty(count)
    placed[from_middle] = ascending[::-1]
    return placed


def fit_steps(frequency, target, count):
    """Non-negative constant plus first-order steps that best match a rising curve."""
    x = frequency[:, None] / corners(count)[None, :]
    basis = np.hstack([np.ones((len(frequency), 1)), x**2 / (1 + x**2)])
    scale = target.max()
    weight = scale / np.maximum(target, scale * 1e-3)
    values, _ = nnls(basis * weight[:, None], target / scale * weight, maxiter=50 * basis.shape[1])
    return scale * values


def rounded(value, digits=6):
    """Round to the digits that the netlist carries, and drop negligible values."""
    return 0.0 if abs(value) < 1e-30 else float(f"{value:.{digits - 1}e}")


def build_sections(r_values, g_values, ladder_delay, final=False):
    """Ladder sections from the series-resistance and shunt-conductance steps.

    The final ladder drops branches below 1e-4 of the largest and rounds every value to
    what the netlist carries, so that S21 here and in ngspice come from the same values.
    """
    count = len(r_values) - 1
    omega = 2 * np.pi * corners(count)
    r_floor = max(r_values) * 1e-4 if final else 0.0
    g_floor = max(g_values) * 1e-4 if final else 0.0
    keep = rounded if final else float

    def step(value, floor):
        return value if value > floor else 0.0

    sections = []
    for index in range(count):
        r_skin = step(r_values[1 + index], r_floor)
        g_step = step(g_values[1 + index], g_floor)
        sections.append(Section(
            r_dc=keep(r_values[0] / count), r_skin=keep(r_skin), l_skin=keep(r_skin / omega[index]),
            l=keep(Z_SIDE * ladder_delay / count), c=keep(ladder_delay / (Z_SIDE * count)),
            g=keep(step(g_values[0], g_floor) / count),
            r_dielectric=keep(1 / g_step) if g_step > 0 else 0.0, c_dielectric=keep(g_step / omega[index])))
    return tuple(sections)


def reflection(channel, frequency, end="near"):
    """Magnitude of S11 (near end) or S22 (far end) of one conductor in a 50 ohm system."""
    (a, b), (c, d) = abcd(channel, frequency)
    if end == "near":
        impedance = (a * Z_SIDE + b) / (c * Z_SIDE + d)
    elif end == "far":
        impedance = (d * Z_SIDE + b) / (c * Z_SIDE + a)
    else:
        raise ValueError(f"end {end!r} is neither near nor far")
    return np.abs((impedance - Z_SIDE) / (impedance + Z_SIDE))


def fit_ladder(name, length, loss_db, connector_length, delay, count):
    """Least-squares ladder of a given size against the trace's loss and a 50 ohm match."""
    total = length + connector_length
    ladder_delay = count * SECTION_DELAY

    # start from separate fits of R(f) and G(f) per metre
    frequency = np.geomspace(*FIT_BAND, 200)
    r, _, g, _ = line_constants(frequency)
    r_target, _, g_target, _ = line_constants(TARGET_FREQUENCY)
    unit = np.concatenate([np.full(count + 1, float(r_target) * total), np.full(count + 1, float(g_target) * total)])
    start = np.concatenate([fit_steps(frequency, r * total, count), fit_steps(frequency, g * total, count)]) / unit

    # then fit the ladder's own loss with the match as a penalty, since the lumped sections
    # carry far less inductance than the line and would otherwise look resistive
    band = np.geomspace(FIT_BAND[0], TARGET_FREQUENCY, 40)
    band_target = trace_loss_db(band, total) + pads_loss_db(band)
    upper = np.linspace(1.1 * TARGET_FREQUENCY, FIT_BAND[1], 10)
    upper_target = trace_loss_db(upper, total) + pads_loss_db(upper)

    # the dielectric has no DC conductance, so the constant shunt term stays at zero
    free = np.ones(2 * (count + 1), dtype=bool)
    free[count + 1] = False

    def make(x, final=False):
        values = np.zeros(2 * (count + 1))
        values[free] = x * unit[free]
        return Channel(name, length, loss_db, connector_length,
                       build_sections(values[:count + 1], values[count + 1:], ladder_delay, final), delay)

    def residual(x):
        model = make(x)
        return np.concatenate([
            channel_loss_db(model, band) - band_target,
            0.3 * (channel_loss_db(model, upper) - upper_target),
            5 * (channel_loss_db(model, [TARGET_FREQUENCY]) - loss_db),
            MATCH_WEIGHT * reflection(model, band, "near"),
            MATCH_WEIGHT * reflection(model, band, "far")])

    solution = least_squares(residual, start[free], bounds=(0, np.inf), x_scale="jac", max_nfev=100)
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

    # add sections until the loss fit holds
    for count in range(2, SECTIONS_MAX + 1):
        model = fit_ladder(name, length, loss_db, connector_length, delay, count)
        if fit_error_db(model) <= FIT_TOLERANCE_DB:
            return model
    raise ValueError(f"channel {name}: no ladder of up to {SECTIONS_MAX} sections fits within {FIT_TOLERANCE_DB} dB")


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

    # chain the near pad, the ladder, the ideal line and the far pad
    total = chain(np.array([[one, zero], [1j * omega * near_pad, one]]))
    for section in channel.sections:
        total = chain(np.array([[one, section.series(omega)], [zero, one]]))
        total = chain(np.array([[one, zero], [section.shunt(omega), one]]))
    phase = omega * channel.line_delay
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
        f"* Ladder of {len(channel.sections)} sections carries the loss, the ideal line "
        f"{channel.line_delay * 1e12:.1f} ps of the {channel.delay * 1e12:.1f} ps delay",
        "* The pads are not in the subcircuit: the near end's is the lane's pad_esd, the far end's the bench's.",
        f".subckt channel_{channel.name} inp inn outp outn",
    ]
    # write each conductor's ladder and line
    for side, start, end in (("p", "inp", "outp"), ("n", "inn", "outn")):
        lines.append("")
        lines.append(f"* {start} to {end}")
        node = start
        for index, section in enumerate(channel.sections, 1):
            stem = f"{side}{index}"
            lines.append(f"Rdc_{stem} {node} {stem}a {spice_number(section.r_dc)}")
            if section.r_skin > 0:
                lines.append(f"Rskin_{stem} {stem}a {stem}b {spice_number(section.r_skin)}")
                lines.append(f"Lskin_{stem} {stem}a {stem}b {spice_number(section.l_skin)}")
                lines.append(f"L_{stem} {stem}b {stem} {spice_number(section.l)}")
            else:
                lines.append(f"L_{stem} {stem}a {stem} {spice_number(section.l)}")
            lines.append(f"C_{stem} {stem} 0 {spice_number(section.c)}")
            if section.g > 0:
                lines.append(f"Rg_{stem} {stem} 0 {spice_number(1 / section.g)}")
            if section.c_dielectric > 0:
                lines.append(f"Rdiel_{stem} {stem} {stem}d {spice_number(section.r_dielectric)}")
                lines.append(f"Cdiel_{stem} {stem}d 0 {spice_number(section.c_dielectric)}")
            node = stem
        lines.append(f"T_{side} {node} 0 {end} 0 Z0={Z_SIDE:g} TD={spice_number(channel.line_delay)} rel=10")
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
    """The channel that a written netlist describes, taken from its p-side ladder.

    fitted gives the name, lengths and delay, which the netlist only restates.
    """
    values = {}
    line_delay = None
    for line in text.splitlines():
        fields = line.split()
        if not fields or fields[0].startswith(("*", ".")):
            continue
        if fields[0] == "T_p":
            delays = [field for field in fields if field.upper().startswith("TD=")]
            if len(delays) != 1:
                raise ValueError(f"unparsed line: {line!r}")
            line_delay = float(delays[0][3:])
            continue
        kind, _, stem = fields[0].partition("_")
        if not stem.startswith("p"):
            continue
        if len(fields) != 4:
            raise ValueError(f"unparsed netlist line: {line!r}")
        values.setdefault(int(stem[1:]), {})[kind] = float(fields[3])
    if not values or line_delay is None:
        raise ValueError("no p-side ladder or line in the netlist")
    sections = []
    for index in sorted(values):
        element = values[index]
        try:
            sections.append(Section(
                r_dc=element["Rdc"], r_skin=element.get("Rskin", 0.0), l_skin=element.get("Lskin", 0.0),
                l=element["L"], c=element["C"], g=1 / element["Rg"] if "Rg" in element else 0.0,
                r_dielectric=element.get("Rdiel", 0.0), c_dielectric=element.get("Cdiel", 0.0)))
        except KeyError as missing:
            raise ValueError(f"section {index} lacks {missing}") from None
    ladder = sum(math.sqrt(section.l * section.c) for section in sections)
    return Channel(fitted.name, fitted.length, fitted.loss_db, fitted.connector_length,
                   tuple(sections), ladder + line_delay)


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
                  label=f"{name}, {model.length * 100:g} cm, ladder and line")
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
        print(f"{name}: {len(model.sections)} sections, {channel_loss_db(model, TARGET_FREQUENCY):.2f} dB "
              f"at {TARGET_FREQUENCY / 1e9:g} GHz, fit within {fit_error_db(model):.2f} dB, "
              f"line delay {model.line_delay * 1e12:.1f} ps")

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
