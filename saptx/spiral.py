"""TopMetal2 spiral models."""

import math
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path
from typing import NamedTuple

import numpy as np

MU0 = 4e-7 * math.pi
EPSILON0 = 8.8541878128e-12

# TopMetal2, SG13G2 Process Specification Rev. 1.2, section 2.13 (RSTM2,
# TC1RSTM2) and section 2.16 (TTM2)
SHEET_OHM = 0.011
THICKNESS_M = 3.0e-6
SHEET_TC1 = 3.8e-3

# SG13G2 Layout Rules Rev. 0.4, section 5.25 (TM2.a, TM2.b)
MIN_WIDTH_M = 2.0e-6
MIN_SPACING_M = 2.0e-6

# Height of the TopMetal2 bottom over the substrate, summed from the
# isolator and metal thicknesses of the process specification, section 2.16:
# 0.4 (STI, as the spiral sits over field) + 0.64 + 0.42 + 4 x (0.54 + 0.49)
# + 0.85 + 2.0 + 2.8 um
HEIGHT_M = (0.4 + 0.64 + 0.42 + 4 * (0.54 + 0.49) + 0.85 + 2.0 + 2.8) * 1e-6

# Oxide permittivity of the kit's interconnect stack (ER 4.1), which matches
# the 13 aF/um2 of CATOPMET2 over 2.8 um in section 2.17
EPSILON_OX = 4.1

# Modified Wheeler coefficients for a square spiral
WHEELER_K1 = 2.34
WHEELER_K2 = 2.75

FIT_FREQUENCIES_HZ = np.logspace(8, math.log10(30e9), 60)

# Drawn layers in um. Thickness and height from the process specification,
# section 2.16 (TTM2, TILTM2, TTM1), rules from the layout rules, sections
# 5.22 (TM1.a, TM1.b), 5.24 (TV2.a to TV2.d), 5.25 (TM2.a, TM2.b) and 3.1 (grid)
TOP_METAL2 = "TopMetal2"
TOP_METAL1 = "TopMetal1"


class Layer(NamedTuple):
    min_width: float
    min_spacing: float
    bottom: float
    thickness: float


LAYERS = {
    TOP_METAL2: Layer(2.0, 2.0, HEIGHT_M * 1e6, THICKNESS_M * 1e6),
    TOP_METAL1: Layer(1.64, 1.64, HEIGHT_M * 1e6 - 2.8 - 2.0, 2.0),
}
VIA_SIZE_UM = 0.9
VIA_SPACE_UM = 1.06
VIA_ENCLOSURE_UM = 0.5
GRID_UM = 0.005

FEED_M = 10e-6
UNDERPASS_VIAS = 4

# Sizes within this much of each other count as equal, in um
TOLERANCE_UM = 1e-6


def maximally_flat_l(r, c):
    """Shunt-peaking inductance for a maximally flat gain, L = 0.4 R^2 C."""
    if r <= 0 or c <= 0:
        raise ValueError(f"load R and node C must be positive, got {r}, {c}")
    return 0.4 * r * r * c


def skin_depth(f, resistivity=SHEET_OHM * THICKNESS_M):
    if f <= 0:
        raise ValueError(f"frequency must be positive, got {f}")
    return math.sqrt(resistivity / (math.pi * f * MU0))


def via_landing(vias):
    """Distance from the middle of a via column to the metal's end, in um."""
    return (vias - 1) / 2 * (VIA_SIZE_UM + VIA_SPACE_UM) + VIA_SIZE_UM / 2 + VIA_ENCLOSURE_UM


def smallest_outer(turns, width, spacing, vias=UNDERPASS_VIAS):
    """Smallest outer size in m with the hollow at least one spacing wide and
    the inner side long enough for its via column."""
    pitch = width + spacing
    landing = via_landing(vias) * 1e-6
    hollow = 2 * turns * width + (2 * turns - 1) * spacing
    column = width + 2 * (turns - 1) * pitch + spacing + landing + max(landing, width / 2)
    return max(hollow, column)


