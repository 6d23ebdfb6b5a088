"""Peaking, bandwidth and step overshoot from AC and transient tables."""

import os
import sys
from pathlib import Path

import numpy as np

REFERENCE_HZ = 100e6
LIMIT_HZ = 5e9

# the whole band reaches at least this multiple of the bandwidth
BAND_MULTIPLE = 3

# The settled level between two steps is the median of the middle third of
# the record between them, which may spread by this share of the step.
SETTLED_TOLERANCE = 0.05

# Mid-level crossings closer than this share of the longest dwell belong to
# one step that rings through its own middle.
RINGING_SHARE = 0.25

MIN_SEGMENT_POINTS = 20

COMPANIONS = ("collector", "shorted", "step", "step_light")


class UnsettledStep(ValueError):
    """A step record that never settles, so no overshoot or delay can be read from it."""


def _read_columns(path, layout, minimum):
    """Rows of numbers from a wrdata file, each with the named columns, after an optional header."""
    path = Path(path)
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if lines and not _is_number(lines[0][0]):
        lines = lines[1:]
    if len(lines) < minimum:
        raise ValueError(f"{path}: fewer than {minimum} data lines")
    rows = []
    for number, fields in enumerate(lines, 1):
        if len(fields) != len(layout) or not all(_is_number(field) for field in fields):
            raise ValueError(f"{path}: line {number} is not '{' '.join(layout)}': {fields}")
        rows.append([float(field) for field in fields])
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise ValueError(f"{path}: non-finite value")
    return table


def read_table(path):
    """Frequency and complex gain from a wrdata file (frequency, real, imaginary)."""
    table = _read_columns(path, ("frequency", "real", "imaginary"), 3)
    frequency = table[:, 0]
    if np.any(np.diff(frequency) <= 0):
        raise ValueError(f"{path}: frequencies do not rise")
    return frequency, table[:, 1] + 1j * table[:, 2]


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def _check_span(frequency):
    if frequency[0] > REFERENCE_HZ or frequency[-1] < LIMIT_HZ:
        raise ValueError(
            f"table spans {frequency[0]:.3g} to {frequency[-1]:.3g} Hz, "
            f"it must cover {REFERENCE_HZ:.3g} to {LIMIT_HZ:.3g} Hz")


def _at(frequency, values, point):
    return np.interp(np.log(point), np.log(frequency), values)


def group_delay(frequency, gain):
    phase = np.unwrap(np.angle(gain))
    return -np.gradient(phase, 2 * np.pi * frequency)


def peaking_db(frequency, gain):
    _check_span(frequency)
    magnitude_db = 20 * np.log10(np.abs(gain))
    band = (frequency >= REFERENCE_HZ) & (frequency <= LIMIT_HZ)
    rise = np.max(magnitude_db[band]) - _at(frequency, magnitude_db, REFERENCE_HZ)
    return max(0.0, float(rise))


def delay_peaking_ps(frequency, gain):
    _check_span(frequency)
    delay = group_delay(frequency, gain)
    band = (frequency >= REFERENCE_HZ) & (frequency <= LIMIT_HZ)
    rise = np.max(delay[band]) - _at(frequency, delay, REFERENCE_HZ)
    return max(0.0, float(rise)) * 1e12


def bandwidth_ghz(frequency, gain):
    _check_span(frequency)
    magnitude_db = 20 * np.log10(np.abs(gain))
    floor = _at(frequency, magnitude_db, REFERENCE_HZ) - 10 * np.log10(2)
    above = frequency > REFERENCE_HZ
    below = np.nonzero(above & (magnitude_db < floor))[0]
    if len(below) == 0:
        raise ValueError(f"gain stays within 3 dB up to {frequency[-1]:.3g} Hz, extend the sweep")
    last = below[0]
    first = last - 1
    # interpolate the crossing in log frequency
    fraction = (magnitude_db[first] - floor) / (magnitude_db[first] - magnitude_db[last])
    crossing = np.exp(np.log(frequency[first])
                      + fraction * (np.log(frequency[last]) - np.log(frequency[first])))
    return float(crossing) / 1e9


