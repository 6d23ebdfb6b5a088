import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from saptx import spiral
from saptx.spiral import (Bar, Conductor, Segment, Spiral, check_conductor, conductor,
                          loop_inductance, maximally_flat_l, mutual_inductance,
                          partial_inductance, pi_model, self_inductance, skin_depth)

UM = 1e-6
MU0 = 4e-7 * math.pi


def write_design(path, name="spiral_test", load=200.0, node_ff=60.8, shrink=0.5, outer=None,
                 extra="feed_um = 10\nunderpass_vias = 4\n"):
    target = shrink * maximally_flat_l(load, node_ff * 1e-15)
    if outer is None:
        outer = round(spiral.outer_for_inductance(target, 2, 4 * UM, 2 * UM) / UM / 0.005) * 0.005
    path.write_text(
        f'name = "{name}"\nload_ohm = {load}\nnode_capacitance_ff = {node_ff}\nshrink = {shrink}\n'
        f"[geometry]\nturns = 2\nwidth_um = 4\nspacing_um = 2\nouter_um = {outer:.3f}\n{extra}")


# Exact mutual inductance of two parallel rectangular bars (Hoer and Love),
# whose self case is Ruehli's closed form for a bar, lengths in um
def _hoer_love_term(x, y, z):
    r = math.sqrt(x * x + y * y + z * z)

    def logarithm(a, b, c):
        across = math.hypot(b, c)
        return a * math.log((a + r) / across) if a != 0 and across > 0 else 0.0

    def angle(a, b, c):
        return math.atan(a * b / (c * r)) if a != 0 and b != 0 and c != 0 else 0.0

    return ((y * y * z * z / 4 - y ** 4 / 24 - z ** 4 / 24) * logarithm(x, y, z)
            + (x * x * z * z / 4 - x ** 4 / 24 - z ** 4 / 24) * logarithm(y, x, z)
            + (x * x * y * y / 4 - x ** 4 / 24 - y ** 4 / 24) * logarithm(z, x, y)
            + (x ** 4 + y ** 4 + z ** 4 - 3 * x * x * y * y - 3 * y * y * z * z - 3 * x * x * z * z) * r / 60
            - x * y * z ** 3 / 6 * angle(x, y, z) - x * y ** 3 * z / 6 * angle(x, z, y)
            - x ** 3 * y * z / 6 * angle(y, z, x))


def exact_bars(first, second):
    """Bars as ((x1, x2), (y1, y2), (z1, z2)) with the current along z."""
    (a1, a2), (b1, b2), (l1, l2) = first
    (e1, e2), (p1, p2), (m1, m2) = second
    qs = (e1 - a2, e2 - a2, e2 - a1, e1 - a1)
    rs = (p1 - b2, p2 - b2, p2 - b1, p1 - b1)
    ss = (m1 - l2, m2 - l2, m2 - l1, m1 - l1)
    total = sum((-1) ** (i + j + k) * _hoer_love_term(q, r, s)
                for i, q in enumerate(qs) for j, r in enumerate(rs) for k, s in enumerate(ss))
    volume = (a2 - a1) * (b2 - b1) * (e2 - e1) * (p2 - p1)
    return MU0 / (4 * math.pi) * total / volume * 1e-6


def exact_bar(length, width, thickness):
    return exact_bars(((0, width), (0, thickness), (0, length)),
                      ((0, width), (0, thickness), (0, length)))


def exact_loop(bars):
    """Loop inductance with every parallel pair taken exactly."""
    total = 0.0
    for first in bars:
        for second in bars:
            axis = next(index for index in range(3) if first.end[index] != first.start[index])
            if second.end[axis] == second.start[axis]:
                continue
            boxes = []
            for bar in (first, second):
                across = [other for other in range(3) if other != axis]
                section = [(bar.start[other] - size / 2, bar.start[other] + size / 2)
                           for other, size in zip(across, (bar.width, bar.thickness))]
                boxes.append((*section, tuple(sorted((bar.start[axis], bar.end[axis])))))
            sign = (math.copysign(1, first.end[axis] - first.start[axis])
                    * math.copysign(1, second.end[axis] - second.start[axis]))
            total += first.weight * second.weight * sign * exact_bars(*boxes)
    return total


