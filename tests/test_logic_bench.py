"""Tests of the logic bench's comparator helpers"""

import math

import pytest

from saptx import logic_bench


def test_trip_code_half_way_between_codes():
    assert logic_bench.trip_code(lambda code: int(code > 8.3)) == 8.5
    assert logic_bench.trip_code(lambda code: int(code >= 0)) == -0.5
    assert logic_bench.trip_code(lambda code: 0) == math.inf


def test_trip_code_not_monotonic_fails():
    with pytest.raises(ValueError, match="not monotonic"):
        logic_bench.trip_code(lambda code: int(code in (3, 4)))


def test_expected_code_follows_the_reference():
    assert logic_bench.expected_code(8.3, 500.0) == (8, 8.3)
    code, trip = logic_bench.expected_code(8.3, 400.0)
    assert code == 0 and trip == pytest.approx(0.751, abs=1e-3)
    code, trip = logic_bench.expected_code(8.3, 600.0)
    assert code == 14 and trip == pytest.approx(14.468, abs=1e-3)
    assert logic_bench.expected_code(15.4, 500.0)[0] == 15


def test_figures_put_the_trip_where_asked():
    for code_at_500 in (2.4, 8.3, 12.6):
        model = logic_bench.zcal_model(code_at_500)
        assert logic_bench.trip_code(model.decide) == math.floor(code_at_500) + 0.5


def test_noisy_comparator_is_repeatable_and_noisy():
    decide = logic_bench.zcal_model(8.5).decide
    runs = [logic_bench.NoisyComparator(decide, 0.3, seed=4) for _ in range(2)]
    assert [runs[0].decide(9) for _ in range(200)] == [runs[1].decide(9) for _ in range(200)]
    answers = [runs[0].decide(9) for _ in range(400)]
    assert 0.02 < answers.count(0) / len(answers) < 0.12
    assert all(runs[0].decide(12) == 1 for _ in range(100))


def test_ramp_expected_fills_main_then_post_then_pre():
    states = logic_bench.ramp_expected(2, 3)
    assert len(states) == 16
    assert states[0] == (0, 0, 0b1) and states[10] == (0, 0, 0x7FF)
    assert states[11] == (0, 0b1, 0x7FF) and states[13] == (0, 0b111, 0x7FF)
    assert states[-1] == (0b11, 0b111, 0x7FF)


def test_ramp_expected_long_profile_has_no_pre_step():
    states = logic_bench.ramp_expected(0, 5)
    assert states[-1] == (0, 0b11111, 0x7FF)
    assert all(state[0] == 0 for state in states)


def test_segment_changes_skip_status_only_entries():
    log = [[10, 0, 0, 1, 5], [11, 0, 0, 1, 261], [19, 0, 0, 3, 261], [27, 0, 0, 0, 0]]
    changes = logic_bench.segment_changes(log, (0, 0, 0))
    assert [entry[0] for entry in changes] == [10, 19, 27]
    assert logic_bench.lit(changes[1]) == (0, 0, 2)
    assert logic_bench.between(log, 10, 19) == log[1:3]
