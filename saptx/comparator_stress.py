"""Comparator stress figures"""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from saptx import measure, netlist, raw

# deck instances of the two comparator blocks and their figure names
BLOCKS = {"xzcal": "zcal", "xdcd": "dcd"}

# a strobe counts once it has crossed half the supply
STROBES = {"zcal": "v(strobez)", "dcd": "v(strobed)"}
OUTPUTS = {"zcal": ("v(outz)", "v(validz)"), "dcd": ("v(outd)", "v(validd)")}
EXPECTED_STROBES = 6


def block_of(device):
    return BLOCKS.get(device.split(".", 1)[0])


def comparator_devices(devices):
    """The sg13_lv devices inside both comparator blocks; each block must hold some."""
    chosen = [device for device in devices if device.cell in netlist.LV_MOS and block_of(device.name)]
    found = {block_of(device.name) for device in chosen}
    missing = sorted(set(BLOCKS.values()) - found)
    if missing:
        raise measure.MeasureError(f"no sg13_lv device inside {', '.join(missing)}")
    return chosen


def worst_by_block(devices, vectors):
    """The largest terminal voltage of each block's sg13_lv devices, and of both together."""
    worsts = measure.device_worsts(devices, vectors, netlist.LV_MOS, measure.LV_MOS_PAIRS)
    groups = measure.largest_by_group(worsts, block_of)
    return measure.largest(worsts), groups


def rising_edges(time, volts, level):
    """Times at which a waveform rises through the level."""
    return crossings(time, volts, level, rising=True)


def crossings(time, volts, level, rising):
    """Times at which a waveform rises, or falls, through the level, interpolated."""
    time, volts = np.asarray(time, dtype=float), np.asarray(volts, dtype=float)
    if time.shape != volts.shape or len(time) < 2:
        raise measure.MeasureError("a waveform does not match the time points")
    above = volts > level
    index = np.nonzero(above[1:] & ~above[:-1] if rising else above[:-1] & ~above[1:])[0]
    slope = (volts[index + 1] - volts[index]) / (time[index + 1] - time[index])
    return time[index] + (level - volts[index]) / slope


def decisions(time, strobe, out, valid, level):
    """The decision held at the end of each strobe, and the delay from strobe to valid.

    Each strobe must see valid rise before it falls, and each decision must differ
    from the one before, so that every strobe flips the keeper.
    """
    time = np.asarray(time, dtype=float)
    rises = crossings(time, strobe, level, rising=True)
    falls = crossings(time, strobe, level, rising=False)
    valid_rises = crossings(time, valid, level, rising=True)
    held, delays = [], []
    for number, rise in enumerate(rises, start=1):
        later = falls[falls > rise]
        end = later[0] if len(later) else time[-1]
        ready = valid_rises[(valid_rises > rise) & (valid_rises < end)]
        if not len(ready):
            raise measure.MeasureError(f"valid did not rise while strobe {number} was high")
        delays.append(ready[0] - rise)
        held.append(1 if np.interp(end, time, out) > level else 0)
        if number > 1 and held[-1] == held[-2]:
            raise measure.MeasureError(f"strobe {number} left the decision at {held[-1]}, so the keeper did not flip")
    return held, delays


def main(argv=None):
    parser = argparse.ArgumentParser(description="Worst sg13_lv voltage of both comparators in a stress run.")
    parser.add_argument("raw", nargs="?", default="comparator_stress.raw")
    parser.add_argument("--deck", default="run.sp")
    args = parser.parse_args(argv)
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))

    # list the devices and read the run
    try:
        devices = comparator_devices(netlist.flatten(str(folder / args.deck), title=True))
        print(f"comparator_stress: {len(devices)} sg13_lv devices in zcal and dcd_detector", flush=True)
        plot = raw.read_raw(folder / args.raw)
        vectors = plot.vectors
        if "v(vdd)" not in vectors:
            raise measure.MeasureError("v(vdd) was not saved")
        vdd = float(vectors["v(vdd)"][-1])
        for block, strobe in STROBES.items():
            if strobe not in vectors:
                raise measure.MeasureError(f"{strobe} was not saved")
            count = len(rising_edges(plot.time, vectors[strobe], vdd / 2))
            print(f"comparator_stress: {block} strobed {count} times", flush=True)
            if count != EXPECTED_STROBES:
                raise measure.MeasureError(f"{block} was strobed {count} times, not {EXPECTED_STROBES}")
        delays = {}
        for block, (out, valid) in OUTPUTS.items():
            for name in (out, valid):
                if name not in vectors:
                    raise measure.MeasureError(f"{name} was not saved")
            try:
                held, each = decisions(plot.time, vectors[STROBES[block]], vectors[out], vectors[valid], vdd / 2)
            except measure.MeasureError as error:
                raise measure.MeasureError(f"{block}: {error}") from None
            delays[block] = max(each)
            print(f"comparator_stress: {block} decided {' '.join(map(str, held))}, strobe to valid "
                  f"{min(each) * 1e12:.0f} to {max(each) * 1e12:.0f} ps", flush=True)
        worst, groups = worst_by_block(devices, vectors)
    except (OSError, ValueError) as error:
        sys.exit(f"comparator_stress: {error}")

    # print the worst device and the figures
    first, second = worst.terminals
    print(f"comparator_stress: worst sg13_lv voltage {worst.value:.4f} V at {worst.device}, "
          f"{first} to {second}, {worst.time * 1e9:.3f} ns", flush=True)
    for block in BLOCKS.values():
        each = groups[block]
        print(f"comparator_stress: {block} worst at {each.device}, {each.terminals[0]} to {each.terminals[1]}, "
              f"{each.time * 1e9:.3f} ns", flush=True)
    print(f"lv_mos_vmax_v = {worst.value:.6g}")
    for block in BLOCKS.values():
        print(f"{block}_lv_mos_vmax_v = {groups[block].value:.6g}")
    print(f"lv_mos_vmax_time_ns = {worst.time * 1e9:.4g}")
    for block in BLOCKS.values():
        print(f"{block}_valid_delay_ns = {delays[block] * 1e9:.4g}")


if __name__ == "__main__":
    main()
