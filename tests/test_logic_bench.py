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