@dataclass(frozen=True)
class Spiral:
    turns: float
    width: float
    spacing: float
    outer: float
    feed: float = FEED_M
    vias: int = UNDERPASS_VIAS

    def __post_init__(self):
        if self.turns < 2 or self.turns != int(self.turns):
            raise ValueError(
                f"turns must be a whole number of at least 2 so that both ends leave on one side, "
                f"got {self.turns}")
        if self.width < MIN_WIDTH_M:
            raise ValueError(f"width {self.width * 1e6:.2f} um is under the TopMetal2 minimum")
        if self.spacing < MIN_SPACING_M:
            raise ValueError(f"spacing {self.spacing * 1e6:.2f} um is under the TopMetal2 minimum")
        if self.feed < 0:
            raise ValueError(f"feed length must not be negative, got {self.feed * 1e6:.2f} um")
        if self.vias < 1 or self.vias != int(self.vias):
            raise ValueError(f"the underpass needs a whole number of vias, got {self.vias}")
        if self.outer < smallest_outer(self.turns, self.width, self.spacing, self.vias):
            raise ValueError(
                f"{self.turns} turns of {self.width * 1e6:.1f} um at {self.spacing * 1e6:.1f} um "
                f"spacing and the inner via column do not fit in {self.outer * 1e6:.1f} um")

    @property
    def inner(self):
        return self.outer - 2 * self.turns * self.width - 2 * (self.turns - 1) * self.spacing

    @property
    def mean_diameter(self):
        return (self.outer + self.inner) / 2

    @property
    def fill_ratio(self):
        return (self.outer - self.inner) / (self.outer + self.inner)

    @property
    def length(self):
        return 4 * self.turns * self.mean_diameter

    def inductance(self):
        """Partial-inductance sum over the drawn conductor, which sizes the spirals."""
        return self.drawn_inductance()

    def wheeler_inductance(self):
        """Modified Wheeler formula (Mohan et al., square spiral)."""
        n = self.turns
        return WHEELER_K1 * MU0 * n * n * self.mean_diameter / (1 + WHEELER_K2 * self.fill_ratio)

    def drawn_inductance(self):
        """Partial-inductance sum over the drawn conductor, feeds and underpass included."""
        return partial_inductance(conductor(self))

    def dc_resistance(self):
        return SHEET_OHM * self.length / self.width

    def resistance(self, f):
        """Series resistance of a wide strip fed from both faces, Re(u coth u)."""
        u = (1 + 1j) * THICKNESS_M / (2 * skin_depth(f))
        return self.dc_resistance() * (u / np.tanh(u)).real

    def substrate_capacitance(self):
        """Plate plus fringe of a line over a plane (Sakurai and Tamaru).

        Neighbouring turns shadow part of the fringe, so this errs high. The
        substrate's own resistance is left out.
        """
        per_length = EPSILON0 * EPSILON_OX * (
            1.15 * self.width / HEIGHT_M + 2.80 * (THICKNESS_M / HEIGHT_M) ** 0.222)
        return per_length * self.length


class Segment(NamedTuple):
    """Centre line of one straight piece in um, current from start to end.

    It is drawn as a path of its width whose ends reach past start and end by
    the two extensions.
    """
    start: tuple
    end: tuple
    width: float
    layer: str
    start_extension: float
    end_extension: float

    @property
    def length(self):
        return abs(self.end[0] - self.start[0]) + abs(self.end[1] - self.start[1])

    def rectangle(self):
        """Drawn shape as (left, bottom, right, top)."""
        (x1, y1), (x2, y2) = self.start, self.end
        half = self.width / 2
        if y1 == y2:
            step = 1 if x2 > x1 else -1
            xs = (x1 - step * self.start_extension, x2 + step * self.end_extension)
            return min(xs), y1 - half, max(xs), y1 + half
        step = 1 if y2 > y1 else -1
        ys = (y1 - step * self.start_extension, y2 + step * self.end_extension)
        return x1 - half, min(ys), x1 + half, max(ys)


class Conductor(NamedTuple):
    """Drawn spiral: segments in current order, TopVia2 cut centres and terminals."""
    segments: tuple
    vias: tuple
    terminals: dict

    @property
    def length(self):
        return sum(segment.length for segment in self.segments)


