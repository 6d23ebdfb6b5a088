"""Output path figures"""

import numpy as np
import pytest

from saptx import measure, output_path, prbs

UI = 100e-12
BITS = 64
DELAY = 0.23e-9
SWING = 0.2


def damping(overshoot):
    """Damping ratio of a second-order step with the given fractional overshoot."""
    log = np.log(overshoot)
    return -log / np.sqrt(np.pi ** 2 + log ** 2)


def step(time, overshoot, settle=80e9):
    """Second-order step response that settles at the rate `settle` with the given overshoot."""
    zeta = damping(overshoot)
    natural = settle / zeta
    damped = natural * np.sqrt(1 - zeta ** 2)
    phase = np.arccos(zeta)
    shape = 1 - np.exp(-settle * time) * np.sin(damped * time + phase) / np.sqrt(1 - zeta ** 2)
    return np.where(time > 0, shape, 0.0)


def side(time, bits, rise, fall, high=2.5, swing=SWING):
    """One output: each bit edge a step with its own overshoot, rising with a one."""
    volts = np.full_like(time, high - swing if not bits[0] else high)
    for index in range(1, len(bits)):
        if bits[index] != bits[index - 1]:
            sign = 1 if bits[index] else -1
            volts += sign * swing * step(time - DELAY - index * UI, rise if sign > 0 else fall)
    return volts


def pair(rise_p=0.1, fall_p=0.1, rise_n=0.1, fall_n=0.1):
    bits = prbs.prbs7(0x7F, BITS)
    time = np.arange(0, BITS * UI + 1e-9, 0.5e-12)
    positive = side(time, bits, rise_p, fall_p)
    negative = side(time, 1 - bits, rise_n, fall_n)
    return time, positive, negative, bits


def overshoot(time, positive, negative, bits):
    return output_path.step_overshoot_pct(time, positive, negative, UI, bits, 0.5e-9, BITS - 14, 12)


def test_overshoot_of_a_known_step():
    print("ten percent on every edge")
    assert overshoot(*pair()) == pytest.approx(10.0, abs=0.3)


def test_settled_swing_is_the_smaller_side():
    print("sides of 200 and 120 mV")
    bits = prbs.prbs7(0x7F, BITS)
    time = np.arange(0, BITS * UI + 1e-9, 0.5e-12)
    for first, second in ((0.2, 0.12), (0.12, 0.2)):
        positive = side(time, bits, 0.05, 0.05, swing=first)
        negative = side(time, 1 - bits, 0.05, 0.05, swing=second)
        step = output_path.step_response(time, positive, negative, UI, bits, 0.5e-9, BITS - 14, 12)
        assert step.swing_v == pytest.approx(0.12, abs=2e-3)
        assert step.overshoot_pct == pytest.approx(5.0, abs=0.3)


def test_overshoot_small_step():
    print("two percent on every edge")
    assert overshoot(*pair(0.02, 0.02, 0.02, 0.02)) == pytest.approx(2.0, abs=0.3)


@pytest.mark.parametrize("rise, fall", [(0.03, 0.08), (0.08, 0.03)])
def test_overshoot_takes_the_worse_edge(rise, fall):
    print(f"rise {rise}, fall {fall}")
    assert overshoot(*pair(rise, fall, rise, fall)) == pytest.approx(8.0, abs=0.3)


@pytest.mark.parametrize("first, second", [(0.02, 0.07), (0.07, 0.02)])
def test_overshoot_takes_the_worse_side(first, second):
    print(f"positive side {first}, negative side {second}")
    assert overshoot(*pair(first, first, second, second)) == pytest.approx(7.0, abs=0.3)


def test_swapped_sides_raise():
    print("inverted data")
    time, positive, negative, bits = pair()
    with pytest.raises(measure.MeasureError):
        overshoot(time, negative, positive, bits)


def test_garbled_inputs_raise():
    print("short, non-finite and empty inputs")
    time, positive, negative, bits = pair()
    with pytest.raises(measure.MeasureError):
        overshoot(time, positive[:-5], negative, bits)
    broken = positive.copy()
    broken[100] = np.nan
    with pytest.raises(measure.MeasureError):
        overshoot(time, broken, negative, bits)
    with pytest.raises(measure.MeasureError):
        overshoot(time[:1], positive[:1], negative[:1], bits)


def test_no_long_runs_raise():
    print("alternating bits give no settled level")
    bits = np.array([0, 1] * (BITS // 2), dtype=np.uint8)
    time = np.arange(0, BITS * UI + 1e-9, 0.5e-12)
    positive, negative = side(time, bits, 0.1, 0.1), side(time, 1 - bits, 0.1, 0.1)
    with pytest.raises(measure.MeasureError):
        overshoot(time, positive, negative, bits)


@pytest.mark.parametrize("figures", [{"a": 3.0, "b": 8.0}, {"b": 8.0, "a": 3.0}])
def test_worst_overshoot_in_either_order(figures):
    print(f"figures {figures}")
    assert output_path.worst_overshoot(figures) == ("b", 8.0)


def test_worst_overshoot_of_nothing_raises():
    with pytest.raises(measure.MeasureError):
        output_path.worst_overshoot({})


def test_stream_source_edges_follow_the_bits():
    print("even stream 1, 0, 0, 1")
    text = output_path.stream_source("even", [1, 0, 0, 1])
    lines = {line.split()[0]: line for line in text.splitlines()}
    positive = lines["Vevenp"]
    first = output_path.DATA_START + output_path.DATA_OFFSET + 2 * UI
    second = output_path.DATA_START + output_path.DATA_OFFSET + 6 * UI
    assert f"{first:.6e} {{vcc}} {first + output_path.DATA_EDGE:.6e} {{vcc-0.225}}" in positive
    assert f"{second:.6e} {{vcc-0.225}} {second + output_path.DATA_EDGE:.6e} {{vcc}}" in positive
    assert len(positive.split("PWL(")[1].rstrip(")").split()) == 12
    assert "rppd w=2u l=1.95u" in lines["XRevenn"]
