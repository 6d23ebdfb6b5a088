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


# whole-band peaking, spiral share, step overshoot and delay skew

def step_response(time, start, natural_hz, quality, level=1.0):
    """Unit step of a second-order low-pass at time start, scaled to level."""
    omega = 2 * np.pi * natural_hz
    zeta = 1 / (2 * quality)
    damped = omega * np.sqrt(1 - zeta**2)
    elapsed = np.clip(time - start, 0, None)
    decay = np.exp(-zeta * omega * elapsed)
    response = 1 - decay * (np.cos(damped * elapsed)
                            + zeta / np.sqrt(1 - zeta**2) * np.sin(damped * elapsed))
    return level * response


def first_order_step(time, start, pole_hz):
    elapsed = np.clip(time - start, 0, None)
    return 1 - np.exp(-2 * np.pi * pole_hz * elapsed)


def pulse(time, respond, rise_at=100e-12, fall_at=700e-12, low=-0.2, high=0.2):
    """Rising step then falling step, each through the given step response."""
    return low + (high - low) * (respond(time, rise_at) - respond(time, fall_at))


def write_step(path, time, first, second):
    rows = np.column_stack([time, first, time, second])
    np.savetxt(path, rows, fmt="%.12e")
    return path


TIME = np.linspace(0, 1300e-12, 2601)


def overshoot_of(quality):
    zeta = 1 / (2 * quality)
    return 100 * np.exp(-np.pi * zeta / np.sqrt(1 - zeta**2))


def test_whole_band_peaking_sees_a_peak_above_5_ghz():
    gain = second_order(FREQUENCY, 30e9, 1.0)
    print(f"peaking to 5 GHz {ac.peaking_db(FREQUENCY, gain):.3f} dB, whole band "
          f"{ac.whole_band_peaking_db(FREQUENCY, gain, 10e9):.3f} dB")
    assert ac.peaking_db(FREQUENCY, gain) < 0.2
    assert ac.whole_band_peaking_db(FREQUENCY, gain, 10e9) == pytest.approx(1.249, abs=0.01)


def test_whole_band_peaking_of_a_first_order_pole_is_zero():
    assert ac.whole_band_peaking_db(FREQUENCY, first_order(FREQUENCY, 8e9), 8e9) == 0.0


def test_whole_band_needs_three_times_the_bandwidth():
    with pytest.raises(ValueError):
        ac.whole_band_peaking_db(FREQUENCY, first_order(FREQUENCY, 40e9), 40e9)
    with pytest.raises(ValueError):
        ac.whole_band_peaking_db(FREQUENCY, first_order(FREQUENCY, 8e9), 0.0)


def test_share_of_bandwidth():
    assert ac.share_pct(10.0, 8.0) == pytest.approx(25.0)
    assert ac.share_pct(8.0, 10.0) == pytest.approx(-20.0)
    with pytest.raises(ValueError):
        ac.share_pct(10.0, 0.0)


# second-order step, Q = 1: overshoot 16.3%
def test_overshoot_of_a_second_order_step():
    signal = pulse(TIME, lambda time, start: step_response(time, start, 20e9, 1.0))
    expected = overshoot_of(1.0)
    print(f"overshoot {ac.overshoot_pct(TIME, signal):.3f}%, expected {expected:.3f}%")
    assert expected == pytest.approx(16.3, abs=0.1)
    assert ac.overshoot_pct(TIME, signal) == pytest.approx(expected, rel=0.01)


def test_overshoot_of_a_first_order_step_is_zero():
    signal = pulse(TIME, lambda time, start: first_order_step(time, start, 10e9))
    assert ac.overshoot_pct(TIME, signal) == pytest.approx(0.0, abs=1e-3)


def test_overshoot_holds_for_an_inverted_record():
    signal = pulse(TIME, lambda time, start: step_response(time, start, 20e9, 1.0))
    assert ac.overshoot_pct(TIME, -signal) == pytest.approx(overshoot_of(1.0), rel=0.01)


# unequal overshoot on the two edges, larger one first and then last
@pytest.mark.parametrize("rise_quality, fall_quality", [(1.0, 0.7), (0.7, 1.0)])
def test_overshoot_picks_the_worse_edge(rise_quality, fall_quality):
    rise = step_response(TIME, 100e-12, 20e9, rise_quality)
    fall = step_response(TIME, 700e-12, 20e9, fall_quality)
    signal = -0.2 + 0.4 * (rise - fall)
    assert ac.overshoot_pct(TIME, signal) == pytest.approx(overshoot_of(1.0), rel=0.01)


def test_delay_skew_sign_and_size():
    heavy = pulse(TIME, lambda time, start: first_order_step(time, start - 3e-12, 10e9))
    light = pulse(TIME, lambda time, start: first_order_step(time, start, 10e9))
    print(f"skew {ac.delay_skew_ps(TIME, heavy, TIME, light):.3f} ps, expected -3")
    assert ac.delay_skew_ps(TIME, heavy, TIME, light) == pytest.approx(-3.0, abs=0.05)
    assert ac.delay_skew_ps(TIME, light, TIME, heavy) == pytest.approx(3.0, abs=0.05)


def test_delay_skew_needs_the_same_steps():
    one_step = -0.2 + 0.4 * first_order_step(TIME, 100e-12, 10e9)
    two_steps = pulse(TIME, lambda time, start: first_order_step(time, start, 10e9))
    with pytest.raises(ValueError):
        ac.delay_skew_ps(TIME, one_step, TIME, two_steps)