def conductor(spiral):
    """Drawn geometry of a spiral, in um, with terminal p at (0, 0).

    The p feed runs along y = 0 into the outer turn, which winds
    counter-clockwise. The inner end drops to TopMetal1 through a column of
    TopVia2 cuts, and the underpass runs back out under the turns as the n
    feed, on TopMetal1, to x = 0.
    """
    turns = int(spiral.turns)
    width = round(spiral.width * 1e6, 6)
    spacing = round(spiral.spacing * 1e6, 6)
    side = round(spiral.outer * 1e6 - width, 6)
    feed = round(spiral.feed * 1e6, 6)
    half = width / 2
    pitch = width + spacing
    landing = via_landing(spiral.vias)

    def point(x, y):
        return (round(float(x), 6), round(float(y), 6))

    # p feed and the turns
    left, right, top = feed + half, feed + half + side, side
    corners = [point(0, 0), point(left, 0)]
    for turn in range(turns):
        inset = turn * pitch
        corners += [point(right - inset, inset), point(right - inset, top - inset),
                    point(left + inset, top - inset), point(left + inset, inset + pitch)]

    # inner end stops where its via column clears the last bottom side
    via_y = (turns - 1) * pitch + half + spacing + landing
    inner_x = left + (turns - 1) * pitch
    corners[-1] = point(inner_x, via_y)

    segments = []
    for index in range(len(corners) - 1):
        start_extension = 0.0 if index == 0 else half
        end_extension = landing if index == len(corners) - 2 else half
        segments.append(Segment(corners[index], corners[index + 1], width, TOP_METAL2,
                                start_extension, end_extension))

    # underpass and n feed on TopMetal1
    under_y = via_y - landing
    segments.append(Segment(point(inner_x, via_y), point(inner_x, under_y), width, TOP_METAL1,
                            landing, half))
    segments.append(Segment(point(inner_x, under_y), point(0, under_y), width, TOP_METAL1,
                            half, 0.0))

    column = VIA_SIZE_UM + VIA_SPACE_UM
    vias = tuple(point(inner_x, via_y + (index - (spiral.vias - 1) / 2) * column)
                 for index in range(spiral.vias))
    return Conductor(tuple(segments), vias, {"p": point(0, 0), "n": point(0, under_y)})


def _distance(first, second):
    left1, bottom1, right1, top1 = first
    left2, bottom2, right2, top2 = second
    dx = max(0.0, left2 - right1, left1 - right2)
    dy = max(0.0, bottom2 - top1, bottom1 - top2)
    return math.hypot(dx, dy)


def _encloses(rectangle, via, margin):
    left, bottom, right, top = rectangle
    x, y = via
    reach = VIA_SIZE_UM / 2 + margin - TOLERANCE_UM
    return left <= x - reach and x + reach <= right and bottom <= y - reach and y + reach <= top


def check_conductor(wire):
    """Raise ValueError unless the conductor is one connected, rule-clean path."""
    segments = wire.segments
    if not segments:
        raise ValueError("conductor has no segments")
    for index, segment in enumerate(segments):
        if segment.layer not in LAYERS:
            raise ValueError(f"segment {index} is on unknown layer {segment.layer!r}")
        (x1, y1), (x2, y2) = segment.start, segment.end
        if (x1 != x2) == (y1 != y2):
            raise ValueError(f"segment {index} from {segment.start} to {segment.end} "
                             "is not a straight horizontal or vertical run")
        if segment.width < LAYERS[segment.layer].min_width - TOLERANCE_UM:
            raise ValueError(f"segment {index} is {segment.width} um wide, "
                             f"under the {segment.layer} minimum")
    if wire.terminals.get("p") != segments[0].start or wire.terminals.get("n") != segments[-1].end:
        raise ValueError("terminals p and n are not the two ends of the conductor")

    # joints and their vias
    used = set()
    for index in range(len(segments) - 1):
        before, after = segments[index], segments[index + 1]
        if math.dist(before.end, after.start) > TOLERANCE_UM:
            raise ValueError(f"gap between segment {index} and segment {index + 1}")
        if before.layer == after.layer:
            continue
        column = [number for number, via in enumerate(wire.vias)
                  if _encloses(before.rectangle(), via, VIA_ENCLOSURE_UM)
                  and _encloses(after.rectangle(), via, VIA_ENCLOSURE_UM)]
        if not column:
            raise ValueError(f"layer change after segment {index} has no enclosed TopVia2")
        used.update(column)
    if len(used) != len(wire.vias):
        raise ValueError("a TopVia2 sits outside every layer change")
    for first in range(len(wire.vias)):
        for second in range(first + 1, len(wire.vias)):
            gap = max(abs(a - b) for a, b in zip(wire.vias[first], wire.vias[second])) - VIA_SIZE_UM
            if gap < VIA_SPACE_UM - TOLERANCE_UM:
                raise ValueError(f"TopVia2 cuts {first} and {second} are {gap:.3f} um apart")

    # spacing between pieces that are not joined
    for first in range(len(segments)):
        for second in range(first + 2, len(segments)):
            a, b = segments[first], segments[second]
            if a.layer != b.layer:
                continue
            gap = _distance(a.rectangle(), b.rectangle())
            if gap < LAYERS[a.layer].min_spacing - TOLERANCE_UM:
                raise ValueError(f"segments {first} and {second} on {a.layer} are {gap:.3f} um apart")
    return wire


