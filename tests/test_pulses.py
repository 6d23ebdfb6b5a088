"""Tap pulse bench and its extraction"""

import numpy as np
import pytest

from saptx import pulses

UI = pulses.UI


def far_end_of(shapes, step=1e-12, baseline=-0.3, odd=None):
    """A far-end waveform with one pulse of each bank and parity at its launch, as the bench makes it."""
    time = np.arange(0, pulses.stop_time() + step / 2, step)
    far = np.full(len(time), baseline)
    for (bank, parity), launch in pulses.launches().items():
        shape = (odd or shapes)[bank] if parity == "odd" else shapes[bank]
        far += 2 * pulses.MEASURE_SEGMENTS[bank] * shape(time - launch)
    return time, far


def bump(height, centre, width=40e-12):
    return lambda time: height * np.exp(-((time - centre) / width) ** 2)


def test_extract_gives_one_segment_of_each_parity_on_its_own_bit():
    print("extract: per-segment pulses of each parity, the taps' offsets kept from the replay")
    even = {"pre": bump(-0.009, 1.7e-9), "main": bump(0.010, 1.8e-9), "post": bump(-0.008, 1.9e-9)}
    odd = {"pre": bump(-0.006, 1.7e-9), "main": bump(0.007, 1.805e-9), "post": bump(-0.005, 1.9e-9)}
    time, far = far_end_of(even, odd=odd)
    windows = pulses.extract(time, far, pulses.stop_time())
    assert set(windows) == {"even", "odd"}
    for parity, heights in (("even", (-0.009, 0.010, -0.008)), ("odd", (-0.006, 0.007, -0.005))):
        banks = windows[parity]
        peaks = {bank: int(np.argmax(np.abs(values))) for bank, values in banks.items()}
        for bank, height in zip(pulses.BANKS, heights):
            assert banks[bank][peaks[bank]] == pytest.approx(height, rel=1e-3)
        # pre one UI before main, post one UI after, as the replay placed them
        assert peaks["post"] - peaks["pre"] == 200
    # the odd main pulse keeps its 5 ps skew against the even one
    assert (np.argmax(windows["odd"]["main"]) - np.argmax(windows["even"]["main"])) == 5
    assert np.argmax(windows["even"]["main"]) * 1e-12 - pulses.LEAD == pytest.approx(1.8e-9, abs=1e-12)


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


def mux_run(even_height=0.2, odd_height=0.19, ripple=0.003, skew=4e-12):
    """A final stage run's tap outputs: each mux pulses its lone even and odd bit over a 5 GHz ripple."""
    time = np.arange(0, pulses.MUX_STOP + 1e-12, 1e-12)
    ripple_wave = ripple * np.sin(2 * np.pi * time / pulses.CLOCK_PERIOD)
    even_start = pulses.stream_pair_edge(pulses.EVEN_PAIR) + 3 * UI
    odd_start = pulses.stream_pair_edge(pulses.ODD_PAIR) + 4 * UI + skew
    vectors = {}
    for index, bank in enumerate(pulses.BANKS):
        shift = (index - 1) * UI
        change = np.zeros(len(time))
        for start, height in ((even_start, even_height), (odd_start, odd_height)):
            change += height * (np.clip((time - start - shift) / 20e-12, 0, 1)
                                - np.clip((time - start - shift - UI) / 20e-12, 0, 1))
        vectors[f"v({bank}p)"] = 2.2 + change + ripple_wave
        vectors[f"v({bank}n)"] = 2.4 - change - ripple_wave
    return time, vectors


def test_mux_windows_give_each_parity_without_the_clock_ripple():
    print("final stage run: lone bits of each parity, ripple removed, skew kept")
    time, vectors = mux_run()
    found = pulses.mux_windows(time, vectors)
    offsets = pulses.WINDOW[0] + np.arange(found.wave("even", "main").shape[1]) * found.step
    for parity, height in (("even", 0.2), ("odd", 0.19)):
        for bank in pulses.BANKS:
            wave = found.wave(parity, bank)
            assert np.max(wave[0]) == pytest.approx(height, abs=1e-4)
            assert np.min(wave[1]) == pytest.approx(-height, abs=1e-4)
            # the ripple is gone where the bit is not
            assert np.max(np.abs(wave[0][offsets < -2 * UI])) < 1e-4
    # the even main pulse rises through its half at the reference, the odd one 4 ps later, pre one UI early
    main_even = found.wave("even", "main")[0]
    main_odd = found.wave("odd", "main")[0]
    assert offsets[np.argmax(main_even > 0.1)] == pytest.approx(0.0, abs=2.1e-12)
    assert offsets[np.argmax(main_odd > 0.095)] == pytest.approx(4e-12, abs=2.1e-12)
    assert offsets[np.argmax(found.wave("even", "pre")[0] > 0.1)] == pytest.approx(-UI, abs=2.1e-12)
    assert found.levels["main"][0] == pytest.approx(2.2, abs=1e-3)
    assert found.levels["main"][1] == pytest.approx(2.4, abs=1e-3)


def test_mux_windows_refuse_a_missing_short_or_flat_run():
    time, vectors = mux_run()
    with pytest.raises(pulses.PulseError, match="saved no"):
        pulses.mux_windows(time, {name: values for name, values in vectors.items() if name != "v(postn)"})
    end = len(time) // 2
    with pytest.raises(pulses.PulseError):
        pulses.mux_windows(time[:end], {name: values[:end] for name, values in vectors.items()})
    garbled = dict(vectors)
    garbled["v(mainp)"] = vectors["v(mainp)"].copy()
    garbled["v(mainp)"][100] = np.nan
    with pytest.raises(pulses.PulseError):
        pulses.mux_windows(time, garbled)
    with pytest.raises(pulses.PulseError):
        pulses.mux_windows(*mux_run(odd_height=0.02))
    with pytest.raises(pulses.PulseError):
        pulses.mux_windows(*mux_run(even_height=-0.2))


