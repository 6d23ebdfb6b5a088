"""Peak-distortion eye and profile choice"""

import numpy as np
import pytest

from saptx import model


def test_cursors_pick_whole_ui_around_peak():
    time = np.arange(0, 2e-9, 1e-12)
    pulse = np.exp(-((time - 1e-9) / 60e-12) ** 2)
    samples = model.cursors(time, pulse, 100e-12, before=2, after=3)
    assert samples[2] == pytest.approx(1.0)
    assert samples[1] == pytest.approx(np.exp(-(100 / 60) ** 2), rel=1e-3)
    assert len(samples) == 6


def test_cursors_outside_pulse_raise():
    time = np.arange(0, 300e-12, 1e-12)
    with pytest.raises(ValueError):
        model.cursors(time, np.sin(time * 1e10), 100e-12, before=3, after=3)


def test_equalised_taps_have_the_right_sides():
    samples = np.array([0.0, 1.0, 0.0])
    shaped = model.equalised(samples, pre=2, post=4)
    assert shaped.tolist() == pytest.approx([0.0, -2 / 16, 10 / 16, -4 / 16, 0.0])


def test_peak_distortion_height_known_answer():
    assert model.peak_distortion_height([0.1, 1.0, 0.25, -0.05]) == pytest.approx(2 * (1.0 - 0.4))


def test_best_profile_cancels_a_post_cursor():
    # a post-cursor of half the main: post 5 leaves 11/16 against 3/16 of residue
    pre, post, height = model.best_profile([0.0, 1.0, 0.5, 0.0])
    assert (pre, post) == (0, 5)
    assert height == pytest.approx(2 * (11 - 3) / 16)
    # a pre-cursor alone calls for the pre tap
    pre, post, height = model.best_profile([0.0, 0.3, 1.0, 0.0, 0.0])
    assert pre > 0 and post == 0


def test_impossible_profile_raises():
    with pytest.raises(ValueError):
        model.equalised([0.0, 1.0, 0.0], pre=10, post=6)


# bank pulses for the model

UI = 100e-12
STEP = 1e-12


def synthetic_pulses(main, lead=0.0):
    """Pulses whose main bank carries main/16, so the profile (0, 0) gives main itself."""
    from saptx.pulses import Pulses

    main = np.asarray(main, dtype=float)
    return Pulses(channel="synthetic", step=STEP, unit_interval=UI, lead=lead,
                  banks={"pre": np.zeros(len(main)), "main": main / 16, "post": np.zeros(len(main))})


def cursor_pulse(values, span_ui):
    """A pulse flat across each UI: value k for the UI starting at k UI."""
    pulse = np.zeros(span_ui * 100)
    for index, value in values.items():
        pulse[index * 100:(index + 1) * 100] = value
    return pulse


def test_far_cursors_give_both_known_eyes():
    # cursors at 8 and 10 UI: peak distortion stacks them, the pattern does not
    print("far cursors: peak distortion and superposition")
    pulses = synthetic_pulses(cursor_pulse({2: 1.0, 10: 0.1, 12: -0.05}, 40))
    eye = model.peak_distortion(pulses, (0, 0))
    assert eye.height_mv == pytest.approx(2e3 * (1.0 - 0.15))
    bits = [1] * 10 + [0] * 10
    # ones: 1 - 0.1 + 0.05, zeros: -1 + 0.1 - 0.05
    assert model.superposed_eye(pulses, (0, 0), bits, eye.phase) == pytest.approx(1.9e3)
    assert model.superposed_eye(pulses, (0, 0), bits[::-1], eye.phase) == pytest.approx(1.9e3)