# Partial inductances (Greenhouse's method), lengths in um

class Bar(NamedTuple):
    """Straight bar of rectangular section along x, y or z, in um.

    Width lies across the bar in the x-y plane and thickness along z; a bar
    along z has width along x and thickness along y. It carries the fraction
    weight of the loop current, from start to end.
    """
    start: tuple
    end: tuple
    width: float
    thickness: float
    weight: float = 1.0


def _axis(bar):
    moved = [axis for axis in range(3) if bar.end[axis] != bar.start[axis]]
    if len(moved) != 1:
        raise ValueError(f"bar from {bar.start} to {bar.end} is not along x, y or z")
    return moved[0]


def _section(bar, axis):
    """Cross-section as (low, high) along the two other axes, in axis order."""
    across = [other for other in range(3) if other != axis]
    sizes = (bar.width, bar.thickness)
    return [(bar.start[other] - size / 2, bar.start[other] + size / 2)
            for other, size in zip(across, sizes)]


def _rectangle_potential(x, y):
    """Fourth antiderivative of ln(r) in x and y, twice in each."""
    x, y = abs(x), abs(y)
    value = -25 / 48 * x * x * y * y
    if x > 0 or y > 0:
        value += (x * x * y * y / 4 - x ** 4 / 24 - y ** 4 / 24) * 0.5 * math.log(x * x + y * y)
    if x > 0 and y > 0:
        value += x ** 3 * y / 6 * math.atan(y / x) + x * y ** 3 / 6 * math.atan(x / y)
    return value


def log_mean_distance(first, second):
    """Natural log of the geometric mean distance of two rectangles.

    Each rectangle is ((u1, u2), (v1, v2)). The closed form cancels badly once
    the rectangles are far apart against their size, so there the distance of
    the centres is taken, which is then within 0.1% in the logarithm.
    """
    (a1, a2), (b1, b2) = first
    (c1, c2), (d1, d2) = second
    size = max(a2 - a1, b2 - b1, c2 - c1, d2 - d1)
    centre = math.hypot((a1 + a2 - c1 - c2) / 2, (b1 + b2 - d1 - d2) / 2)
    if centre > 10 * size:
        return math.log(centre)
    us = ((a2 - c1, 1), (a1 - c1, -1), (a2 - c2, -1), (a1 - c2, 1))
    vs = ((b2 - d1, 1), (b1 - d1, -1), (b2 - d2, -1), (b1 - d2, 1))
    total = sum(su * sv * _rectangle_potential(u, v) for u, su in us for v, sv in vs)
    return total / ((a2 - a1) * (b2 - b1) * (c2 - c1) * (d2 - d1))


def self_inductance(bar):
    """Partial self inductance of a rectangular bar (Rosa's formula, as given by Grover)."""
    length = math.dist(bar.start, bar.end)
    if length <= 0 or bar.width <= 0 or bar.thickness <= 0:
        raise ValueError(f"bar from {bar.start} to {bar.end} has no length or no section")
    perimeter = bar.width + bar.thickness
    return MU0 / (2 * math.pi) * length * 1e-6 * (
        math.log(2 * length / perimeter) + 0.5 + 0.2235 * perimeter / length)


def _filament_term(u, distance):
    return u * math.asinh(u / distance) - math.hypot(u, distance)


def mutual_inductance(first, second):
    """Partial mutual inductance of two bars, signed by their current directions.

    Parallel bars are taken as filaments, which may be of unequal length and
    offset along their axis (Grover), at the geometric mean distance of their
    sections. Bars at right angles have none.
    """
    axis = _axis(first)
    if _axis(second) != axis:
        return 0.0
    distance = math.exp(log_mean_distance(_section(first, axis), _section(second, axis)))
    a1, a2 = sorted((first.start[axis], first.end[axis]))
    b1, b2 = sorted((second.start[axis], second.end[axis]))
    overlap = (_filament_term(a2 - b1, distance) - _filament_term(a2 - b2, distance)
               - _filament_term(a1 - b1, distance) + _filament_term(a1 - b2, distance))
    direction = (math.copysign(1, first.end[axis] - first.start[axis])
                 * math.copysign(1, second.end[axis] - second.start[axis]))
    return direction * MU0 / (4 * math.pi) * overlap * 1e-6