def test_dcc_ports_in_twos_complement():
    assert pulses.dcc_ports(-5) == ["vdd", "vdd", "vdd", "0", "vdd", "vdd"]
    assert pulses.dcc_ports(1) == ["0", "0", "0", "0", "0", "vdd"]
    assert pulses.dcc_ports(-32) == ["vdd", "0", "0", "0", "0", "0"]
    for bad in (32, -33, True, 1.5):
        with pytest.raises(pulses.PulseError):
            pulses.dcc_ports(bad)


def test_corners_keep_the_shape_within_the_tolerance():
    time = np.arange(0, 400) * 1e-12
    values = np.clip((time - 100e-12) / 20e-12, 0, 1) - np.clip((time - 200e-12) / 20e-12, 0, 1)
    kept = pulses.corners(time, values, 1e-3)
    assert kept[0] == 0 and kept[-1] == len(time) - 1
    assert len(kept) <= 8
    assert np.max(np.abs(np.interp(time, time[kept], values[kept]) - values)) <= 1e-3
    with pytest.raises(pulses.PulseError):
        pulses.corners(time, values[:-1], 1e-3)


def test_mux_deck_holds_the_final_stage_and_its_clocks():
    text = pulses.mux_deck("header.spice", "cells.spice", 2, -5)
    assert "final_stage" in text and " clocks" in text and "dcd_detector" in text
    assert "Xclocks ck5gp ck5gn ck2g5p ck2g5n ck1g25p ck1g25n vdd vdd vdd 0 vdd vdd clk5p" in text
    assert "Xfinal evenp evenn oddp oddn clk5p clk5n prep pren mainp mainn postp postn bias ffe_bias" in text
    # the detector's output wires come from the lane top too, on the bench's ground
    assert "Cw_dcd_out dcd_out 0 30f" in text and " vss" not in text
    assert text.count("predriver") >= 3 and "tx_output" in text and "Rload txp txn 100" in text
    with pytest.raises(pulses.PulseError):
        pulses.mux_deck("header.spice", "cells.spice", 16, -5)
    with pytest.raises(pulses.PulseError):
        pulses.mux_deck("header.spice", "cells.spice", 2, 40)


def test_deck_holds_the_lane_parts_and_refuses_bad_settings():
    print("deck: parts and settings")
    found = pulses.mux_windows(*mux_run())
    text = pulses.deck("header.spice", "cells.spice", "long", 8, found)
    assert "channel_long" in text and "tx_output" in text and text.count("predriver") >= 3
    assert "Cfar_p rxp 0 200f" in text and "Rload rxp rxn 100" in text
    # trim code 8 is binary 1000 on trim3..trim0, and the banks hold pre 3, main 7, post 6
    assert " vdd 0 0 0 vcas " in text
    assert " vdd vdd vdd vdd vdd vdd vdd 0 0 0 0 0 0 0 0 0 vdd vdd vdd vdd vdd vdd vdd vdd vdd " in text
    assert "Xbias en rext " in text and "Rext rext 0 " in text
    # the deck runs on Sparse, under which its operating point holds
    assert "klu" not in text.lower()
    # each tap's input replays its mux's pulses on the nominal '0' levels
    assert "Bmainp mainp_src 0 V = {vcc-0.205} + pwl(time,\n+ 0.000000e+00,0.000000e+00" in text
    assert "Bmainn mainn_src 0 V = {vcc} + pwl(time," in text
    assert "XRmainp mainp_src mainp 0 rppd w=4u l=1.85u b=0" in text
    # the step restarts two UI before every replayed bit
    starts = text.split("Vwindows windows 0 PWL(")[1].split(")")[0].split()
    assert len(starts) == 2 * (1 + len(pulses.launches()) + 1)
    with pytest.raises(pulses.PulseError):
        pulses.deck("header.spice", "cells.spice", "medium", 8, found)
    with pytest.raises(pulses.PulseError):
        pulses.deck("header.spice", "cells.spice", "long", 16, found)
    with pytest.raises(pulses.PulseError):
        pulses.deck("header.spice", "cells.spice", "long", True, found)


def test_unfinished_log_fails():
    assert pulses.analysis_seconds("Total analysis time (seconds) = 41.5\n") == pytest.approx(41.5)
    with pytest.raises(pulses.PulseError):
        pulses.analysis_seconds("Error: no such model\n")


def test_saved_pulses_read_back(tmp_path):
    banks = {bank: np.linspace(0, 1, 64) * (index + 1) for index, bank in enumerate(pulses.BANKS)}
    odd = {bank: values / 2 for bank, values in banks.items()}
    original = pulses.Pulses(channel="long", step=1e-12, unit_interval=UI, lead=4 * UI, banks=banks,
                             corner="typ", trim_code=8, cpu_seconds=12.5, simulated_s=57.2e-9, odd=odd,
                             dcc_code=-3, duty_pct=50.2)
    original.save(tmp_path / "pulses.npz")
    again = pulses.Pulses.load(tmp_path / "pulses.npz")
    assert again.channel == "long" and again.corner == "typ" and again.trim_code == 8
    assert again.dcc_code == -3 and again.duty_pct == pytest.approx(50.2)
    for bank in pulses.BANKS:
        assert np.array_equal(again.banks[bank], banks[bank])
        assert np.array_equal(again.odd[bank], odd[bank])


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
