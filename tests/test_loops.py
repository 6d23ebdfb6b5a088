"""Loop characterisation measures and loop models"""

import math
from pathlib import Path

import numpy as np
import pytest

from saptx import loops, termination

CASES = Path(__file__).parent / "cases"


def square(duty, periods=10, period=1.0, points=2000):
    time = np.linspace(0, periods * period, periods * points + 1)
    phase = (time / period) % 1.0
    return time, np.where(phase < duty, 1.0, -1.0)


def test_duty_of_a_square_wave():
    print("duty of 30% and 70% square waves")
    for duty in (0.3, 0.7):
        time, wave = square(duty)
        assert loops.duty_pct(time, wave, 2.0, 8.0) == pytest.approx(100 * duty, abs=0.05)


def test_duty_needs_a_crossing_and_a_window_inside():
    time, wave = square(0.5)
    with pytest.raises(ValueError):
        loops.duty_pct(time, np.ones_like(time), 2.0, 8.0)
    with pytest.raises(ValueError):
        loops.duty_pct(time, wave, 2.0, 12.0)


def test_window_mean_of_a_square_wave():
    time, wave = square(0.75)
    assert loops.window_mean(time, wave, 1.0, 9.0) == pytest.approx(0.5, abs=1e-3)
    with pytest.raises(ValueError):
        loops.window_mean(time[:1], wave[:1], 0.0, 1.0)


def test_trip_level_in_both_directions():
    print("trip of a comparator strobed rising and falling")
    assert loops.trip_level([-2, -1, 0, 1, 2], [1, 1, 1, 0, 0]) == pytest.approx(0.5)
    assert loops.trip_level([2, 1, 0, -1, -2], [0, 0, 1, 1, 1]) == pytest.approx(0.5)
    assert loops.trip_level([-2, -1, 0, 1, 2], [0, 0, 0, 1, 1]) == pytest.approx(0.5)


def test_trip_level_refuses_bad_sweeps():
    with pytest.raises(ValueError):
        loops.trip_level([0, 1, 2], [1, 1, 1])
    with pytest.raises(ValueError):
        loops.trip_level([0, 1, 2, 3], [1, 0, 1, 0])
    with pytest.raises(ValueError):
        loops.trip_level([0, 2, 1], [1, 0, 0])
    with pytest.raises(ValueError):
        loops.trip_level([0, 1], [1, 2])


def test_trip_steps_from_a_bisection_log():
    print("bisection steps read from a log")
    text = (CASES / "trip_steps.log").read_text()
    points, undecided = loops.read_trip_steps(text, 1.2)
    assert undecided == []
    assert [level for level, _ in points] == sorted(level for level, _ in points)
    assert loops.trip_from_steps(points, undecided) == pytest.approx((0.00005 + 0.00025) / 2)


def test_trip_steps_take_an_undecided_level():
    text = "trip_step 0 0.001 1.2 1.2\ntrip_step 1 -0.001 0.0 1.2\ntrip_step 2 0.0002 0.6 0.3\n"
    points, undecided = loops.read_trip_steps(text, 1.2)
    assert undecided == [0.0002]
    assert loops.trip_from_steps(points, undecided) == pytest.approx(0.0002)
    with pytest.raises(ValueError):
        loops.trip_from_steps([(-0.001, 1), (0.001, 1)], [0.0])


def test_trip_steps_missing_or_garbled_fail():
    with pytest.raises(loops.CharacterisationError):
        loops.read_trip_steps("no steps here\n", 1.2)
    with pytest.raises(loops.CharacterisationError):
        loops.read_trip_steps("trip_step 0 0.001 nan? 1.2\n", 1.2)


def test_read_values():
    text = "ratio_p = 4.5e-01\nratio_n = 0.44\nratio_p = 0.5\n"
    assert loops.read_values(text, ["ratio_p", "ratio_n"]) == {"ratio_p": 0.5, "ratio_n": 0.44}
    with pytest.raises(loops.CharacterisationError):
        loops.read_values(text, ["vcc_level"])
    with pytest.raises(loops.CharacterisationError):
        loops.read_values("vcc_level = 2.5V?\n", ["vcc_level"])


def test_header_value(tmp_path):
    header = tmp_path / "header.sp"
    header.write_text(".param vdd=1.14\n.param vcc=2.375\n.param vdd=1.2\n")
    assert loops.header_value(header, "vdd") == 1.2
    assert loops.header_value(header, "vcc") == 2.375
    with pytest.raises(loops.CharacterisationError):
        loops.header_value(header, "vee")


def test_fits_recover_known_coefficients():
    print("clock and corrector fits on made-up points")
    points = [(duty, code, 0.001 + 0.005 * (duty - 50) + 0.0002 * code)
              for duty, code in ((40, -16), (52, -16), (61, 16), (49, 16))]
    assert loops.fit_clock(points) == pytest.approx([0.001, 0.005, 0.0002], abs=1e-9)
    duties = [(duty_in, code, 51 + 1.2 * (duty_in - 50) + 0.27 * code - 0.001 * (duty_in - 50) * code)
              for duty_in, code in ((45, -16), (55, -16), (55, 16), (45, 16))]
    assert loops.fit_corrector(duties) == pytest.approx([51, 1.2, 0.27, -0.001], abs=1e-9)
    with pytest.raises(ValueError):
        loops.fit_corrector(duties[:2] + duties[:2])


