"""Peaking and bandwidth from an AC table."""

import os
import sys
from pathlib import Path

import numpy as np

REFERENCE_HZ = 100e6
LIMIT_HZ = 5e9


def read_table(path):
    """Frequency and complex gain from a wrdata file (frequency, real, imaginary)."""
    path = Path(path)
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if lines and not _is_number(lines[0][0]):
        lines = lines[1:]
    if len(lines) < 3:
        raise ValueError(f"{path}: fewer than three data lines")
    rows = []
    for number, fields in enumerate(lines, 1):
        if len(fields) != 3 or not all(_is_number(field) for field in fields):
            raise ValueError(f"{path}: line {number} is not 'frequency real imaginary': {fields}")
        rows.append([float(field) for field in fields])
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise ValueError(f"{path}: non-finite value")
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
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