def whole_band_peaking_db(frequency, gain, bandwidth_hz):
    """Rise of the gain above its reference value anywhere up to the sweep's end."""
    _check_span(frequency)
    if bandwidth_hz <= 0:
        raise ValueError(f"bandwidth must be positive, got {bandwidth_hz:.3g} Hz")
    if frequency[-1] < BAND_MULTIPLE * bandwidth_hz:
        raise ValueError(
            f"sweep ends at {frequency[-1]:.3g} Hz, under {BAND_MULTIPLE} times "
            f"the bandwidth of {bandwidth_hz:.3g} Hz")
    magnitude_db = 20 * np.log10(np.abs(gain))
    band = frequency >= REFERENCE_HZ
    rise = np.max(magnitude_db[band]) - _at(frequency, magnitude_db, REFERENCE_HZ)
    return max(0.0, float(rise))


def share_pct(bandwidth, bandwidth_shorted):
    """Bandwidth that the spiral adds, in percent of the bandwidth without it."""
    if bandwidth <= 0 or bandwidth_shorted <= 0:
        raise ValueError(f"bandwidths must be positive, got {bandwidth} and {bandwidth_shorted}")
    return (bandwidth / bandwidth_shorted - 1) * 100


def read_step(path):
    """Time and two signals from a wrdata file of two transient vectors."""
    table = _read_columns(path, ("time", "first", "time", "second"), MIN_SEGMENT_POINTS)
    if np.any(table[:, 0] != table[:, 2]):
        raise ValueError(f"{path}: the two time columns differ")
    time = table[:, 0]
    if np.any(np.diff(time) <= 0):
        raise ValueError(f"{path}: times do not rise")
    return time, table[:, 1], table[:, 3]


def _edges(time, signal):
    """Uniform resampling, then each step as (record after it, level before, level after, crossing)."""
    step = np.min(np.diff(time))
    points = min(int(round((time[-1] - time[0]) / step)) + 1, 1_000_000)
    uniform = np.linspace(time[0], time[-1], points)
    values = np.interp(uniform, time, signal)

    start = values[0]
    far = values[np.argmax(np.abs(values - start))]
    if far == start:
        raise ValueError("signal never leaves its starting level")
    middle = (start + far) / 2
    above = values > middle
    crossings = np.nonzero(above[1:] != above[:-1])[0] + 1
    if len(crossings) == 0:
        raise ValueError("signal has no step")

    # group the crossings of each step
    bounds = np.array([0, *crossings, len(values)])
    longest = np.max(np.diff(bounds))
    groups = [[crossings[0]]]
    for previous, crossing in zip(crossings[:-1], crossings[1:]):
        if crossing - previous > RINGING_SHARE * longest:
            groups.append([crossing])
        else:
            groups[-1].append(crossing)

    # settled level of each dwell
    starts = [0] + [group[-1] for group in groups]
    ends = [group[0] for group in groups] + [len(values)]
    levels = []
    for first, last in zip(starts, ends):
        if last - first < MIN_SEGMENT_POINTS:
            raise UnsettledStep(f"steps at {uniform[first]:.4g} s are too close to settle")
        third = (last - first) // 3
        low, level, high = np.percentile(values[first + third:last - third], [25, 50, 75])
        levels.append((float(level), float(high - low)))

    edges = []
    for number, group in enumerate(groups):
        (before, before_spread), (after, after_spread) = levels[number], levels[number + 1]
        size = after - before
        if len(group) % 2 == 0 or size == 0:
            raise UnsettledStep(f"signal returns to its level after {uniform[group[0]]:.4g} s")
        if max(before_spread, after_spread) > SETTLED_TOLERANCE * abs(size):
            raise UnsettledStep(f"signal does not settle around the step at {uniform[group[0]]:.4g} s")
        # cross at the middle of the two settled levels, not of the extremes
        halfway = (before + after) / 2
        settled = starts[number] + (ends[number] - starts[number]) // 3
        passed = (values[settled:ends[number + 1]] - halfway) * np.sign(size) > 0
        if not passed.any() or passed[0]:
            raise UnsettledStep(f"signal does not pass its middle at {uniform[group[0]]:.4g} s")
        index = settled + int(np.argmax(passed))
        fraction = (halfway - values[index - 1]) / (values[index] - values[index - 1])
        crossing = uniform[index - 1] + fraction * (uniform[index] - uniform[index - 1])
        edges.append((values[group[0]:ends[number + 1]], before, after, crossing))
    return edges


