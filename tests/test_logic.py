"""Tests of the logic's Python side: profiles, reset count and Icarus runs"""

import pytest

from saptx import logic, reset_bench

REGISTERS = """
module saptx_registers #(
    parameter int LONG_PRE = 1,
    parameter int LONG_POST = 4,
    parameter int SHORT_PRE = 2,
    parameter int SHORT_POST = 3,
    parameter int ZCAL_LIMIT = 16
) ();
endmodule
"""


def test_profiles_read_from_parameters():
    assert logic.read_profiles(REGISTERS) == {"long": (1, 4), "short": (2, 3)}


def test_profiles_of_the_rtl():
    assert logic.PROFILES == {"long": (0, 5), "short": (0, 2)}


def test_profile_missing_fails():
    with pytest.raises(ValueError, match="SHORT_POST"):
        logic.read_profiles(REGISTERS.replace("parameter int SHORT_POST = 3,", ""))


def test_profile_garbled_fails():
    with pytest.raises(ValueError, match="LONG_POST"):
        logic.read_profiles(REGISTERS.replace("LONG_POST = 4", "LONG_POST = four"))


def test_profile_declared_twice_fails():
    with pytest.raises(ValueError, match="2 times"):
        logic.read_profiles(REGISTERS.replace("ZCAL_LIMIT = 16", "LONG_PRE = 0"))


def test_profile_out_of_range_fails():
    with pytest.raises(ValueError, match="long profile"):
        logic.read_profiles(REGISTERS.replace("LONG_POST = 4", "LONG_POST = 7"))


def test_unknown_outputs_adds_both_samples():
    record = {"during_reset": 3, "after_reset": 5, "bits": 105}
    assert reset_bench.unknown_outputs(record) == 8
    assert reset_bench.unknown_outputs({**record, "during_reset": 0, "after_reset": 0}) == 0


@pytest.mark.parametrize("record", [
    {"after_reset": 0, "bits": 105},
    {"during_reset": "x", "after_reset": 0, "bits": 105},
    {"during_reset": -1, "after_reset": 0, "bits": 105},
    {"during_reset": 0, "after_reset": 0, "bits": 0},
])
def test_unknown_outputs_garbled_fails(record):
    with pytest.raises(ValueError):
        reset_bench.unknown_outputs(record)


def test_missing_rtl_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(logic, "RTL", tmp_path)
    with pytest.raises(FileNotFoundError):
        logic.rtl_sources()


def duty_detector(input_duty_pct, offset_pct):
    def decide(chop, code):
        error = input_duty_pct + 0.25 * code - 50.0
        return int(error + offset_pct > 0) if chop == 0 else int(-error + offset_pct > 0)
    return decide


def test_loops_known_codes():
    result = logic.run_loops(lambda code: int(code > 5.5), duty_detector(45.0, 1.5), profile="short")
    assert (result.trim_code, result.dcc_code) == (5, 20)
    assert result.ready and result.zcal_done and result.dcc_done and not result.range_error
    assert (result.pre, result.post) == logic.PROFILES["short"]


def test_loops_swapped_detector_sense_misses():
    result = logic.run_loops(lambda code: int(code > 5.5), duty_detector(55.0, 0.0))
    swapped = logic.run_loops(lambda code: int(code > 5.5), lambda chop, code: 1 - duty_detector(55.0, 0.0)(chop, code))
    assert result.dcc_code == -20
    assert swapped.dcc_code != -20


def test_loops_timeout():
    result = logic.run_loops(lambda code: None, duty_detector(50.0, 0.0), zcal_timeout=3)
    assert result.zcal_timeout and result.state == "error" and result.trim_code == 8
    assert result.cycles <= logic.BIAS_CYCLES + 4 * logic.ZCAL_STEP_CYCLES + 32


def test_loops_bad_answer_fails():
    with pytest.raises(ValueError, match="expected 0, 1 or None"):
        logic.run_loops(lambda code: 2, duty_detector(50.0, 0.0))


def test_session_without_result_fails():
    with pytest.raises(RuntimeError):
        logic.simulate("nosuch", {})


class Signal:
    def __init__(self, text):
        self.value = text


class Outputs:
    def __init__(self, texts):
        for name in logic.OUTPUTS:
            setattr(self, name, Signal(texts.get(name, "0")))


def test_unknown_bits_counts_x_and_z():
    assert logic.unknown_bits(Outputs({})) == 0
    assert logic.unknown_bits(Outputs({"d": "01xz" + "0" * 28, "bias_en": "X", "status": "Z" + "1" * 15})) == 4


def test_trim_override_limit_of_the_rtl():
    assert logic.TRIM_OVERRIDE_MAX == 9


def test_override_code_clamped():
    codes = logic.simulate("override", {})["codes"]
    assert [code["written"] for code in codes] == list(range(15, -1, -1))
    assert [code["stored"] for code in codes] == [min(code, 9) for code in range(15, -1, -1)]
    assert [code["clamped"] for code in codes] == [code > 9 for code in range(15, -1, -1)]
    assert [code["trim_code"] for code in codes] == [code["stored"] for code in codes]