def test_long_tail_is_read_to_its_end():
    # 0.005 of the main in every UI from 21 to 100 UI after it: 0.4 in all
    print("long tail: whole pulse against the first 20 UI")
    pulse = cursor_pulse({1: 1.0, 2: 0.1, **{index: 0.005 for index in range(22, 102)}}, 160)
    pulses = synthetic_pulses(pulse)
    whole = model.peak_distortion(pulses, (0, 0))
    short = model.peak_distortion(pulses, (0, 0), span_ui=20)
    assert whole.height_mv == pytest.approx(2e3 * (1.0 - 0.1 - 0.4))
    assert short.height_mv == pytest.approx(2e3 * (1.0 - 0.1))
    assert short.height_mv - whole.height_mv == pytest.approx(800.0)


def test_phase_search_finds_a_best_phase_away_from_the_peak():
    # main 1 - ((t - 150 ps) / 100 ps)^2 peaks at 150 ps, a post-cursor ramp pulls the best to 125 ps
    print("phase search: best phase 125 ps, pulse peak 150 ps")
    time = np.arange(600) * STEP
    pulse = np.where((time > 100e-12) & (time < 200e-12), 1 - ((time - 150e-12) / 100e-12) ** 2, 0.0)
    pulse += np.where((time >= 200e-12) & (time < 300e-12), 0.5 * (time - 200e-12) / 100e-12, 0.0)
    eye = model.peak_distortion(synthetic_pulses(pulse), (0, 0))
    assert eye.phase == pytest.approx(125e-12, abs=1e-12)
    assert eye.height_mv == pytest.approx(2e3 * (1 - 0.0625 - 0.125), rel=1e-3)
    # the same pulse sampled at its peak loses 2 * 0.25 of the 0.5 ramp
    assert model.superposed_eye(synthetic_pulses(pulse), (0, 0), [1, 0, 1, 1, 0, 0], 150e-12) \
        == pytest.approx(2e3 * (1 - 0.25), rel=1e-3)


def test_error_rate_against_hand_q():
    # a flat 7 mV half opening over 1 mV rms gives Q = 7: log10(Q(7)) = -11.894
    print("error rate: Q = 7")
    pulses = synthetic_pulses(cursor_pulse({2: 7e-3 + 1e-3}, 10))
    value = model.log10_ber(pulses, (0, 0), noise_mv=1.0, jitter_ps=0.5, crosstalk_mv=1.0, duty_error=0.015,
                            report=None)
    assert value == pytest.approx(-11.894, abs=0.01)
    # doubling the noise gives Q = 3.5: log10(2.326e-4) = -3.633
    value = model.log10_ber(pulses, (0, 0), noise_mv=2.0, jitter_ps=0.0, crosstalk_mv=1.0, duty_error=0.0,
                            report=None)
    assert value == pytest.approx(-3.633, abs=0.01)


def test_error_rate_names_its_assumptions():
    lines = []
    model.log10_ber(synthetic_pulses(cursor_pulse({2: 0.01}, 10)), (0, 0), report=lines.append)
    assert "estimate" in lines[0] and "1 mV rms" in lines[0] and "0.5 ps rms" in lines[0]
    assert "crosstalk" in lines[0] and "duty error 1.5%" in lines[0]


def test_budget_subtracts_each_term():
    eye = model.Eye(height_mv=200.0, width_ui=0.8, phase=0.0, offsets=np.zeros(1), heights_mv=np.zeros(1))
    result = model.budget(eye, noise_mv=1.0, jitter_ps=0.5, crosstalk_mv=4.0, duty_error=0.015)
    assert result.q == pytest.approx(7.034, abs=1e-3)
    assert result.height_mv == pytest.approx(200 - 8 - 2 * 7.034, abs=0.01)
    assert result.width_ui == pytest.approx(0.8 - 0.03 - 2 * 7.034 * 0.005, abs=1e-4)


def test_banks_scale_by_segment_count_and_tap_sides():
    from saptx.pulses import Pulses

    single = cursor_pulse({3: 0.01}, 10)
    pre = -np.roll(single, -100)
    post = -np.roll(single, 100)
    pulses = Pulses(channel="synthetic", step=STEP, unit_interval=UI, lead=0.0,
                    banks={"pre": pre, "main": single, "post": post})
    eye = model.peak_distortion(pulses, (2, 4))
    # main 10, pre 2 one UI early, post 4 one UI late, all of 10 mV
    assert eye.height_mv == pytest.approx(2 * (100 - 20 - 40))
    eye = model.peak_distortion(pulses, (0, 0))
    assert eye.height_mv == pytest.approx(2 * 160)