# textbook case
def test_maximally_flat_textbook():
    print("200 ohm, 60.8 fF")
    assert maximally_flat_l(200, 60.8e-15) == pytest.approx(0.97e-9, rel=0.005)


def test_maximally_flat_rejects_nonpositive():
    with pytest.raises(ValueError):
        maximally_flat_l(0, 60e-15)
    with pytest.raises(ValueError):
        maximally_flat_l(200, -1e-15)


# skin depth of TopMetal2, rho = 11 mohm x 3 um
def test_skin_depth_known():
    assert skin_depth(5e9) == pytest.approx(1.2930e-6, rel=1e-3)
    assert skin_depth(20e9) == pytest.approx(skin_depth(5e9) / 2, rel=1e-9)
    with pytest.raises(ValueError):
        skin_depth(0)


def test_resistance_dc_and_high_frequency():
    coil = Spiral(2, 5 * UM, 2 * UM, 100 * UM)
    assert coil.dc_resistance() == pytest.approx(0.011 * 4 * 2 * 88 / 5, rel=1e-9)
    assert coil.resistance(1e6) == pytest.approx(coil.dc_resistance(), rel=1e-6)
    high = 200e9
    expected = coil.dc_resistance() * 3e-6 / (2 * skin_depth(high))
    assert coil.resistance(high) == pytest.approx(expected, rel=0.02)
    assert coil.resistance(5e9) > coil.resistance(1e9) > coil.dc_resistance()


# modified Wheeler, worked by hand: din 76 um, davg 88 um, fill 24/176
def test_wheeler_known():
    coil = Spiral(2, 5 * UM, 2 * UM, 100 * UM)
    assert coil.inner == pytest.approx(76 * UM)
    assert coil.wheeler_inductance() == pytest.approx(0.7528e-9, rel=1e-3)


def test_inductance_grows_as_turns_squared():
    two = Spiral(2, 3 * UM, 2 * UM, 300 * UM).drawn_inductance()
    four = Spiral(4, 3 * UM, 2 * UM, 300 * UM).drawn_inductance()
    print(f"L(4)/L(2) = {four / two:.2f}")
    assert 3.2 < four / two < 4.2


def test_capacitance_plate_term():
    coil = Spiral(2, 5 * UM, 2 * UM, 100 * UM)
    plate = 8.854e-12 * 4.1 * 5 * UM / 11.23e-6 * coil.length
    assert coil.substrate_capacitance() > 1.15 * plate
    assert coil.substrate_capacitance() < 1.15 * plate + 8.854e-12 * 4.1 * 2.8 * coil.length


@pytest.mark.parametrize("turns, width, spacing, outer", [
    (0, 4, 2, 60),
    (1, 4, 2, 60),
    (2.5, 4, 2, 60),
    (2, 4, 1, 60),
    (2, 1, 2, 60),
    (5, 10, 2, 80),
    (2, 3, 2, 22),
])
def test_bad_geometry_raises(turns, width, spacing, outer):
    with pytest.raises(ValueError):
        Spiral(turns, width * UM, spacing * UM, outer * UM)


def test_bad_feed_or_vias_raise():
    with pytest.raises(ValueError):
        Spiral(2, 3 * UM, 2 * UM, 40 * UM, feed=-1 * UM)
    with pytest.raises(ValueError):
        Spiral(2, 3 * UM, 2 * UM, 40 * UM, vias=0)