def zcal_figures(offset=0.0):
    # a replica that steps 3% a code and meets 500 ohm between codes 7 and 8
    replica = [455.0 * 1.03 ** (code + 1) for code in loops.ZCAL_CODES]
    sense = [2.5 * (500.0 - value) / (value + 5200.0 + 500.0) / loops.SUM_DIVIDER for value in replica]
    return loops.ZcalFigures(corner="test", vcc_v=2.5, sense_v=sense, replica_ohm=replica, series_ohm=5200.0,
                             offset_v=offset, simulated_ns=0.0, cpu_s=0.0)


def trip_with(figures, rref_ohm):
    model = loops.ZcalModel(figures, rref_ohm)
    below = [code for code in range(16) if model.decide(code) == 0]
    return max(below) if below else None


def test_zcal_model_sense_and_references():
    print("zcal model: reference in place, open, short, high and low")
    figures = zcal_figures()
    model = loops.ZcalModel(figures)
    # the replica passes 500 ohm between codes 2 (497 ohm) and 3 (512 ohm)
    assert [model.decide(code) for code in range(16)] == [0, 0, 0] + [1] * 13
    assert figures.trip_code() == 2
    assert all(loops.ZcalModel(figures, None).decide(code) == 0 for code in loops.ZCAL_CODES)
    assert all(loops.ZcalModel(figures, 0.0).decide(code) == 1 for code in loops.ZCAL_CODES)
    assert trip_with(figures, 600.0) == 8
    assert trip_with(figures, 400.0) is None
    with pytest.raises(ValueError):
        model.decide(17)
    with pytest.raises(ValueError):
        loops.ZcalModel(figures, -1.0)


def test_zcal_offset_moves_the_trip():
    low = zcal_figures(offset=-0.004).trip_code()
    high = zcal_figures(offset=+0.004).trip_code()
    assert high > low


def dcd_figures(shared=0.0):
    return loops.DcdFigures(corner="test", gain_v_per_pct=0.005, clock_offset_v=0.0, code_v=0.0,
                            trip_v=[-shared / 0.45, shared / 0.45], ratio=0.45, duty_at_zero_pct=50.0,
                            input_gain=1.0, pct_per_code=0.25, cross_pct=0.0)


def test_dcd_model_phases_swap():
    print("dcd model: 1 in chop 0 means duty high, in chop 1 duty low")
    model = loops.DcdModel(dcd_figures(), input_duty_pct=45.0)
    assert model.duty_pct(20) == pytest.approx(50.0)
    assert (model.decide(0, 10), model.decide(1, 10)) == (0, 1)
    assert (model.decide(0, 30), model.decide(1, 30)) == (1, 0)
    with pytest.raises(ValueError):
        model.decide(2, 0)
    with pytest.raises(ValueError):
        model.duty_pct(32)


def test_dcd_shared_offset_shifts_both_phases_apart():
    figures = dcd_figures(shared=0.002)
    assert figures.comparator_offset_v == pytest.approx(0.002)
    model = loops.DcdModel(figures, input_duty_pct=50.0)
    trips = [next(code for code in range(-32, 32) if model.decide(chop, code) != model.decide(chop, -32))
             for chop in (0, 1)]
    assert trips[0] != trips[1]
    assert (trips[0] + trips[1]) / 2 == pytest.approx(0.0, abs=1.0)
    override = loops.DcdModel(figures, detector_offset_v=0.0)
    assert override.trip_v[0] == pytest.approx(override.trip_v[1])


def test_return_loss_known_answer():
    print("return loss of 150 ohm against 100 ohm")
    frequency = np.logspace(7, math.log10(5e9), 30)
    assert termination.return_loss_db(frequency, np.full(30, 150.0 + 0j)) == pytest.approx(13.979, abs=1e-3)


def test_return_loss_takes_the_worst_in_both_orders():
    frequency = np.logspace(7, math.log10(5e9), 30)
    falling = np.linspace(100, 60, 30) + 0j
    rising = falling[::-1].copy()
    worst = -20 * math.log10(40 / 160)
    assert termination.return_loss_db(frequency, falling) == pytest.approx(worst)
    assert termination.return_loss_db(frequency, rising) == pytest.approx(worst)
    with pytest.raises(ValueError):
        termination.return_loss_db(frequency[:10], falling[:10])


def test_impedance_from_a_wrdata_file(tmp_path):
    frequency, impedance = termination.read_impedance(CASES / "zout_wrdata.txt")
    assert termination.impedance_at(frequency, impedance) == pytest.approx(100.0)
    assert termination.return_loss_db(frequency, impedance) == pytest.approx(
        -20 * math.log10(abs((60 - 40j - 100) / (60 - 40j + 100))))
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("1e7 100 1e7\n")
    with pytest.raises(ValueError):
        termination.read_impedance(garbled)
    with pytest.raises(ValueError):
        termination.impedance_at(frequency, impedance, at=3e6)


def test_dcd_model_follows_a_measured_sense():
    print("dcd model with a chopper that does not swap")
    figures = dcd_figures()
    figures.rising = [True, True]
    model = loops.DcdModel(figures, input_duty_pct=55.0)
    for code in (-32, -20, 0, 31):
        assert model.decide(0, code) == model.decide(1, code)


def test_comparator_sense_from_steps_on_one_side():
    print("comparator sense when every decided step lies above the trip")
    points = [(0.0033, 1), (0.0067, 1), (0.0137, 1), (0.0547, 1), (0.102, 1)]
    assert loops.rises_through(points, 0.0007)
    assert not loops.rises_through([(level, 1 - decision) for level, decision in points], 0.0007)
    assert loops.rises_through([(-0.1, 0), (-0.01, 0), (0.02, 1)], 0.0)
    with pytest.raises(ValueError):
        loops.rises_through([(-0.1, 1), (0.1, 0), (0.2, 1), (-0.2, 0)], 0.0)
