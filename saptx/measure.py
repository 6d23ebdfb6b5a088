"""Lane waveform measurements"""

from dataclasses import dataclass
from itertools import combinations

import numpy as np
from scipy.integrate import trapezoid

from saptx.netlist import GROUND, HBT, LV_MOS, vector_name


class MeasureError(ValueError):
    pass


@dataclass(frozen=True)
class BitCheck:
    bit_errors: int
    bits_compared: int
    latency: float
    shift: int
    phase: float
    first: int


@dataclass(frozen=True)
class Worst:
    value: float
    device: str
    terminals: tuple
    time: float = float("nan")


# waveform access

def waveform(time, volts):
    time = np.asarray(time, dtype=float)
    volts = np.asarray(volts, dtype=float)
    if time.ndim != 1 or time.shape != volts.shape or len(time) < 2:
        raise MeasureError(f"waveform needs equal time and value arrays, got {time.shape} and {volts.shape}")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(volts))):
        raise MeasureError("waveform holds non-finite values")
    if np.any(np.diff(time) < 0):
        raise MeasureError("waveform time runs backwards")
    return time, volts


def sample(time, volts, instants):
    """Interpolate the waveform at the instants, which must lie inside it."""
    instants = np.asarray(instants, dtype=float)
    if instants.min() < time[0] or instants.max() > time[-1]:
        raise MeasureError(
            f"sampling from {instants.min():.4g} s to {instants.max():.4g} s falls outside "
            f"the waveform ({time[0]:.4g} s to {time[-1]:.4g} s)"
        )
    return np.interp(instants, time, volts)


def window(time, values, start, stop):
    """Return the samples between start and stop with both ends interpolated."""
    if not start < stop:
        raise MeasureError(f"window start {start} s is not before its stop {stop} s")
    inside = (time > start) & (time < stop)
    instants = np.concatenate([[start], time[inside], [stop]])
    return instants, sample(time, values, instants)


def bit_array(sent):
    bits = np.asarray(sent)
    if bits.ndim != 1 or not len(bits) or np.any((bits != 0) & (bits != 1)):
        raise MeasureError("sent bits must be a non-empty sequence of 0 and 1")
    return bits.astype(np.uint8)


# bit recovery

def compared_bits(latency, unit_interval, settle, count, sent_length):
    """Indices of the `count` bits whose sampling instants come first after `settle`."""
    first = max(0, int(np.ceil((settle - latency) / unit_interval - 1e-9)))
    if first + count > sent_length:
        raise MeasureError(
            f"comparing bits {first} to {first + count - 1} needs more than the {sent_length} bits sent"
        )
    return first + np.arange(count)


def errors_at(time, volts, unit_interval, sent, latency, settle, count):
    bits = compared_bits(latency, unit_interval, settle, count, len(sent))
    received = sample(time, volts, latency + bits * unit_interval) > 0
    return int(np.count_nonzero(received != sent[bits]))


