import os
import subprocess
import sys

import numpy as np
import pytest

from saptx import ac

FREQUENCY = np.logspace(7, np.log10(100e9), 2001)


def write_table(path, frequency, gain):
    rows = np.column_stack([frequency, gain.real, gain.imag])
    np.savetxt(path, rows, fmt="%.12e")
    return path


def first_order(frequency, pole_hz):
    return 1 / (1 + 1j * frequency / pole_hz)


def second_order(frequency, natural_hz, quality):
    s = 2j * np.pi * frequency
    omega = 2 * np.pi * natural_hz
    return omega**2 / (s**2 + s * omega / quality + omega**2)


def second_order_delay(frequency, natural_hz, quality):
    omega = 2 * np.pi * frequency
    natural = 2 * np.pi * natural_hz
    return ((natural / quality) * (natural**2 + omega**2)
            / ((natural**2 - omega**2) ** 2 + (omega * natural / quality) ** 2))


# first-order pole at 8 GHz
def test_first_order_bandwidth(tmp_path):
    frequency, gain = ac.read_table(write_table(tmp_path / "pole.txt", FREQUENCY,
                                                first_order(FREQUENCY, 8e9)))
    reference = abs(first_order(100e6, 8e9))
    expected = 8e9 * np.sqrt(2 / reference**2 - 1) / 1e9
    print(f"bandwidth {ac.bandwidth_ghz(frequency, gain):.4f} GHz, expected {expected:.4f}")
    assert ac.bandwidth_ghz(frequency, gain) == pytest.approx(expected, rel=2e-3)
    assert ac.peaking_db(frequency, gain) == 0.0
    assert ac.delay_peaking_ps(frequency, gain) == 0.0


# second-order section, Q = 1 at 4 GHz: peak 1.249 dB at 2.83 GHz
def test_second_order_peaking_and_delay(tmp_path):
    natural, quality = 4e9, 1.0
    frequency, gain = ac.read_table(write_table(tmp_path / "biquad.txt", FREQUENCY,
                                                second_order(FREQUENCY, natural, quality)))
    expected_db = 20 * np.log10(quality / np.sqrt(1 - 1 / (4 * quality**2)))
    assert expected_db == pytest.approx(1.249, abs=1e-3)
    assert ac.peaking_db(frequency, gain) == pytest.approx(expected_db, abs=0.01)

    dense = np.linspace(100e6, 5e9, 20001)
    delay = second_order_delay(dense, natural, quality)
    expected_ps = (delay.max() - delay[0]) * 1e12
    print(f"delay peaking {ac.delay_peaking_ps(frequency, gain):.3f} ps, expected {expected_ps:.3f}")
    assert expected_ps > 5
    assert ac.delay_peaking_ps(frequency, gain) == pytest.approx(expected_ps, rel=0.01)


def test_group_delay_sign_and_scale():
    delay = ac.group_delay(FREQUENCY, first_order(FREQUENCY, 8e9))
    expected = 1 / (2 * np.pi * 8e9)
    assert delay[0] == pytest.approx(expected, rel=1e-3)


# two bumps, larger one first and then last
@pytest.mark.parametrize("first_db, second_db", [(0.8, 0.3), (0.3, 0.8)])
def test_peaking_picks_the_larger_bump(tmp_path, first_db, second_db):
    logf = np.log10(FREQUENCY)
    magnitude_db = (first_db * np.exp(-((logf - 9.0) / 0.05) ** 2)
                    + second_db * np.exp(-((logf - 9.5) / 0.05) ** 2)
                    - 40 * np.clip(logf - 9.8, 0, None))
    gain = 10 ** (magnitude_db / 20) + 0j
    frequency, gain = ac.read_table(write_table(tmp_path / "bumps.txt", FREQUENCY, gain))
    assert ac.peaking_db(frequency, gain) == pytest.approx(0.8, abs=1e-3)


def test_command_prints_figures(tmp_path):
    path = write_table(tmp_path / "biquad.txt", FREQUENCY, second_order(FREQUENCY, 4e9, 0.5))
    result = subprocess.run([sys.executable, "-m", "saptx.ac", str(path)],
                            capture_output=True, text=True, check=True)
    names = [line.split(" = ")[0] for line in result.stdout.splitlines()]
    assert names == ["peaking_db", "delay_peaking_ps", "bandwidth_ghz"]


def test_command_reads_the_run_folder(tmp_path):
    write_table(tmp_path / "biquad.txt", FREQUENCY, second_order(FREQUENCY, 4e9, 0.5))
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    result = subprocess.run([sys.executable, "-m", "saptx.ac", "biquad.txt"],
                            capture_output=True, text=True, check=True, env=environment)
    assert result.stdout.startswith("peaking_db = ")


def test_missing_file_raises(tmp_path):
    with pytest.raises(FileNotFoundError):
        ac.read_table(tmp_path / "absent.txt")


def test_missing_file_fails_command(tmp_path):
    result = subprocess.run([sys.executable, "-m", "saptx.ac", str(tmp_path / "absent.txt")],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "peaking_db" not in result.stdout


def test_garbled_line_raises(tmp_path):
    path = write_table(tmp_path / "table.txt", FREQUENCY, first_order(FREQUENCY, 8e9))
    lines = path.read_text().splitlines()
    lines[10] = "1.0e8 nonsense 0.0"
    path.write_text("\n".join(lines))
    with pytest.raises(ValueError):
        ac.read_table(path)


def test_extra_column_raises(tmp_path):
    path = tmp_path / "table.txt"
    path.write_text("".join(f"{f:.6e} 1.0 0.0 {f:.6e}\n" for f in FREQUENCY[:10]))
    with pytest.raises(ValueError):
        ac.read_table(path)


def test_short_span_raises(tmp_path):
    frequency = np.logspace(8.5, 9.5, 50)
    table = ac.read_table(write_table(tmp_path / "short.txt", frequency, first_order(frequency, 8e9)))
    with pytest.raises(ValueError):
        ac.peaking_db(*table)


def test_no_crossing_raises(tmp_path):
    frequency, gain = ac.read_table(write_table(tmp_path / "wide.txt", FREQUENCY,
                                                first_order(FREQUENCY, 1e12)))
    with pytest.raises(ValueError):
        ac.bandwidth_ghz(frequency, gain)