def loop_inductance(bars):
    """Sum of every bar's partial self inductance and every pair's mutual term."""
    total = 0.0
    for index, first in enumerate(bars):
        total += first.weight ** 2 * self_inductance(first)
        for second in bars[index + 1:]:
            total += 2 * first.weight * second.weight * mutual_inductance(first, second)
    return total


def _height(layer):
    return LAYERS[layer].bottom + LAYERS[layer].thickness / 2


def conductor_bars(wire):
    """Bars of a checked conductor, each via of a layer change carrying its share."""
    check_conductor(wire)
    bars = []
    for index, segment in enumerate(wire.segments):
        z = _height(segment.layer)
        bars.append(Bar((*segment.start, z), (*segment.end, z), segment.width,
                        LAYERS[segment.layer].thickness))
        if index + 1 == len(wire.segments) or wire.segments[index + 1].layer == segment.layer:
            continue
        after = wire.segments[index + 1]
        column = [via for via in wire.vias
                  if _encloses(segment.rectangle(), via, VIA_ENCLOSURE_UM)
                  and _encloses(after.rectangle(), via, VIA_ENCLOSURE_UM)]
        for x, y in column:
            bars.append(Bar((x, y, z), (x, y, _height(after.layer)), VIA_SIZE_UM, VIA_SIZE_UM,
                            1 / len(column)))
    return bars


def partial_inductance(wire):
    """Inductance of a drawn conductor between its terminals, in H."""
    return loop_inductance(conductor_bars(wire))


def outer_for_inductance(target, turns, width, spacing, feed=FEED_M, vias=UNDERPASS_VIAS,
                         iterations=50):
    """Outer size that gives the target inductance, by bisection."""
    low = smallest_outer(turns, width, spacing, vias)
    high = 2e-3
    if Spiral(turns, width, spacing, high, feed, vias).inductance() < target:
        raise ValueError(f"{target * 1e9:.3f} nH needs more than {turns} turns")
    if Spiral(turns, width, spacing, low, feed, vias).inductance() > target:
        raise ValueError(f"{target * 1e9:.3f} nH is under the smallest {turns}-turn spiral")
    for _ in range(iterations):
        middle = (low + high) / 2
        if Spiral(turns, width, spacing, middle, feed, vias).inductance() < target:
            low = middle
        else:
            high = middle
    return high


@dataclass(frozen=True)
class PiModel:
    name: str
    series_r: float
    skin_r: float
    skin_l: float
    series_l: float
    shunt_c: float

    def subckt(self):
        # The skin branch gets half the metal's temperature coefficient, because
        # resistance in the skin regime goes as the square root of resistivity.
        return "\n".join([
            f".subckt {self.name} p n",
            f"Rdc p a {self.series_r:.6g} tc1={SHEET_TC1:g}",
            f"Rskin a b {self.skin_r:.6g} tc1={SHEET_TC1 / 2:g}",
            f"Lskin a b {self.skin_l:.6g}",
            f"Lmain b n {self.series_l:.6g}",
            f"Cp p 0 {self.shunt_c / 2:.6g}",
            f"Cn n 0 {self.shunt_c / 2:.6g}",
            f".ends {self.name}",
        ])

    def series_impedance(self, f):
        omega = 2 * np.pi * np.asarray(f)
        skin = 1 / (1 / self.skin_r + 1 / (1j * omega * self.skin_l))
        return self.series_r + skin + 1j * omega * self.series_l