# drawn geometry of the predriver spiral at 37.34 um, feed 10 um, 4 vias
def test_conductor_is_one_clean_path():
    wire = conductor(Spiral(2, 3 * UM, 2 * UM, 37.34 * UM, 10 * UM, 4))
    segments = wire.segments
    print(f"{len(segments)} segments, {len(wire.vias)} vias, n at {wire.terminals['n']}")
    assert wire.terminals == {"p": (0.0, 0.0), "n": (0.0, 8.5)}
    assert segments[0].start == (0.0, 0.0) and segments[-1].end == wire.terminals["n"]
    assert [segment.layer for segment in segments] == ["TopMetal2"] * 9 + ["TopMetal1"] * 2

    # joined end to end, straight, plain floats on the 5 nm grid
    for before, after in zip(segments, segments[1:]):
        assert before.end == after.start
    for segment in segments:
        values = [*segment.start, *segment.end, segment.width,
                  segment.start_extension, segment.end_extension]
        assert all(type(value) is float for value in values)
        assert (segment.start[0] == segment.end[0]) != (segment.start[1] == segment.end[1])
        for edge in segment.rectangle():
            assert abs(edge / 0.005 - round(edge / 0.005)) < 1e-6

    # turns no closer than TM2.b, pieces that do not join included
    closest = min(spiral._distance(segments[i].rectangle(), segments[j].rectangle())
                  for i in range(9) for j in range(i + 2, 9))
    print(f"closest TopMetal2 pieces: {closest:.3f} um")
    assert closest == pytest.approx(2.0, abs=1e-9)

    # four vias in one column, enclosed by both metals by TV2.c and TV2.d
    assert len(wire.vias) == 4
    for x, y in wire.vias:
        for segment in segments[8:10]:
            left, bottom, right, top = segment.rectangle()
            assert min(x - left, right - x, y - bottom, top - y) - 0.45 >= 0.5 - 1e-9
    pitches = np.diff(sorted(y for _, y in wire.vias))
    assert pitches == pytest.approx([1.96] * 3)

    # lengths: p feed 11.5, outer turn 3 x 34.34 + 29.34, inner turn 29.34
    # + 2 x 24.34 + 16.95 down to the vias, then 3.89 and 16.5 on TopMetal1
    expected = 11.5 + 3 * 34.34 + 29.34 + 29.34 + 2 * 24.34 + 16.95 + 3.89 + 16.5
    assert wire.length == pytest.approx(expected, abs=1e-9)
    assert check_conductor(wire) is wire


def _replace(wire, index, **changes):
    segments = list(wire.segments)
    segments[index] = segments[index]._replace(**changes)
    return wire._replace(segments=tuple(segments))


def _garbled(kind):
    wire = conductor(Spiral(2, 3 * UM, 2 * UM, 37.34 * UM))
    if kind == "gap":
        return _replace(wire, 3, start=(45.84, 34.0), end=(11.5, 34.0))
    if kind == "diagonal":
        return _replace(wire, 3, end=(11.5, 30.0))
    if kind == "no vias":
        return wire._replace(vias=())
    if kind == "stray via":
        return wire._replace(vias=wire.vias + ((30.0, 0.0),))
    if kind == "narrow":
        return _replace(wire, 2, width=1.5)
    if kind == "unknown layer":
        return _replace(wire, 2, layer="Metal5")
    if kind == "terminal":
        return wire._replace(terminals={"p": (0.0, 0.0), "n": (0.0, 9.0)})
    if kind == "too close":
        hairpin = (Segment((0.0, 0.0), (10.0, 0.0), 3.0, "TopMetal2", 0.0, 1.5),
                   Segment((10.0, 0.0), (10.0, 4.5), 3.0, "TopMetal2", 1.5, 1.5),
                   Segment((10.0, 4.5), (0.0, 4.5), 3.0, "TopMetal2", 1.5, 0.0))
        return Conductor(hairpin, (), {"p": (0.0, 0.0), "n": (0.0, 4.5)})
    raise AssertionError(kind)


