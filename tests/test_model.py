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
