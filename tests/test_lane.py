"""Lane bench tests"""

import numpy as np
import pytest

from saptx import lane
from saptx.measure import MeasureError
from saptx.netlist import Device


def hbt(name, collector, base, emitter):
    return Device(name, "npn13g2", {"c": collector, "b": base, "e": emitter, "bn": "0"})


def mos(name, drain, gate, source):
    return Device(name, "sg13_lv_nmos", {"d": drain, "g": gate, "s": source, "b": "0"})


@pytest.fixture
def run():
    """A run from 0 with a bias follower that peaks at 200 ns, long before the data span."""
    time = np.concatenate([np.linspace(0, lane.T0, 451), lane.T0 + np.linspace(0, 10e-9, 2501)[1:]])
    follower = 0.9 + 1.2 * np.exp(-((time - 200e-9) / 40e-9) ** 2)
    burst = np.exp(-((time - 905e-9) / 1e-9) ** 2)
    return {
        "time": time,
        "v(xlane.xbias.ncr)": 0.4 + follower,
        "v(xlane.xbias.nsfc)": 0.9 + follower,
        "v(xlane.xbias.out)": np.full(len(time), 0.9),
        "v(xlane.xout.col)": 2.2 + 0.2 * burst,
        "v(xlane.xout.tail)": np.full(len(time), 0.5),
        "v(xlane.xout.base)": 2.1 + 0.5 * burst,
        "v(xlane.xfront.in)": np.where(time < 300e-9, 1.2, 1.0),
        "v(xlane.xfront.out)": np.zeros(len(time)),
        "v(rxp)": 0.1 * np.sin(2 * np.pi * time / 1e-9),
    }


def devices():
    return [hbt("xlane.xbias.xqfb", "xlane.xbias.nsfc", "xlane.xbias.ncr", "xlane.xbias.out"),
            hbt("xlane.xout.xmain0.xq1", "xlane.xout.col", "xlane.xout.base", "xlane.xout.tail"),
            mos("xlane.xfront.xsel0.mn", "xlane.xfront.out", "xlane.xfront.in", "0")]


def test_stress_covers_the_power_up_both_orders(run):
    print("stress: the follower's 2.1 V at 200 ns counts though the data span starts at 900 ns")
    for order in (devices(), devices()[::-1]):
        results = lane.stress(order, run)
        worst, groups = results["hbt_vce_max_v"]
        assert worst.device == "xlane.xbias.xqfb"
        assert worst.value == pytest.approx(2.1, abs=2e-3)
        assert worst.time == pytest.approx(200e-9, abs=3e-9)
        assert groups["bias"].value == pytest.approx(2.1, abs=2e-3)
        assert groups["output"].value == pytest.approx(1.9, abs=2e-3)
        assert groups["output"].time == pytest.approx(905e-9, abs=5e-12)

        # the cascode's forward Vbc peaks in the data span
        worst, _ = results["hbt_vbc_max_v"]
        assert worst.device == "xlane.xout.xmain0.xq1"
        assert worst.value == pytest.approx(0.2, abs=1e-3)
        assert worst.time == pytest.approx(905e-9, abs=5e-12)

        # the gate at 1.2 V until 300 ns
        worst, groups = results["lv_mos_vmax_v"]
        assert (worst.device, worst.terminals, worst.value) == ("xlane.xfront.xsel0.mn", ("g", "s"), 1.2)
        assert worst.time < 300e-9 and set(groups) == {"front end"}


def test_data_span_alone_misses_the_power_up(run):
    print("stress over the data span alone reads 1.9 V, the figure that hid the start-up peak")
    span = lane.data_span(run, [name for name in run if name != "time"], lane.T0, lane.T0 + 10e-9)
    worst, _ = lane.stress(devices(), span)["hbt_vce_max_v"]
    assert worst.device == "xlane.xout.xmain0.xq1" and worst.value == pytest.approx(1.9, abs=2e-3)