def pi_model(name, spiral):
    """Pi model whose series branch follows the spiral's R(f) and keeps its L."""
    # scipy is imported here so that the geometry also loads in KLayout's Python
    from scipy.optimize import least_squares

    r_dc = spiral.dc_resistance()
    inductance = spiral.inductance()
    omega = 2 * np.pi * FIT_FREQUENCIES_HZ
    target = np.array([spiral.resistance(f) for f in FIT_FREQUENCIES_HZ])

    # fit R + (Rskin || Lskin) + Lmain, relative error in R and in L
    def branch(log_values):
        skin_r, skin_l = np.exp(log_values)
        return 1 / (1 / skin_r + 1 / (1j * omega * skin_l))

    def residual(log_values):
        skin = branch(log_values)
        inductance_seen = inductance - np.exp(log_values[1]) + skin.imag / omega
        return np.concatenate([(r_dc + skin.real - target) / target,
                               (inductance_seen - inductance) / inductance])

    excess = target[-1] - r_dc
    fit = least_squares(residual, np.log([excess, 0.02 * inductance]))
    skin_r, skin_l = (float(value) for value in np.exp(fit.x))
    worst = np.max(np.abs(fit.fun))
    if worst > 0.1:
        raise ValueError(f"{name}: skin branch fit is off by {worst:.0%}")
    return PiModel(name, r_dc, skin_r, skin_l, inductance - skin_l,
                   spiral.substrate_capacitance())


@dataclass(frozen=True)
class SpiralDesign:
    name: str
    load_ohm: float
    node_capacitance: float
    shrink: float
    spiral: Spiral

    @property
    def flat_inductance(self):
        return maximally_flat_l(self.load_ohm, self.node_capacitance)

    @property
    def target_inductance(self):
        return self.shrink * self.flat_inductance


def _on_grid(value_um, step=GRID_UM):
    return abs(value_um / step - round(value_um / step)) < 1e-6


def read_design(path):
    """Read one blocks/spiral_*.toml and check its geometry against its target."""
    with open(path, "rb") as handle:
        data = tomllib.load(handle)
    try:
        geometry = data["geometry"]
        sizes = {key: float(geometry[key]) for key in ("width_um", "spacing_um", "outer_um", "feed_um")}
        spiral = Spiral(float(geometry["turns"]), sizes["width_um"] * 1e-6,
                        sizes["spacing_um"] * 1e-6, sizes["outer_um"] * 1e-6,
                        sizes["feed_um"] * 1e-6, geometry["underpass_vias"])
        design = SpiralDesign(str(data["name"]), float(data["load_ohm"]),
                              float(data["node_capacitance_ff"]) * 1e-15,
                              float(data["shrink"]), spiral)
    except KeyError as missing:
        raise ValueError(f"{path}: missing key {missing}") from None
    if not 0 < design.shrink <= 1:
        raise ValueError(f"{path}: shrink {design.shrink} is outside (0, 1]")

    # half the width must land on the grid too, because the centre lines do
    off_grid = [key for key, value in sizes.items() if not _on_grid(value)]
    if not _on_grid(sizes["width_um"] / 2):
        off_grid.append("width_um / 2")
    if off_grid:
        raise ValueError(f"{path}: {', '.join(off_grid)} off the {GRID_UM} um grid")

    error = spiral.inductance() / design.target_inductance - 1
    if abs(error) > 0.02:
        raise ValueError(
            f"{path}: geometry gives {spiral.inductance() * 1e9:.3f} nH, "
            f"target is {design.target_inductance * 1e9:.3f} nH")
    return design


def build(output, blocks=Path("blocks")):
    paths = sorted(Path(blocks).glob("spiral_*.toml"))
    if not paths:
        raise FileNotFoundError(f"no spiral_*.toml in {blocks}")
    lines = ["* generated by python3 -m saptx.spiral from "
             + " ".join(str(path) for path in paths) + ", do not edit"]
    for path in paths:
        design = read_design(path)
        model = pi_model(design.name, design.spiral)
        print(f"{design.name}: L {design.spiral.inductance() * 1e9:.3f} nH drawn, "
              f"{design.spiral.wheeler_inductance() * 1e9:.3f} nH Wheeler "
              f"(flat {design.flat_inductance * 1e9:.3f} nH x {design.shrink}), "
              f"R {model.series_r:.2f} ohm dc, {design.spiral.resistance(5e9):.2f} ohm at 5 GHz, "
              f"C {model.shunt_c * 1e15:.1f} fF")
        lines += ["", model.subckt()]

    output = Path(output)
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text("\n".join(lines) + "\n")
    print(f"wrote {output}")


def main(argv):
    if len(argv) != 1:
        print("usage: python3 -m saptx.spiral OUTPUT.sp", file=sys.stderr)
        return 2
    build(argv[0])
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