def test_lane_agreement_uses_the_lane_measurement():
    from saptx import prbs

    bits = prbs.prbs7(0x7F, 127)
    time = np.arange(2000) * STEP
    pulse = 0.1 * np.exp(-((time - 400e-12) / 45e-12) ** 2) + 0.02 * np.exp(-((time - 500e-12) / 45e-12) ** 2)
    pulses = synthetic_pulses(pulse)
    height, width, check = model.lane_eye(pulses, (0, 0), bits)
    assert check.bit_errors == 0 and check.bits_compared == 127
    assert 0.3 < width < 1.0
    assert model.lane_agreement(pulses, (0, 0), bits, height) == pytest.approx(0.0, abs=1e-9)
    assert model.lane_agreement(pulses, (0, 0), bits, height / 2) == pytest.approx(100.0)
    assert model.lane_agreement(pulses, (0, 0), bits, height * 1.25) == pytest.approx(20.0)


@pytest.mark.parametrize("banks", [
    {"pre": np.zeros(50), "main": np.ones(50)},
    {"pre": np.zeros(50), "main": np.full(50, np.nan), "post": np.zeros(50)},
    {"pre": np.zeros(50), "main": np.ones(40), "post": np.zeros(50)},
])
def test_missing_or_garbled_pulses_fail(banks):
    from saptx.pulses import PulseError, Pulses

    with pytest.raises(PulseError):
        Pulses(channel="synthetic", step=STEP, unit_interval=UI, lead=0.0, banks=banks)


def test_garbled_inputs_fail():
    pulses = synthetic_pulses(cursor_pulse({2: 0.01}, 10))
    with pytest.raises(model.ModelError):
        model.peak_distortion(pulses, (4, 0))
    with pytest.raises(model.ModelError):
        model.peak_distortion(pulses, (0, 7))
    with pytest.raises(model.ModelError):
        model.peak_distortion(pulses, "long")
    with pytest.raises(model.ModelError):
        model.superposed_eye(pulses, (0, 0), [1, 0, 2, 1], 250e-12)
    with pytest.raises(model.ModelError):
        model.superposed_eye(pulses, (0, 0), [1, 1, 1], 250e-12)
    with pytest.raises(model.ModelError):
        model.lane_agreement(pulses, (0, 0), [1, 0, 1, 0], 0.0)
    with pytest.raises(model.ModelError):
        model.lane_agreement(pulses, (0, 0), [1, 0, 1, 0], float("nan"))
    with pytest.raises(model.ModelError):
        model.peak_distortion([0.0, 1.0, 0.0], (0, 0))
    with pytest.raises(model.ModelError):
        model.log10_ber(pulses, (0, 0), noise_mv=0.0, report=None)


def test_bench_figures():
    from saptx import model_bench

    print("model bench: figures of one channel")
    time = np.arange(3000) * STEP
    pulse = 0.1 * np.exp(-((time - 600e-12) / 45e-12) ** 2)
    figures = model_bench.channel_figures("short", synthetic_pulses(pulse), (0, 0))
    # the cursors one UI either side take 0.1 * exp(-(100 / 45)^2) each
    height = 2e3 * 0.1 * (1 - 2 * np.exp(-(100 / 45) ** 2))
    assert figures["short_eye_height_mv"] == pytest.approx(height, rel=1e-3)
    assert figures["short_eye_height_budget_mv"] == pytest.approx(height - 8 - 2 * 7.034, rel=1e-3)
    assert 0.4 < figures["short_eye_width_ui"] < 1.0


# even and odd bits through their own pulses