def test_data_span_grid_and_values(run):
    print("data span: a 4 ps grid from T0 with the sine interpolated")
    span = lane.data_span(run, ["v(rxp)"], lane.T0, lane.T0 + 10e-9)
    assert len(span["time"]) == 2501
    assert np.allclose(np.diff(span["time"]), lane.GRID)
    assert span["time"][0] == lane.T0
    assert np.allclose(span["v(rxp)"], 0.1 * np.sin(2 * np.pi * span["time"] / 1e-9), atol=2e-4)


def test_data_span_refuses_a_short_run_or_missing_vector(run):
    print("data span: a run that ends early or lacks a vector raises")
    with pytest.raises(ValueError):
        lane.data_span(run, ["v(rxp)"], lane.T0, lane.T0 + 20e-9)
    with pytest.raises(KeyError):
        lane.data_span(run, ["v(absent)"], lane.T0, lane.T0 + 10e-9)


def test_stress_with_a_missing_node_raises(run):
    print("stress: a device node that was not saved raises")
    del run["v(xlane.xbias.out)"]
    with pytest.raises(MeasureError, match="xbias.out"):
        lane.stress(devices(), run)


def test_block_groups():
    print("block groups: bias, predrivers and an unlisted block by its own name")
    assert lane.block_group("xlane.xbias.xqfb") == "bias"
    assert lane.block_group("xlane.xpd_post.xq1") == "predrivers"
    assert lane.block_group("xlane.xser42.xlatch_ae.xq3") == "serialiser"
    assert lane.block_group("xlane.xnew.xq1") == "xnew"
    with pytest.raises(ValueError):
        lane.block_group("xchannel.r1")


def test_segments_turn_on_in_the_logic_order():
    print("segment order: main bank first, then post, then pre, one every 25.6 ns")
    times = lane.segment_times(lane.Profile(pre=2, post=3))
    names = list(times)
    assert names == [f"main_en{k}" for k in range(11)] + ["post_en0", "post_en1", "post_en2",
                                                           "pre_en0", "pre_en1"]
    assert np.allclose(np.diff(list(times.values())), 25.6e-9)
    assert times["main_en0"] == lane.SEGMENTS_ON

    # the long channel's profile, last segment on 100 ns or more before T0
    times = lane.segment_times(lane.SETUPS["long"].profile)
    assert list(times)[-1] == "post_en4" and len(times) == 16
    assert max(times.values()) < lane.T0 - 100e-9
    assert lane.SEGMENTS_ON > 300e-9


def test_segment_order_refuses_a_bad_profile():
    print("segment order: a profile of more than 16 segments raises")
    with pytest.raises(ValueError):
        lane.segment_order(lane.Profile(pre=3, post=14))


def test_segment_enables_are_low_until_their_time():
    print("segment enables: each source low until its turn, through 100 ohm")
    text = lane.segment_enables(lane.Profile(pre=0, post=5))
    lines = text.splitlines()
    assert len(lines) == 32
    assert lines[0] == "Vmain_en0 main_en0_src vss_chip PWL(0 0 3.500000e-07 0 3.501000e-07 {vdd})"
    assert lines[1] == "Rmain_en0 main_en0_src main_en0 100"
    assert "Vpost_en4 post_en4_src vss_chip PWL(0 0 7.340000e-07 0 " in text
    assert "pre_en" not in text


def test_top_instance_drives_only_enabled_segments():
    print("top instance: enabled segments on their own nets, the rest on ground")
    setup = lane.SETUPS["long"]
    driven = lane.top_instance(setup, enable="en", ground="vss_chip", driven=True).split()
    tied = lane.top_instance(setup, enable="en", ground="vss_chip").split()
    assert len(driven) == len(tied)
    assert "main_en10" in driven and "post_en4" in driven and "post_en5" not in driven
    assert "main_en0" not in tied and tied.count("vdd_lane") >= 16


