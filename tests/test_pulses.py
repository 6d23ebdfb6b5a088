"""Tap pulse bench and its extraction"""

import numpy as np
import pytest

from saptx import pulses

UI = pulses.UI


def far_end_of(shapes, step=1e-12, baseline=-0.3):
    """A far-end waveform with one pulse of each bank at its launch, as the bench makes it."""
    time = np.arange(0, pulses.stop_time() + step / 2, step)
    far = np.full(len(time), baseline)
    for bank, launch in pulses.launches().items():
        far += 2 * pulses.MEASURE_SEGMENTS[bank] * shapes[bank](time - launch)
    return time, far


def bump(height, centre, width=40e-12):
    return lambda time: height * np.exp(-((time - centre) / width) ** 2)


def test_extract_gives_one_segment_on_a_common_bit():
    print("extract: per-segment pulses with the taps' own offsets")
    time, far = far_end_of({"pre": bump(-0.009, 1.8e-9), "main": bump(0.010, 1.8e-9), "post": bump(-0.008, 1.8e-9)})
    banks = pulses.extract(time, far, pulses.stop_time())
    peaks = {bank: int(np.argmax(np.abs(values))) for bank, values in banks.items()}
    assert banks["main"][peaks["main"]] == pytest.approx(0.010, rel=1e-3)
    assert banks["pre"][peaks["pre"]] == pytest.approx(-0.009, rel=1e-3)
    assert banks["post"][peaks["post"]] == pytest.approx(-0.008, rel=1e-3)
    # pre one UI before main, post one UI after, main at its launch plus 1.8 ns
    assert (peaks["main"] - peaks["pre"], peaks["post"] - peaks["main"]) == (100, 100)
    assert peaks["main"] * 1e-12 - pulses.LEAD == pytest.approx(1.8e-9, abs=1e-12)


def test_extract_refuses_a_tail_that_reaches_the_next_launch():
    print("extract: a slow tail must fail")
    slow = lambda time: np.where(time > 0, 0.01 * np.exp(-time / 8e-9), 0.0)
    time, far = far_end_of({"pre": slow, "main": bump(0.01, 1.8e-9), "post": bump(-0.01, 1.8e-9)})
    with pytest.raises(pulses.PulseError):
        pulses.extract(time, far, pulses.stop_time())


def test_extract_refuses_a_short_or_garbled_run():
    print("extract: short and garbled runs must fail")
    time, far = far_end_of({bank: bump(0.01, 1.8e-9) for bank in pulses.BANKS})
    end = len(time) // 2
    with pytest.raises(pulses.PulseError):
        pulses.extract(time[:end], far[:end], pulses.stop_time())
    garbled = far.copy()
    garbled[1000] = np.nan
    with pytest.raises(pulses.PulseError):
        pulses.extract(time, garbled, pulses.stop_time())
    with pytest.raises(pulses.PulseError):
        pulses.extract(time, far[:-1], pulses.stop_time())
    flat = np.zeros(len(time))
    with pytest.raises(pulses.PulseError):
        pulses.extract(time, flat, pulses.stop_time())


def test_launches_leave_150_ui_of_tail():
    times = sorted(pulses.launches().values())
    assert min(np.diff(times)) >= (150 + 30) * UI
    assert pulses.stop_time() - times[-1] >= (150 + 30) * UI


def test_deck_holds_the_lane_parts_and_refuses_bad_settings():
    print("deck: parts and settings")
    text = pulses.deck("header.spice", "cells.spice", "long", 8)
    assert "channel_long" in text and "tx_output" in text and text.count("predriver") >= 3
    assert "Cfar_p rxp 0 200f" in text and "Rload rxp rxn 100" in text
    # trim code 8 is binary 1000 on trim3..trim0, and the banks hold pre 3, main 7, post 6
    assert " vdd 0 0 0 vcas " in text
    assert " vdd vdd vdd vdd vdd vdd vdd 0 0 0 0 0 0 0 0 0 vdd vdd vdd vdd vdd vdd vdd vdd vdd " in text
    assert "Xbias en rext " in text and "Rext rext 0 " in text
    # the deck runs on Sparse, under which its operating point holds
    assert "klu" not in text.lower()
    with pytest.raises(pulses.PulseError):
        pulses.deck("header.spice", "cells.spice", "medium", 8)
    with pytest.raises(pulses.PulseError):
        pulses.deck("header.spice", "cells.spice", "long", 16)
    with pytest.raises(pulses.PulseError):
        pulses.deck("header.spice", "cells.spice", "long", True)


def test_unfinished_log_fails():
    assert pulses.analysis_seconds("Total analysis time (seconds) = 41.5\n") == pytest.approx(41.5)
    with pytest.raises(pulses.PulseError):
        pulses.analysis_seconds("Error: no such model\n")


def test_saved_pulses_read_back(tmp_path):
    banks = {bank: np.linspace(0, 1, 64) * (index + 1) for index, bank in enumerate(pulses.BANKS)}
    original = pulses.Pulses(channel="long", step=1e-12, unit_interval=UI, lead=4 * UI, banks=banks,
                             corner="typ", trim_code=8, cpu_seconds=12.5, simulated_s=57.2e-9)
    original.save(tmp_path / "pulses.npz")
    again = pulses.Pulses.load(tmp_path / "pulses.npz")
    assert again.channel == "long" and again.corner == "typ" and again.trim_code == 8
    for bank in pulses.BANKS:
        assert np.array_equal(again.banks[bank], banks[bank])


def test_tail_current_from_the_pad_levels():
    assert pulses.tail_current_ma(2.5, 2.1, 2.1) == pytest.approx(16.0)
    assert pulses.tail_current_ma(2.5, 2.3, 1.9) == pytest.approx(16.0)
    with pytest.raises(pulses.PulseError):
        pulses.tail_current_ma(2.5, float("nan"), 2.1)


def test_operating_point_check_passes_the_bank_and_refuses_half_of_it():
    time = np.linspace(0, pulses.FIRST_LAUNCH, 50)
    high, low = np.full(50, 2.125), np.full(50, 2.075)
    assert pulses.check_operating_point(2.5, time, high, low) == pytest.approx(16.0)
    assert pulses.check_operating_point(2.5, time, low, high) == pytest.approx(16.0)
    with pytest.raises(pulses.PulseError, match="operating point"):
        pulses.check_operating_point(2.5, time, np.full(50, 2.3), np.full(50, 2.3))
    with pytest.raises(pulses.PulseError, match="operating point"):
        pulses.check_operating_point(2.5, time, np.full(50, 1.7), np.full(50, 1.7))
    with pytest.raises(pulses.PulseError, match="no samples"):
        pulses.check_operating_point(2.5, time + pulses.FIRST_LAUNCH, high, low)