def compare_bits(time, volts, unit_interval, sent, settle, count, max_shift, min_shift=0, phases=32):
    """Find the latency of the differential waveform and count its bit errors.

    Bit k of `sent` is sampled at latency + k * unit_interval. The latency is
    searched over whole bits `min_shift` to `max_shift` and `phases` steps within a bit,
    and the `count` bits sampled first after `settle` are compared. Polarity and
    order are taken as given, so an inverted or reordered lane shows errors.
    """
    time, volts = waveform(time, volts)
    sent = bit_array(sent)
    if count < 1 or not 0 <= min_shift <= max_shift or phases < 2:
        raise MeasureError(f"no search over {count} bits, shifts {min_shift} to {max_shift}, {phases} phases")

    # count errors at every latency on the grid
    step = unit_interval / phases
    latencies = (np.arange(min_shift * phases, (max_shift + 1) * phases) + 0.5) * step
    errors = np.array([
        errors_at(time, volts, unit_interval, sent, latency, settle, count) for latency in latencies
    ])

    # sample at the middle of the longest run of fewest errors
    fewest = errors.min()
    start, length = longest_run(errors == fewest)
    latency = float(latencies[start] + (length - 1) / 2 * step)
    shift = int(latency // unit_interval)
    first = int(compared_bits(latency, unit_interval, settle, count, len(sent))[0])
    return BitCheck(
        bit_errors=errors_at(time, volts, unit_interval, sent, latency, settle, count),
        bits_compared=count,
        latency=latency,
        shift=shift,
        phase=latency - shift * unit_interval,
        first=first,
    )


def longest_run(flags):
    best_start, best_length, start = 0, 0, None
    for index, flag in enumerate(list(flags) + [False]):
        if flag and start is None:
            start = index
        elif not flag and start is not None:
            if index - start > best_length:
                best_start, best_length = start, index - start
            start = None
    return best_start, best_length


# eye

def eye_openings(time, volts, unit_interval, sent, check, offsets):
    """Smallest one-level minus largest zero-level at each offset from the sampling instant."""
    time, volts = waveform(time, volts)
    sent = bit_array(sent)
    bits = check.first + np.arange(check.bits_compared)
    if bits[-1] >= len(sent):
        raise MeasureError("the bit check names bits beyond those sent")
    ones = sent[bits] == 1
    if ones.all() or not ones.any():
        raise MeasureError("the compared bits need both ones and zeros for an eye")

    openings = []
    for offset in offsets:
        levels = sample(time, volts, check.latency + offset + bits * unit_interval)
        openings.append(levels[ones].min() - levels[~ones].max())
    return np.array(openings)


def eye_height_mv(time, volts, unit_interval, sent, check, steps=128):
    offsets = (np.arange(steps) / steps - 0.5) * unit_interval
    return 1e3 * eye_openings(time, volts, unit_interval, sent, check, offsets).max()


def open_width(offsets, margin):
    """Width, in the units of offsets, of the open region around the largest margin, edges interpolated."""
    best = int(np.argmax(margin))
    if margin[best] <= 0:
        return 0.0

    # walk out to the first closed offset on each side
    left, right = best, best
    while left > 0 and margin[left - 1] > 0:
        left -= 1
    while right < len(margin) - 1 and margin[right + 1] > 0:
        right += 1
    if left == 0 or right == len(margin) - 1:
        raise MeasureError("the eye stays open across the whole scan, so the waveform carries no data")

    # place each edge where the opening crosses the threshold
    def crossing(inner, outer):
        fraction = margin[inner] / (margin[inner] - margin[outer])
        return offsets[inner] + fraction * (offsets[outer] - offsets[inner])

    return crossing(right, right + 1) - crossing(left, left - 1)


def eye_width_ui(time, volts, unit_interval, sent, check, threshold_mv=0.0, steps=128):
    """Share of the UI, around the best phase, where the opening exceeds the threshold."""
    offsets = np.linspace(-unit_interval, unit_interval, 2 * steps + 1)
    margin = eye_openings(time, volts, unit_interval, sent, check, offsets) - threshold_mv * 1e-3
    return open_width(offsets, margin) / unit_interval


# supply

def vdd_bounce_mv(time, volts, start, stop):
    """Peak-to-peak of the rail between start and stop."""
    time, volts = waveform(time, volts)
    _, rail = window(time, volts, start, stop)
    return 1e3 * (rail.max() - rail.min())


def ffe_current_ma(time, emitter_currents, start, stop):
    """Mean total tail current of the FFE bank between start and stop, in mA.

    Each entry is one switching transistor's emitter current as the kit's
    model reports it, negative while current leaves the emitter, so the two
    emitters of a segment sum to that segment's tail current.
    """
    if not len(emitter_currents):
        raise MeasureError("no FFE emitter currents given")
    total = np.zeros(len(np.asarray(time)))
    for number, amps in enumerate(emitter_currents):
        amps = np.asarray(amps, dtype=float)
        if amps.shape != total.shape:
            raise MeasureError(f"emitter current {number} has {amps.shape} points where time has {total.shape}")
        total -= amps
    time, total = waveform(time, total)
    instants, total = window(time, total, start, stop)
    mean = trapezoid(total, instants) / (stop - start)
    if mean <= 0:
        raise MeasureError(f"the FFE bank carries {mean * 1e3:.3g} mA, so the emitter current sign is suspect")
    return 1e3 * mean


def energy_pj_per_bit(time, supplies, start, stop, unit_interval):
    """Energy drawn from the supplies between start and stop, per bit sent.

    Each supply is a pair (volts, amps) with amps the ngspice current of the
    source, which flows into its positive terminal, so E = -integral(v * i dt).
    """
    if not supplies:
        raise MeasureError("no supplies given")
    bits = (stop - start) / unit_interval
    total = 0.0
    for number, (volts, amps) in enumerate(supplies):
        time, power = waveform(time, -np.asarray(volts, float) * np.asarray(amps, float))
        instants, power = window(time, power, start, stop)
        energy = trapezoid(power, instants)
        if energy <= 0:
            raise MeasureError(f"supply {number} delivers no energy, so its current sign is suspect")
        total += energy
    return 1e12 * total / bits


# device stress

def node_voltage(vectors, net, length):
    if net == GROUND:
        return np.zeros(length)
    name = vector_name(net)
    if name not in vectors:
        raise MeasureError(f"node voltage {name} was not saved")
    values = np.asarray(vectors[name], dtype=float)
    if values.shape != (length,):
        raise MeasureError(f"{name} has {values.shape} points where time has {length}")
    return values


def device_worsts(devices, vectors, cells, pairs):
    """Each listed device's largest v(first) - v(second) over the terminal pairs and every time point."""
    chosen = [device for device in devices if device.cell in cells]
    if not chosen:
        raise MeasureError(f"no device of {sorted(cells)} in the netlist")
    if "time" not in vectors:
        raise MeasureError("the vectors hold no time")
    time = np.asarray(vectors["time"], dtype=float)
    length = len(time)
    if length < 1:
        raise MeasureError("the vectors hold no time points")
    worsts = []
    for device in chosen:
        best = None
        for first, second in pairs:
            difference = (node_voltage(vectors, device.nets[first], length)
                          - node_voltage(vectors, device.nets[second], length))
            index = int(np.argmax(difference))
            if not np.isfinite(difference[index]):
                raise MeasureError(f"{device.name} has non-finite terminal voltages")
            if best is None or difference[index] > best.value:
                best = Worst(float(difference[index]), device.name, (first, second), float(time[index]))
        worsts.append(best)
    return worsts


def largest(worsts):
    if not worsts:
        raise MeasureError("no device to judge")
    return max(worsts, key=lambda worst: worst.value)


def largest_by_group(worsts, group_of):
    """The largest of each group, with group_of mapping a device name to its group."""
    groups = {}
    for worst in worsts:
        group = group_of(worst.device)
        if group not in groups or worst.value > groups[group].value:
            groups[group] = worst
    if not groups:
        raise MeasureError("no device to judge")
    return groups


def largest_voltage(devices, vectors, cells, pairs):
    """Largest v(first) - v(second) over the listed terminal pairs, devices and time."""
    return largest(device_worsts(devices, vectors, cells, pairs))


def hbt_vce_max_v(devices, vectors):
    return largest_voltage(devices, vectors, HBT, [("c", "e")])


def hbt_vbc_max_v(devices, vectors):
    """Largest base-collector forward bias of any npn13G2."""
    return largest_voltage(devices, vectors, HBT, [("b", "c")])


LV_MOS_PAIRS = [*combinations(LV_MOS["sg13_lv_nmos"], 2),
                *((b, a) for a, b in combinations(LV_MOS["sg13_lv_nmos"], 2))]

# stress figures: cells and terminal pairs
STRESS = {"hbt_vce_max_v": (HBT, [("c", "e")]),
          "hbt_vbc_max_v": (HBT, [("b", "c")]),
          "lv_mos_vmax_v": (LV_MOS, LV_MOS_PAIRS)}


def lv_mos_vmax_v(devices, vectors):
    return largest_voltage(devices, vectors, LV_MOS, LV_MOS_PAIRS)