@pytest.mark.parametrize("kind", ["gap", "diagonal", "no vias", "stray via", "narrow",
                                  "unknown layer", "terminal", "too close"])
def test_garbled_conductor_raises(kind):
    with pytest.raises(ValueError):
        partial_inductance(_garbled(kind))


# Rosa's bar formula against Ruehli's exact one, from a cube to a long bar
@pytest.mark.parametrize("length, width, thickness, tolerance", [
    (3, 3, 3, 0.015),
    (6, 3, 3, 0.015),
    (30, 3, 3, 0.005),
    (300, 3, 3, 0.001),
    (100, 10, 1, 0.005),
])
def test_bar_self_inductance_exact(length, width, thickness, tolerance):
    bar = Bar((0.0, 0.0, 0.0), (float(length), 0.0, 0.0), width, thickness)
    exact = exact_bar(length, width, thickness)
    print(f"{length} um bar: {self_inductance(bar) * 1e12:.3f} pH against {exact * 1e12:.3f} pH")
    assert self_inductance(bar) == pytest.approx(exact, rel=tolerance)


# long bar: (mu0 l / 2 pi)(ln(2l / g) - 1), g = 0.44705 a for a square section
def test_bar_self_inductance_long_limit():
    length, side = 1e5, 3.0
    expected = MU0 / (2 * math.pi) * length * UM * (math.log(2 * length / (0.44705 * side)) - 1)
    bar = Bar((0.0, 0.0, 0.0), (0.0, length, 0.0), side, side)
    print(f"{length} um bar: {self_inductance(bar) * 1e9:.4f} nH against {expected * 1e9:.4f} nH")
    assert self_inductance(bar) == pytest.approx(expected, rel=2e-4)


def _neumann(a1, a2, b1, b2, distance, points=4000):
    """Mutual inductance of two parallel filaments by a midpoint double sum, in H."""
    step_a, step_b = (a2 - a1) / points, (b2 - b1) / points
    x = a1 + (np.arange(points) + 0.5) * step_a
    y = b1 + (np.arange(points) + 0.5) * step_b
    kernel = 1 / np.hypot(x[:, None] - y[None, :], distance)
    return MU0 / (4 * math.pi) * kernel.sum() * step_a * step_b * UM


# Grover's equal filaments: (mu0 l / 2 pi)(asinh(l/d) - sqrt(1 + d^2/l^2) + d/l)
def test_parallel_filaments():
    thin = 1e-3
    length, distance = 100.0, 10.0
    first = Bar((0.0, 0.0, 0.0), (length, 0.0, 0.0), thin, thin)
    second = Bar((0.0, distance, 0.0), (length, distance, 0.0), thin, thin)
    expected = MU0 / (2 * math.pi) * length * UM * (
        math.asinh(length / distance) - math.sqrt(1 + (distance / length) ** 2) + distance / length)
    print(f"equal filaments: {mutual_inductance(first, second) * 1e12:.4f} pH, "
          f"Grover {expected * 1e12:.4f} pH")
    assert mutual_inductance(first, second) == pytest.approx(expected, rel=1e-6)
    assert mutual_inductance(second, first) == pytest.approx(expected, rel=1e-6)
    assert expected == pytest.approx(_neumann(0, length, 0, length, distance), rel=1e-4)

    # unequal and offset, and the current reversed in one of them
    offset = Bar((60.0, 0.0, distance), (130.0, 0.0, distance), thin, thin)
    numeric = _neumann(0, length, 60, 130, distance)
    assert mutual_inductance(first, offset) == pytest.approx(numeric, rel=1e-4)
    reversed_ = offset._replace(start=offset.end, end=offset.start)
    assert mutual_inductance(first, reversed_) == pytest.approx(-numeric, rel=1e-4)

    # no coupling at right angles
    across = Bar((0.0, 20.0, 0.0), (0.0, 120.0, 0.0), thin, thin)
    assert mutual_inductance(first, across) == 0.0


