"""TopMetal2 spiral models."""

import math
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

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


def maximally_flat_l(r, c):
    """Shunt-peaking inductance for a maximally flat gain, L = 0.4 R^2 C."""
    if r <= 0 or c <= 0:
        raise ValueError(f"load R and node C must be positive, got {r}, {c}")
    return 0.4 * r * r * c


def skin_depth(f, resistivity=SHEET_OHM * THICKNESS_M):
    if f <= 0:
        raise ValueError(f"frequency must be positive, got {f}")
    return math.sqrt(resistivity / (math.pi * f * MU0))


@dataclass(frozen=True)
class Spiral:
    turns: float
    width: float
    spacing: float
    outer: float

    def __post_init__(self):
        if self.turns < 1:
            raise ValueError(f"a spiral needs at least one turn, got {self.turns}")
        if self.width < MIN_WIDTH_M:
            raise ValueError(f"width {self.width * 1e6:.2f} um is under the TopMetal2 minimum")
        if self.spacing < MIN_SPACING_M:
            raise ValueError(f"spacing {self.spacing * 1e6:.2f} um is under the TopMetal2 minimum")
        if self.inner <= 0:
            raise ValueError(
                f"{self.turns} turns of {self.width * 1e6:.1f} um at {self.spacing * 1e6:.1f} um "
                f"spacing do not fit in {self.outer * 1e6:.1f} um")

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
        """Modified Wheeler formula (Mohan et al., square spiral)."""
        n = self.turns
        return WHEELER_K1 * MU0 * n * n * self.mean_diameter / (1 + WHEELER_K2 * self.fill_ratio)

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


def outer_for_inductance(target, turns, width, spacing, iterations=80):
    """Outer size that gives the target inductance, by bisection."""
    low = 2 * turns * width + 2 * (turns - 1) * spacing + 1e-9
    high = 2e-3
    if Spiral(turns, width, spacing, high).inductance() < target:
        raise ValueError(f"{target * 1e9:.3f} nH needs more than {turns} turns")
    for _ in range(iterations):
        middle = (low + high) / 2
        if Spiral(turns, width, spacing, middle).inductance() < target:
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


def read_design(path):
    """Read one blocks/spiral_*.toml and check its geometry against its target."""
    with open(path, "rb") as handle:
        data = tomllib.load(handle)
    try:
        geometry = data["geometry"]
        spiral = Spiral(float(geometry["turns"]), float(geometry["width_um"]) * 1e-6,
                        float(geometry["spacing_um"]) * 1e-6, float(geometry["outer_um"]) * 1e-6)
        design = SpiralDesign(str(data["name"]), float(data["load_ohm"]),
                              float(data["node_capacitance_ff"]) * 1e-15,
                              float(data["shrink"]), spiral)
    except KeyError as missing:
        raise ValueError(f"{path}: missing key {missing}") from None
    if not 0 < design.shrink <= 1:
        raise ValueError(f"{path}: shrink {design.shrink} is outside (0, 1]")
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
        print(f"{design.name}: L {design.spiral.inductance() * 1e9:.3f} nH "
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