def test_flat_record_raises():
    with pytest.raises(ValueError):
        ac.overshoot_pct(TIME, np.full_like(TIME, 0.1))


def test_unsettled_record_raises():
    ramp = np.linspace(-0.2, 0.2, len(TIME))
    with pytest.raises(ValueError):
        ac.overshoot_pct(TIME, ramp)


def test_step_table_round_trip(tmp_path):
    first = pulse(TIME, lambda time, start: first_order_step(time, start, 10e9))
    second = -first
    time, one, two = ac.read_step(write_step(tmp_path / "step.txt", TIME, first, second))
    assert np.allclose(one, first) and np.allclose(two, second)


def test_step_table_with_unequal_times_raises(tmp_path):
    path = tmp_path / "step.txt"
    rows = np.column_stack([TIME, TIME, TIME * 1.01, TIME])
    np.savetxt(path, rows)
    with pytest.raises(ValueError):
        ac.read_step(path)


def test_step_table_with_garbled_line_raises(tmp_path):
    path = write_step(tmp_path / "step.txt", TIME, TIME, TIME)
    lines = path.read_text().splitlines()
    lines[50] = "1.0e-12 0.1 nonsense 0.2"
    path.write_text("\n".join(lines))
    with pytest.raises(ValueError):
        ac.read_step(path)


def write_companions(directory, stem="bench"):
    write_table(directory / f"{stem}.txt", FREQUENCY, first_order(FREQUENCY, 10e9))
    write_table(directory / f"{stem}_collector.txt", FREQUENCY, second_order(FREQUENCY, 30e9, 1.0))
    write_table(directory / f"{stem}_shorted.txt", FREQUENCY, first_order(FREQUENCY, 8e9))
    heavy = pulse(TIME, lambda time, start: first_order_step(time, start - 2e-12, 10e9))
    light = pulse(TIME, lambda time, start: first_order_step(time, start, 10e9))
    collector = pulse(TIME, lambda time, start: step_response(time, start, 20e9, 1.0))
    write_step(directory / f"{stem}_step.txt", TIME, heavy, collector)
    write_step(directory / f"{stem}_step_light.txt", TIME, light, collector)
    return directory / f"{stem}.txt"


def test_command_prints_step_figures(tmp_path):
    path = write_companions(tmp_path)
    result = subprocess.run([sys.executable, "-m", "saptx.ac", str(path)],
                            capture_output=True, text=True, check=True)
    print(result.stdout)
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(figures["collector_peaking_db"]) == pytest.approx(1.249, abs=0.01)
    assert float(figures["band_peaking_db"]) == 0.0
    assert float(figures["spiral_share_pct"]) == pytest.approx(25.0, abs=0.5)
    assert float(figures["collector_overshoot_pct"]) == pytest.approx(overshoot_of(1.0), rel=0.01)
    assert float(figures["output_overshoot_pct"]) == pytest.approx(0.0, abs=1e-3)
    assert float(figures["step_overshoot_pct"]) == pytest.approx(overshoot_of(1.0), rel=0.01)
    assert float(figures["delay_skew_ps"]) == pytest.approx(-2.0, abs=0.05)


def test_missing_companion_fails_command(tmp_path):
    path = write_companions(tmp_path)
    (tmp_path / "bench_step_light.txt").unlink()
    result = subprocess.run([sys.executable, "-m", "saptx.ac", str(path)],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "delay_skew_ps" not in result.stdout


def test_ringing_step_leaves_out_the_step_figures(tmp_path):
    path = write_companions(tmp_path)
    ringing = pulse(TIME, lambda time, start: step_response(time, start, 5e9, 30.0))
    write_step(tmp_path / "bench_step.txt", TIME, ringing, ringing)
    with pytest.raises(ac.UnsettledStep):
        ac.overshoot_pct(TIME, ringing)
    result = subprocess.run([sys.executable, "-m", "saptx.ac", str(path)],
                            capture_output=True, text=True, check=True)
    print(result.stderr)
    names = [line.split(" = ")[0] for line in result.stdout.splitlines()]
    assert "collector_peaking_db" in names and "spiral_share_pct" in names
    assert "step_overshoot_pct" not in names and "delay_skew_ps" not in names
    assert "not measured" in result.stderr


# the crossing sits between the settled levels, whatever the overshoot
def test_delay_skew_ignores_overshoot():
    ringing = pulse(TIME, lambda time, start: step_response(time, start, 20e9, 1.0))
    damped = pulse(TIME, lambda time, start: step_response(time, start, 20e9, 0.55))
    expected = []
    for signal in (ringing, damped):
        dense = np.linspace(100e-12, 200e-12, 100001)
        values = np.interp(dense, TIME, signal)
        expected.append(dense[np.argmax(values > 0)])
    skew = ac.delay_skew_ps(TIME, ringing, TIME, damped)
    print(f"skew {skew:.3f} ps, expected {(expected[0] - expected[1]) * 1e12:.3f}")
    assert skew == pytest.approx((expected[0] - expected[1]) * 1e12, abs=0.05)
    assert skew < 0


# unequal levels put the middle of the extremes off the middle of each step
def test_delay_skew_with_unequal_levels():
    def record(lead):
        rise = step_response(TIME, 100e-12 - lead, 20e9, 0.7)
        fall = step_response(TIME, 550e-12 - lead, 20e9, 0.7)
        return -0.2 + 0.4 * rise - 0.43 * fall

    skew = ac.delay_skew_ps(TIME, record(0.0), TIME, record(2e-12))
    print(f"skew {skew:.3f} ps, expected 2")
    assert skew == pytest.approx(2.0, abs=0.05)