# Square of rectangular wire (Grover):
# L = (2 mu0 a / pi)(ln(a / (w + t)) + 0.2235 (w + t) / a + 0.726)
@pytest.mark.parametrize("side", [200.0, 1000.0])
def test_square_loop(side):
    width = thickness = 3.0
    corners = [(0.0, 0.0), (side, 0.0), (side, side), (0.0, side), (0.0, 0.0)]
    bars = [Bar((*a, 0.0), (*b, 0.0), width, thickness) for a, b in zip(corners, corners[1:])]
    expected = 2 * MU0 * side * UM / math.pi * (
        math.log(side / (width + thickness)) + 0.2235 * (width + thickness) / side + 0.726)
    total = loop_inductance(bars)
    print(f"{side} um square: {total * 1e9:.4f} nH, Grover {expected * 1e9:.4f} nH")
    assert total == pytest.approx(expected, rel=0.003)
    assert total < sum(self_inductance(bar) for bar in bars)


# every pair of the drawn spirals against the exact bar formula
@pytest.mark.parametrize("outer", [37.34, 43.45, 150.0])
def test_spiral_sum_against_exact_bars(outer):
    bars = spiral.conductor_bars(conductor(Spiral(2, 3 * UM, 2 * UM, outer * UM)))
    summed, exact = loop_inductance(bars), exact_loop(bars)
    print(f"{outer} um: {summed * 1e9:.4f} nH, exact bars {exact * 1e9:.4f} nH")
    assert summed == pytest.approx(exact, rel=0.01)


# A 2-turn spiral drawn as two closed squares, with the mutual term by a
# Neumann sum over the centre lines
def test_two_loops_against_neumann():
    def square(side, inset):
        low, high = inset, inset + side
        corners = [(low, low), (high, low), (high, high), (low, high), (low, low)]
        return [Bar((*a, 0.0), (*b, 0.0), 3.0, 3.0) for a, b in zip(corners, corners[1:])]

    outer, inner = square(34.34, 0.0), square(24.34, 5.0)
    mutual = sum(mutual_inductance(a, b) for a in outer for b in inner)
    numeric = 0.0
    for a in outer:
        for b in inner:
            axis = 0 if a.start[0] != a.end[0] else 1
            if b.start[axis] == b.end[axis]:
                continue
            other = 1 - axis
            sign = (math.copysign(1, a.end[axis] - a.start[axis])
                    * math.copysign(1, b.end[axis] - b.start[axis]))
            numeric += sign * _neumann(*sorted((a.start[axis], a.end[axis])),
                                       *sorted((b.start[axis], b.end[axis])),
                                       abs(a.start[other] - b.start[other]), points=1500)
    print(f"mutual of the two turns: {mutual * 1e12:.2f} pH, Neumann {numeric * 1e12:.2f} pH")
    assert mutual == pytest.approx(numeric, rel=0.005)


# The closed form has no width term beyond the fill ratio, so it is only
# checked where both should hold, on hollow spirals of 100 to 200 um.
@pytest.mark.parametrize("outer", [100.0, 150.0, 200.0])
def test_drawn_and_wheeler_agree_on_large_spirals(outer):
    coil = Spiral(2, 3 * UM, 2 * UM, outer * UM)
    ratio = coil.drawn_inductance() / coil.wheeler_inductance()
    print(f"{outer} um: drawn / Wheeler = {ratio:.3f}")
    assert abs(ratio - 1) < 0.08


def test_geometry_loads_without_scipy():
    script = ("import sys; sys.modules['scipy'] = None\n"
              "from saptx.spiral import Spiral, conductor\n"
              "print(len(conductor(Spiral(2, 3e-6, 2e-6, 40e-6)).segments))\n")
    result = subprocess.run([sys.executable, "-c", script], capture_output=True, text=True,
                            cwd=Path(__file__).resolve().parent.parent)
    print(result.stdout.strip(), result.stderr.strip())
    assert result.returncode == 0 and result.stdout.strip() == "11"