def parity_pulses(even, odd, lead=0.0):
    """Pulses whose main banks carry even/16 and odd/16, so the profile (0, 0) gives them themselves."""
    from saptx.pulses import Pulses

    even, odd = (np.asarray(each, dtype=float) for each in (even, odd))
    zeros = np.zeros(len(even))
    return Pulses(channel="synthetic", step=STEP, unit_interval=UI, lead=lead,
                  banks={"pre": zeros, "main": even / 16, "post": zeros},
                  odd={"pre": zeros, "main": odd / 16, "post": zeros})


def test_the_weaker_parity_sets_the_peak_distortion_eye():
    print("parity: the odd bit's smaller main cursor sets the eye, in either order")
    strong = cursor_pulse({2: 1.0, 3: 0.2}, 20)
    weak = cursor_pulse({2: 0.6, 3: 0.2}, 20)
    # an even main cursor of 1.0 sees the odd bit's 0.2 one UI back, and the odd one of 0.6 the even bit's 0.2
    assert model.peak_distortion(parity_pulses(strong, weak), (0, 0)).height_mv == pytest.approx(2 * 400)
    assert model.peak_distortion(parity_pulses(weak, strong), (0, 0)).height_mv == pytest.approx(2 * 400)
    assert model.peak_distortion(parity_pulses(strong, strong), (0, 0)).height_mv == pytest.approx(2 * 800)
    # the post-cursor comes through the other parity's pulse: a larger odd post-cursor closes the even bit
    tail = cursor_pulse({2: 1.0, 3: 0.5}, 20)
    assert model.peak_distortion(parity_pulses(strong, tail), (0, 0)).height_mv == pytest.approx(2 * 500)


def test_superposition_takes_each_bit_through_its_own_parity():
    print("parity: superposed eye and waveform follow each bit's parity")
    even = cursor_pulse({2: 1.0}, 10)
    odd = cursor_pulse({2: 0.5}, 10)
    pulses = parity_pulses(even, odd)
    bits = [1, 0, 1, 1, 0, 0]
    # ones and zeros alike reach +-1 V on even bits and +-0.5 V on odd ones
    assert model.superposed_eye(pulses, (0, 0), bits, 250e-12) == pytest.approx(1e3)
    assert model.superposed_eye(pulses, (0, 0), bits, 250e-12, first_parity=1) == pytest.approx(1e3)
    time, volts, sent = model.superposed_waveform(pulses, (0, 0), bits, 1)
    levels = volts[250::100][:len(bits)]
    assert levels.tolist() == pytest.approx([1.0, -0.5, 1.0, 0.5, -1.0, -0.5])
    time, volts, sent = model.superposed_waveform(pulses, (0, 0), bits, 1, first_parity=1)
    assert volts[250::100][:len(bits)].tolist() == pytest.approx([0.5, -1.0, 0.5, 1.0, -0.5, -1.0])


def test_lane_eye_follows_the_weaker_parity_and_refuses_an_odd_count():
    from saptx import prbs

    bits = prbs.prbs7(0x7F, 254)
    time = np.arange(2000) * STEP
    shape = np.exp(-((time - 400e-12) / 20e-12) ** 2)
    same = model.lane_eye(parity_pulses(0.1 * shape, 0.1 * shape), (0, 0), bits)[0]
    weaker = model.lane_eye(parity_pulses(0.1 * shape, 0.05 * shape), (0, 0), bits)[0]
    assert weaker == pytest.approx(same / 2, rel=1e-3)
    assert model.lane_eye(parity_pulses(0.05 * shape, 0.1 * shape), (0, 0), bits, first_parity=1)[0] \
        == pytest.approx(weaker, rel=1e-3)
    with pytest.raises(model.ModelError, match="parities"):
        model.lane_eye(parity_pulses(0.1 * shape, 0.05 * shape), (0, 0), bits[:127])
    with pytest.raises(model.ModelError):
        model.lane_eye(parity_pulses(0.1 * shape, 0.05 * shape), (0, 0), bits, first_parity=2)