def test_latch_seeds_reach_the_holding_latches():
    print("latch seeds: twelve currents on the holding latches' outputs, off before T0")
    lines = lane.latch_seeds().splitlines()
    assert len(lines) == 12
    nodes = {line.split()[1] for line in lines}
    assert {"xlane.xfinal.e1p", "xlane.xfinal.e3p", "xlane.xfinal.o1p", "xlane.xfinal.o3p"} <= nodes
    assert {"xlane.xser42.aep", "xlane.xser42.bop", "xlane.xser84.c0p", "xlane.xser84.c3p"} <= nodes
    assert all(line.split()[2] == "vss_chip" for line in lines)
    assert lane.SEED_OFF + 10e-9 < lane.T0


def test_deck_saves_the_whole_run_as_written():
    print("deck: transient from 0 with every accepted point, KLU, enables and seeds in place")
    setup = lane.LaneSetup(channel="channel_long", profile=lane.Profile(pre=0, post=5), dcc_code=0, words=1,
                           stop=lane.T0 + lane.WORD_PERIOD)
    timing = lane.LaunchTiming(130.0, 130.0, 100.0, 80.0, 350.0, 320.0)
    text = lane.deck(setup, "header.spice", "cells.spice", ["v(txp)"], timing)
    tran = [line for line in text.splitlines() if line.startswith(".tran")]
    assert tran == [f".tran 4.000e-12 {lane.T0 + lane.WORD_PERIOD:.6e} 0 2.000e-09 uic"]
    assert "linearize" not in text
    assert ".options klu method=gear" in text
    assert text.count("Iseed_") == 12 and "Vmain_en0 " in text and "Vpost_en4 " in text
    setup.solver = "sparse"
    assert "klu" not in lane.deck(setup, "header.spice", "cells.spice", ["v(txp)"], timing)


def test_abort_time_reads_the_first_failure():
    log = ("doAnalyses: TRAN:  Timestep too small; time = 9.00025e-07, timestep = 2.5e-21: trouble\n"
           "run simulation(s) aborted\n"
           "doAnalyses: TRAN:  Timestep too small; time = 4.1e-07, timestep = 2.5e-21: trouble\n")
    assert lane.abort_time(log) == pytest.approx(900.025e-9)
    assert lane.abort_time("run simulation(s) aborted\n") is None
    assert lane.abort_time("Timestep too small; time = garbled") is None


def test_comparison_spans_two_prbs7_periods():
    print("lane: the comparison takes two PRBS7 periods, and the words sent must fill it")
    assert lane.COMPARED_BITS == 254
    stop = 11 * lane.WORD_PERIOD
    settle = stop - (lane.COMPARED_BITS + 4) * lane.UI
    search = lane.latency_search(settle, 32 * 11)
    # the latest whole-bit latency leaves the 254 bits and four more before the stop
    assert search["max_shift"] == int(settle / lane.UI) == 94
    assert search["min_shift"] == 0
    with pytest.raises(ValueError):
        lane.latency_search(settle, 32 * 7)


def test_dcc_offset_moves_the_loop_code():
    setup = lane.LaneSetup(channel="channel_long", profile=lane.Profile(pre=0, post=5), dcc_code=-5)
    lane.offset_code(setup, 4)
    assert setup.dcc_code == -1 and "from the loop's -5 to -1" in setup.notes[-1]
    lane.offset_code(setup, -3)
    assert setup.dcc_code == -4
    with pytest.raises(ValueError):
        lane.offset_code(setup, -29)
    with pytest.raises(ValueError):
        lane.offset_code(setup, 36)


def test_balanced_clock_waits_at_its_crossing():
    parked = lane.smooth_wave(200e-12, 25e-12, 1e-9)
    balanced = lane.smooth_wave(200e-12, 25e-12, 1e-9, balanced=True)
    assert "(time < 9.500000e-10 ? -1 :" in parked
    assert "(time < 1.000000e-09 ? 0 :" in balanced
    assert parked.split(":", 1)[1] == balanced.split(":", 1)[1]
