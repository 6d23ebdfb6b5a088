"""Comparator stress measurement tests"""

import numpy as np
import pytest

from saptx import comparator_stress
from saptx.measure import MeasureError
from saptx.netlist import Device

DECK = """Comparator stress test deck
Xzcal a b strobez vdd 0 latch
Xdcd c d strobed vdd 0 latch
Xflop strobez vdd 0 flop
.subckt latch inp inn strobe vdd vss
XMn o inp vss vss sg13_lv_nmos w=1u l=0.13u
XMp o inn vdd vdd sg13_lv_pmos w=1u l=0.13u
.ends latch
.subckt flop q vdd vss
XMq q vdd vss vss sg13_lv_nmos w=1u l=0.13u
.ends flop
.end
"""

NAMES = ["time", "v(vdd)", "v(strobez)", "v(strobed)", "v(outz)", "v(validz)", "v(outd)", "v(validd)",
         "v(a)", "v(b)", "v(c)", "v(d)", "v(xzcal.o)", "v(xdcd.o)"]


def strobes(time, count, period=2.0):
    """A 0 to 1.2 V strobe with count pulses, high for the first half of each period."""
    phase = np.mod(time - 1.0, period)
    return np.where((time >= 1.0) & (time < 1.0 + count * period) & (phase < period / 2), 1.2, 0.0)


def outputs(time, count, delay, decided, period=2.0):
    """valid, high from delay after each strobe rises until it falls, and out, which takes
    the strobe's entry in decided when valid rises."""
    valid, out = np.zeros_like(time), np.zeros_like(time)
    for number in range(count):
        rise = 1.0 + number * period
        valid[(time >= rise + delay - 1e-9) & (time < rise + period / 2 - 1e-9)] = 1.2
        out[time >= rise + delay - 1e-9] = 1.2 * decided[number]
    return out, valid


def columns(count=6, zcal_peak=1.0, dcd_peak=1.0, zcal_delay=0.3, dcd_delay=0.4, dcd_decided=None):
    time = np.linspace(0.0, 14.0, 141)
    flat = np.full_like(time, 0.6)
    zcal_out = np.where(np.isclose(time, 5.0), zcal_peak, 0.6)
    dcd_out = np.where(np.isclose(time, 9.0), dcd_peak, 0.6)
    alternate = [number % 2 for number in range(count)]
    return [time, np.full_like(time, 1.2), strobes(time, count), strobes(time, count),
            *outputs(time, count, zcal_delay, alternate), *outputs(time, count, dcd_delay, dcd_decided or alternate),
            flat, flat, flat, flat, zcal_out, dcd_out]


def write_raw(path, data, names=NAMES):
    lines = ["Title: test", "Date: today", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {len(data[0])}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    lines.append("Values:")
    for point in range(len(data[0])):
        lines.append(f" {point}\t{data[0][point]:.9e}")
        lines += [f"\t{column[point]:.9e}" for column in data[1:]]
    path.write_text("\n".join(lines) + "\n")


@pytest.fixture
def folder(tmp_path, monkeypatch):
    (tmp_path / "run.sp").write_text(DECK)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    return tmp_path


def figures(output):
    found = {}
    for line in output.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            found[name] = float(value)
    return found


def test_known_answer(folder, capsys):
    print("xzcal.o at 1.5 V against 0.6 V inputs and vdd: 1.5 V from drain to bulk, at 5 ns")
    write_raw(folder / "comparator_stress.raw", columns(zcal_peak=1.5))
    comparator_stress.main([])
    output = capsys.readouterr().out
    found = figures(output)
    assert found["lv_mos_vmax_v"] == pytest.approx(1.5)
    assert found["zcal_lv_mos_vmax_v"] == pytest.approx(1.5)
    assert found["dcd_lv_mos_vmax_v"] == pytest.approx(1.0)
    assert found["lv_mos_vmax_time_ns"] == pytest.approx(5e9)
    assert found["zcal_valid_delay_ns"] == pytest.approx(0.3e9)
    assert found["dcd_valid_delay_ns"] == pytest.approx(0.4e9)
    assert "at xzcal.xmn" in output
    assert "dcd decided 0 1 0 1 0 1" in output


@pytest.mark.parametrize("zcal_peak, dcd_peak, device", [(1.4, 1.3, "xzcal.xmn"), (1.3, 1.4, "xdcd.xmn")])
def test_worst_in_both_orders(folder, capsys, zcal_peak, dcd_peak, device):
    print(f"zcal peak {zcal_peak} V, dcd peak {dcd_peak} V: the worst is {device}")
    write_raw(folder / "comparator_stress.raw", columns(zcal_peak=zcal_peak, dcd_peak=dcd_peak))
    comparator_stress.main([])
    output = capsys.readouterr().out
    assert figures(output)["lv_mos_vmax_v"] == pytest.approx(max(zcal_peak, dcd_peak))
    assert f"voltage {max(zcal_peak, dcd_peak):.4f} V at {device}," in output


def test_flop_devices_are_left_out():
    print("only devices under xzcal and xdcd are judged")
    devices = [Device("xflop.xmq", "sg13_lv_nmos", {}), Device("xzcal.xmn", "sg13_lv_nmos", {}),
               Device("xdcd.xmp", "sg13_lv_pmos", {}), Device("xzcal.xrd", "rppd", {})]
    assert [each.name for each in comparator_stress.comparator_devices(devices)] == ["xzcal.xmn", "xdcd.xmp"]
    with pytest.raises(MeasureError, match="dcd"):
        comparator_stress.comparator_devices(devices[:2])


def test_missing_raw_fails(folder):
    print("no raw file: the post exits with an error")
    with pytest.raises(SystemExit, match="comparator_stress"):
        comparator_stress.main([])


def test_garbled_raw_fails(folder):
    print("a raw file cut short: the post exits with an error")
    write_raw(folder / "comparator_stress.raw", columns())
    text = (folder / "comparator_stress.raw").read_text()
    (folder / "comparator_stress.raw").write_text(text[: len(text) // 2])
    with pytest.raises(SystemExit, match="comparator_stress"):
        comparator_stress.main([])


def test_unsaved_net_fails(folder):
    print("a device net missing from the raw file: the post exits with an error")
    write_raw(folder / "comparator_stress.raw", columns()[:-1], NAMES[:-1])
    with pytest.raises(SystemExit, match=r"v\(xdcd.o\) was not saved"):
        comparator_stress.main([])


@pytest.mark.parametrize("case, data, message", [
    ("five strobes in place of six", {"count": 5}, "5 times, not 6"),
    ("dcd decides 1 at strobes 3 and 4, so the keeper did not flip", {"dcd_decided": [0, 1, 1, 1, 0, 1]},
     "dcd: strobe 3 left the decision at 1"),
    ("zcal's valid rises only after the strobe falls", {"zcal_delay": 1.2},
     "zcal: valid did not rise while strobe 1 was high"),
])
def test_bad_strobes_fail(folder, case, data, message):
    print(f"{case}: the post exits with an error")
    write_raw(folder / "comparator_stress.raw", columns(**data))
    with pytest.raises(SystemExit, match=message):
        comparator_stress.main([])


def test_unsaved_output_fails(folder):
    print("validd missing from the raw file: the post exits with an error")
    data = columns()
    del data[7]
    write_raw(folder / "comparator_stress.raw", data, NAMES[:7] + NAMES[8:])
    with pytest.raises(SystemExit, match=r"v\(validd\) was not saved"):
        comparator_stress.main([])
