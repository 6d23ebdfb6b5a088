"""Raw file reader tests"""

import os
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from saptx.raw import RawFileError, read_raw

CASES = Path(__file__).parent / "cases"


def run_ngspice(deck, folder, ascii_format=False):
    """Run one batch ngspice job and return its raw file."""
    raw = folder / (deck.stem + (".ascii.raw" if ascii_format else ".raw"))
    environment = dict(os.environ, SPICE_ASCIIRAWFILE="1" if ascii_format else "0")
    result = subprocess.run(
        ["ngspice", "-b", "-r", str(raw), str(deck)],
        cwd=folder, env=environment, capture_output=True, text=True, timeout=120,
    )
    assert result.returncode == 0, result.stdout + result.stderr
    return raw


@pytest.fixture(scope="module")
def divider_runs(tmp_path_factory):
    folder = tmp_path_factory.mktemp("raw")
    deck = shutil.copy(CASES / "raw_divider.cir", folder)
    print("running ngspice on raw_divider.cir, binary and ASCII")
    return run_ngspice(Path(deck), folder), run_ngspice(Path(deck), folder, ascii_format=True)


def check_divider(plot):
    time = plot.time
    ramp = np.interp(time, [0, 1e-9, 2e-9], [0, 1, 0.5])
    assert time[0] == 0 and time[-1] == pytest.approx(2e-9)
    assert np.allclose(plot["v(in)"], ramp, atol=1e-9)
    assert np.allclose(plot["v(half)"], ramp / 2, atol=1e-9)
    assert np.allclose(plot["i(vin)"], -ramp / 2e3, atol=1e-12)
    assert np.allclose(plot["v(bias)"], 0.75, atol=1e-12)


def test_binary_from_ngspice(divider_runs):
    print("binary raw: divider values match the deck")
    binary, _ = divider_runs
    plot = read_raw(binary)
    assert plot.name == "Transient Analysis"
    assert set(plot.vectors) == {"time", "v(in)", "v(half)", "i(vin)", "v(bias)", "i(vbias)"}
    check_divider(plot)


@pytest.mark.parametrize("which", [0, 1])
def test_operating_point_plot(divider_runs, which):
    print("the operating point plot ahead of the transient reads on its own")
    plot = read_raw(divider_runs[which], plot="Operating Point")
    assert "time" not in plot
    assert plot["v(bias)"] == pytest.approx([0.75])
    assert plot["i(vbias)"] == pytest.approx([-0.5e-3])


def test_ascii_from_ngspice(divider_runs):
    print("ASCII raw: same values as the binary run")
    binary, ascii_raw = divider_runs
    assert b"Values:" in ascii_raw.read_bytes()
    plot = read_raw(ascii_raw)
    check_divider(plot)
    assert np.allclose(plot["v(half)"], read_raw(binary)["v(half)"], rtol=1e-12)


def test_hand_written_ascii():
    print("hand-written ASCII raw: every value in place")
    plot = read_raw(CASES / "hand_ascii_raw.txt")
    assert plot.title == "hand-written raw file"
    assert np.array_equal(plot.time, [0, 1e-10, 2e-10, 4e-10])
    assert np.array_equal(plot["V(a)"], [1.0, 1.5, -0.5, 0.25])
    assert np.array_equal(plot["i(vsup)"], [-2e-3, -2.5e-3, -3e-3, -3.5e-3])


def test_missing_vector_raises():
    print("a vector that was not saved raises")
    plot = read_raw(CASES / "hand_ascii_raw.txt")
    with pytest.raises(KeyError, match="v\\(b\\)"):
        plot["v(b)"]


def test_wrong_plot_raises():
    print("a plot that is not in the file raises")
    with pytest.raises(RawFileError, match="AC Analysis"):
        read_raw(CASES / "hand_ascii_raw.txt", plot="AC Analysis")


def test_truncated_binary_raises(divider_runs, tmp_path):
    print("a binary raw cut short raises")
    binary, _ = divider_runs
    cut = tmp_path / "cut.raw"
    cut.write_bytes(binary.read_bytes()[:-12])
    with pytest.raises(RawFileError, match="truncated"):
        read_raw(cut)


def test_truncated_ascii_raises(tmp_path):
    print("an ASCII raw missing its last value raises")
    lines = (CASES / "hand_ascii_raw.txt").read_text().splitlines()
    cut = tmp_path / "cut.raw"
    cut.write_text("\n".join(lines[:-1]) + "\n")
    with pytest.raises(RawFileError):
        read_raw(cut)


@pytest.mark.parametrize("old, new", [
    ("-5.000000000000000e-01", "-5.0000x0000000000e-01"),
    ("No. Points: 4", "No. Points: four"),
    ("Flags: real", "Flags: complex"),
    ("\t1\tv(a)\tvoltage", "\t1\tv(a)"),
    ("2\t\t2.0", "7\t\t2.0"),
    ("Plotname: Transient Analysis\n", ""),
])
def test_garbled_ascii_raises(tmp_path, old, new):
    print(f"garbled ASCII raw ({old.strip()!r} made {new.strip()!r}) raises")
    text = (CASES / "hand_ascii_raw.txt").read_text()
    assert old in text
    garbled = tmp_path / "garbled.raw"
    garbled.write_text(text.replace(old, new, 1))
    with pytest.raises(RawFileError):
        read_raw(garbled)


def test_garbled_binary_header_raises(divider_runs, tmp_path):
    print("a binary raw with a damaged variable count raises")
    binary, _ = divider_runs
    data = binary.read_bytes().replace(b"No. Variables: 6", b"No. Variables: 7", 1)
    garbled = tmp_path / "garbled.raw"
    garbled.write_bytes(data)
    with pytest.raises(RawFileError):
        read_raw(garbled)


def test_empty_and_absent_files_raise(tmp_path):
    print("an empty or absent raw file raises")
    empty = tmp_path / "empty.raw"
    empty.write_bytes(b"")
    with pytest.raises(RawFileError):
        read_raw(empty)
    with pytest.raises(FileNotFoundError):
        read_raw(tmp_path / "absent.raw")