def test_outer_for_inductance_hits_target():
    outer = spiral.outer_for_inductance(0.5e-9, 3, 4 * UM, 2 * UM)
    assert Spiral(3, 4 * UM, 2 * UM, outer).inductance() == pytest.approx(0.5e-9, rel=1e-4)
    with pytest.raises(ValueError):
        spiral.outer_for_inductance(0.01e-9, 3, 4 * UM, 2 * UM)


def test_pi_model_follows_r_and_l():
    coil = Spiral(3, 4 * UM, 2 * UM, 60 * UM)
    model = pi_model("spiral_test", coil)
    for frequency in (1e8, 1e9, 5e9, 1e10):
        impedance = model.series_impedance(frequency)
        print(f"{frequency:.0e} Hz: {impedance.real:.3f} ohm against {coil.resistance(frequency):.3f}")
        assert impedance.real == pytest.approx(coil.resistance(frequency), rel=0.05)
        assert impedance.imag / (2 * math.pi * frequency) == pytest.approx(coil.inductance(), rel=0.03)
    text = model.subckt()
    assert text.splitlines()[0] == ".subckt spiral_test p n"
    assert "Cp p 0" in text and "Cn n 0" in text


def test_build_writes_every_model(tmp_path, capsys):
    write_design(tmp_path / "spiral_a.toml", name="spiral_a")
    write_design(tmp_path / "spiral_b.toml", name="spiral_b", load=150.0, node_ff=80.0)
    output = tmp_path / "out" / "spirals.sp"
    spiral.build(output, tmp_path)
    lines = output.read_text().splitlines()
    assert lines[0].startswith("* generated by python3 -m saptx.spiral")
    assert ".subckt spiral_a p n" in lines and ".subckt spiral_b p n" in lines
    progress = capsys.readouterr().out
    assert "nH drawn" in progress and "nH Wheeler" in progress


def test_build_rejects_geometry_off_target(tmp_path):
    write_design(tmp_path / "spiral_a.toml", outer=150)
    with pytest.raises(ValueError):
        spiral.build(tmp_path / "spirals.sp", tmp_path)


def test_build_rejects_off_grid(tmp_path):
    write_design(tmp_path / "spiral_a.toml")
    text = (tmp_path / "spiral_a.toml").read_text().replace("feed_um = 10", "feed_um = 10.002")
    (tmp_path / "spiral_a.toml").write_text(text)
    with pytest.raises(ValueError, match="grid"):
        spiral.build(tmp_path / "spirals.sp", tmp_path)


def test_build_rejects_missing_key(tmp_path):
    (tmp_path / "spiral_a.toml").write_text('name = "spiral_a"\nload_ohm = 100\n')
    with pytest.raises(ValueError):
        spiral.build(tmp_path / "spirals.sp", tmp_path)
    write_design(tmp_path / "spiral_a.toml", extra="underpass_vias = 4\n")
    with pytest.raises(ValueError, match="feed_um"):
        spiral.build(tmp_path / "spirals.sp", tmp_path)


def test_build_rejects_garbled_file(tmp_path):
    (tmp_path / "spiral_a.toml").write_text("name = \n[geometry\n")
    with pytest.raises(Exception):
        spiral.build(tmp_path / "spirals.sp", tmp_path)


def test_build_without_designs_raises(tmp_path):
    with pytest.raises(FileNotFoundError):
        spiral.build(tmp_path / "spirals.sp", tmp_path)


def test_committed_designs_read():
    paths = sorted(Path("blocks").glob("spiral_*.toml"))
    assert paths, "no blocks/spiral_*.toml"
    for path in paths:
        design = spiral.read_design(path)
        print(f"{path}: {design.spiral.inductance() * 1e9:.3f} nH")
        assert design.spiral.inductance() == pytest.approx(design.target_inductance, rel=0.02)