def overshoot_pct(time, signal):
    """Largest overshoot over every step of the record, in percent of the step."""
    worst = 0.0
    for values, before, after, _ in _edges(time, signal):
        size = after - before
        beyond = (np.max(values) - after) if size > 0 else (after - np.min(values))
        worst = max(worst, float(beyond / abs(size)) * 100)
    return worst


def crossing_times(time, signal):
    return np.array([edge[3] for edge in _edges(time, signal)])


def delay_skew_ps(time, signal, light_time, light_signal):
    """Mean mid-level crossing delay of the first record after the second's, in ps."""
    heavy = crossing_times(time, signal)
    light = crossing_times(light_time, light_signal)
    if len(heavy) != len(light):
        raise ValueError(f"records hold {len(heavy)} and {len(light)} steps")
    return float(np.mean(heavy - light)) * 1e12


def companion_paths(path):
    """Tables that a deck writes beside its main table, all of them or none."""
    path = Path(path)
    paths = {name: path.with_name(f"{path.stem}_{name}{path.suffix}") for name in COMPANIONS}
    present = [name for name, companion in paths.items() if companion.exists()]
    if not present:
        return None
    if len(present) != len(paths):
        missing = [str(companion) for companion in paths.values() if not companion.exists()]
        raise FileNotFoundError(f"{path}: companion tables missing: {', '.join(missing)}")
    return paths


def step_figures(path, frequency, gain):
    """Figures from the companion tables, as (name, value) pairs.

    A step that never settles leaves its figures out, with the reason on
    stderr, so that their rows fail as not measured while the AC rows are
    still judged.
    """
    paths = companion_paths(path)
    if paths is None:
        return []
    bandwidth = bandwidth_ghz(frequency, gain)
    collector_frequency, collector = read_table(paths["collector"])
    shorted_frequency, shorted = read_table(paths["shorted"])
    time, output, collector_step = read_step(paths["step"])
    light_time, light_output, _ = read_step(paths["step_light"])

    bandwidth_shorted = bandwidth_ghz(shorted_frequency, shorted)
    figures = [
        ("collector_peaking_db",
         whole_band_peaking_db(collector_frequency, collector, bandwidth * 1e9)),
        ("band_peaking_db", whole_band_peaking_db(frequency, gain, bandwidth * 1e9)),
        ("bandwidth_shorted_ghz", bandwidth_shorted),
        ("spiral_share_pct", share_pct(bandwidth, bandwidth_shorted)),
    ]
    try:
        collector_overshoot = overshoot_pct(time, collector_step)
        output_overshoot = overshoot_pct(time, output)
        skew = delay_skew_ps(time, output, light_time, light_output)
    except UnsettledStep as error:
        print(f"step figures not measured: {error}", file=sys.stderr)
        return figures
    return figures + [
        ("collector_overshoot_pct", collector_overshoot),
        ("output_overshoot_pct", output_overshoot),
        ("step_overshoot_pct", max(collector_overshoot, output_overshoot)),
        ("delay_skew_ps", skew),
    ]


def main(argv):
    if len(argv) != 1:
        print("usage: python3 -m saptx.ac TABLE", file=sys.stderr)
        return 2

    # A signoff post script starts in the project root, while the deck wrote
    # its table in the run folder.
    path = Path(argv[0])
    if not path.is_absolute() and "SIGNOFF_DIR" in os.environ:
        path = Path(os.environ["SIGNOFF_DIR"]) / path
    frequency, gain = read_table(path)
    print(f"peaking_db = {peaking_db(frequency, gain):.4f}")
    print(f"delay_peaking_ps = {delay_peaking_ps(frequency, gain):.4f}")
    print(f"bandwidth_ghz = {bandwidth_ghz(frequency, gain):.4f}")

    # figures of the tables beside it
    for name, value in step_figures(path, frequency, gain):
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
