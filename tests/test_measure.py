"""Lane measurement tests"""

import subprocess

import numpy as np
import pytest

from saptx.measure import (
    MeasureError, compare_bits, device_worsts, energy_pj_per_bit, eye_height_mv, eye_width_ui, ffe_current_ma,
    hbt_vbc_max_v, hbt_vce_max_v, largest, largest_by_group, lv_mos_vmax_v, vdd_bounce_mv,
)
from saptx.netlist import Device
from saptx.prbs import bits_from_words, prbs7, words_from_bits
from saptx.raw import read_raw

UI = 100e-12
STEP = 1e-12
RISE = 40e-12
SWING = 0.2
DELAY = 3.3e-9
SETTLE = 8e-9
COUNT = 127


def nrz(bits, delay=DELAY, swing=SWING, rise=RISE, cursor=0.0, length=None):
    """Trapezoidal NRZ of +-swing whose 0-100% edges are centred on the bit boundaries.

    Bit k spans delay + k UI to delay + (k + 1) UI. A post-cursor adds
    cursor times the same wave one UI later.
    """
    bits = np.asarray(bits)
    length = length if length is not None else delay + (len(bits) + 2) * UI
    time = np.arange(0, length + STEP / 2, STEP)
    levels = np.where(bits == 1, swing, -swing)
    corners = [delay - rise / 2]
    values = [levels[0]]
    for k in range(1, len(bits)):
        boundary = delay + k * UI
        corners += [boundary - rise / 2, boundary + rise / 2]
        values += [levels[k - 1], levels[k]]
    wave = np.interp(time, corners, values)
    if cursor:
        wave = wave + cursor * np.interp(time - UI, corners, values)
    return time, wave


@pytest.fixture(scope="module")
def sent():
    return prbs7(0x7F, 512)


@pytest.fixture(scope="module")
def clean(sent):
    return nrz(sent)


def check(time, wave, sent, max_shift=60):
    return compare_bits(time, wave, UI, sent, SETTLE, COUNT, max_shift)


# bit recovery

def test_clean_nrz_latency(clean, sent):
    print("clean NRZ: no errors, latency at the middle of bit 0")
    result = check(*clean, sent)
    assert result.bit_errors == 0
    assert result.bits_compared == COUNT
    assert result.latency == pytest.approx(DELAY + UI / 2, abs=UI / 32)
    assert result.shift == 33
    assert result.phase == pytest.approx(UI * 0.5, abs=UI / 32)
    assert result.first == int(np.ceil((SETTLE - result.latency) / UI))


def test_other_latency(sent):
    print("NRZ delayed by 17.25 UI more: latency moves with it")
    time, wave = nrz(sent, delay=DELAY + 17.25 * UI)
    result = check(time, wave, sent)
    assert result.bit_errors == 0
    assert result.latency == pytest.approx(DELAY + 17.75 * UI, abs=UI / 32)

    # a search that stops short of the true latency finds errors
    narrow = compare_bits(time, wave, UI, sent, SETTLE, COUNT, max_shift=45, min_shift=40)
    assert narrow.bit_errors > 0
    assert 40 <= narrow.shift <= 45
    within = compare_bits(time, wave, UI, sent, SETTLE, COUNT, max_shift=52, min_shift=48)
    assert within.bit_errors == 0 and within.shift == 50


def test_one_flipped_bit(clean, sent):
    print("one flipped bit inside the compared window gives exactly one error")
    result = check(*clean, sent)
    flipped = sent.copy()
    flipped[result.first + 40] ^= 1
    assert check(*nrz(flipped), sent).bit_errors == 1

    # a flip before the pipeline has filled is not compared
    early = sent.copy()
    early[result.first - 3] ^= 1
    assert check(*nrz(early), sent).bit_errors == 0


def test_inverted_polarity_errors(clean, sent):
    print("inverted polarity is counted as errors")
    time, wave = clean
    assert check(time, -wave, sent).bit_errors > COUNT // 3


def test_reversed_words_errors(sent):
    print("bits reversed within 32-bit words are counted as errors")
    reversed_bits = bits_from_words(words_from_bits(sent)).reshape(-1, 32)[:, ::-1].reshape(-1)
    assert check(*nrz(reversed_bits), sent).bit_errors > COUNT // 4


def test_short_wave_raises(sent):
    print("a wave that ends before the compared bits raises")
    time, wave = nrz(sent, length=SETTLE + 60 * UI)
    with pytest.raises(MeasureError, match="outside"):
        check(time, wave, sent)


def test_short_sequence_raises(clean, sent):
    print("a sent sequence too short for the search raises")
    with pytest.raises(MeasureError, match="bits sent"):
        check(*clean, sent[:150])


def test_garbled_input_raises(clean, sent):
    print("bad bits or mismatched arrays raise")
    time, wave = clean
    with pytest.raises(MeasureError):
        check(time, wave[:-1], sent)
    with pytest.raises(MeasureError):
        check(time, wave, np.full(600, 2))
    with pytest.raises(MeasureError):
        check(time, np.where(time > 5e-9, np.nan, wave), sent)


# eye

def test_trapezoid_eye(clean, sent):
    print("trapezoid of +-200 mV, 40 ps edges: 400 mV high, 1 UI wide, 0.8 UI at 200 mV")
    result = check(*clean, sent)
    assert eye_height_mv(*clean, UI, sent, result) == pytest.approx(400, abs=0.5)
    assert eye_width_ui(*clean, UI, sent, result) == pytest.approx(1.0, abs=0.01)

    # opening falls at 2 * swing / (rise / 2) either side, so 200 mV costs 20 ps each side
    assert eye_width_ui(*clean, UI, sent, result, threshold_mv=200) == pytest.approx(0.8, abs=0.01)


def test_eye_with_post_cursor(sent):
    print("post-cursor of 0.25: 300 mV high, 0.95 UI wide")
    time, wave = nrz(sent, cursor=0.25)
    result = check(time, wave, sent)
    assert result.bit_errors == 0

    # the cursor takes 2 c swing off the height and c rise / 2 off the leading edge
    assert eye_height_mv(time, wave, UI, sent, result) == pytest.approx(300, abs=0.5)
    assert eye_width_ui(time, wave, UI, sent, result) == pytest.approx(0.95, abs=0.01)


def test_closed_eye_width_zero(clean, sent):
    print("a threshold above the opening gives zero width")
    result = check(*clean, sent)
    assert eye_width_ui(*clean, UI, sent, result, threshold_mv=450) == 0.0


# supply

def test_bounce_of_sine():
    print("rail with a 30 mV sine: 60 mV peak-to-peak, spike outside the window ignored")
    time = np.linspace(0, 20e-9, 20001)
    rail = 1.2 + 0.03 * np.sin(2 * np.pi * 1e9 * time)
    rail[time < 2e-9] += 0.5
    assert vdd_bounce_mv(time, rail, 5e-9, 15e-9) == pytest.approx(60, abs=0.1)
    assert vdd_bounce_mv(time, rail, 0, 15e-9) == pytest.approx(560, abs=1)


def test_bounce_window_outside_raises():
    print("a bounce window past the waveform raises")
    time = np.linspace(0, 1e-9, 11)
    with pytest.raises(MeasureError):
        vdd_bounce_mv(time, np.ones(11), 0.5e-9, 2e-9)
    with pytest.raises(MeasureError):
        vdd_bounce_mv(time, np.ones(11), 0.8e-9, 0.2e-9)


def test_energy_constant_currents():
    print("5 mA from 1.2 V and 74 mA from 2.5 V at 10 Gb/s: 19.1 pJ/bit")
    time = np.linspace(0, 20e-9, 201)
    vdd = (np.full_like(time, 1.2), np.full_like(time, -5e-3))
    vcc = (np.full_like(time, 2.5), np.full_like(time, -74e-3))
    assert energy_pj_per_bit(time, [vdd, vcc], 5e-9, 17.7e-9, UI) == pytest.approx(19.1, rel=1e-9)
    assert energy_pj_per_bit(time, [vdd], 5e-9, 17.7e-9, UI) == pytest.approx(0.6, rel=1e-9)


def test_energy_pulse_in_window():
    print("a 10 mA pulse of 1 ns from 1.2 V inside a 20-bit window: 0.6 pJ/bit")
    time = np.linspace(0, 4e-9, 4001)
    amps = np.where((time >= 1.5e-9) & (time <= 2.5e-9), -10e-3, 0.0)
    energy = energy_pj_per_bit(time, [(np.full_like(time, 1.2), amps)], 1e-9, 3e-9, UI)
    assert energy == pytest.approx(0.6, rel=2e-3)

    # half the pulse falls in a window that ends at 2 ns
    energy = energy_pj_per_bit(time, [(np.full_like(time, 1.2), amps)], 1e-9, 2e-9, UI)
    assert energy == pytest.approx(0.6, rel=2e-3)


def test_energy_wrong_sign_and_window_raise():
    print("a supply that absorbs energy or a window past the data raises")
    time = np.linspace(0, 10e-9, 101)
    absorbing = (np.full_like(time, 1.2), np.full_like(time, 5e-3))
    with pytest.raises(MeasureError, match="sign"):
        energy_pj_per_bit(time, [absorbing], 0, 10e-9, UI)
    drawing = (np.full_like(time, 1.2), np.full_like(time, -5e-3))
    with pytest.raises(MeasureError):
        energy_pj_per_bit(time, [drawing], 0, 12e-9, UI)
    with pytest.raises(MeasureError):
        energy_pj_per_bit(time, [], 0, 10e-9, UI)


def test_energy_sign_from_ngspice(tmp_path):
    print("running ngspice: 1.2 V into 240 ohm for 10 ns is 0.6 pJ/bit at 100 ps")
    deck = tmp_path / "supply.cir"
    deck.write_text("supply sign check\nVdd vdd 0 1.2\nRload vdd 0 240\n.tran 10p 10n\n.end\n")
    raw = tmp_path / "supply.raw"
    result = subprocess.run(["ngspice", "-b", "-r", str(raw), str(deck)], cwd=tmp_path,
                            capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    plot = read_raw(raw)
    supply = (plot["v(vdd)"], plot["i(vdd)"])
    assert energy_pj_per_bit(plot.time, [supply], 0, 10e-9, UI) == pytest.approx(0.6, rel=1e-6)


def test_ffe_current_sum_and_mean():
    print("16 segments of -1 mA per emitter pair, and a 2 mA step halfway: 16 mA, then 17 mA")
    time = np.linspace(0, 10e-9, 1001)
    emitters = [np.full_like(time, -0.4e-3) for _ in range(16)] + [np.full_like(time, -0.6e-3) for _ in range(16)]
    assert ffe_current_ma(time, emitters, 2e-9, 8e-9) == pytest.approx(16, rel=1e-9)
    emitters[0] = np.where(time >= 5e-9, -2.4e-3, -0.4e-3)
    assert ffe_current_ma(time, emitters, 2e-9, 8e-9) == pytest.approx(17, rel=2e-3)


def test_ffe_current_sign_and_input_raise():
    print("emitter currents of the wrong sign, of the wrong length, or none at all raise")
    time = np.linspace(0, 10e-9, 101)
    with pytest.raises(MeasureError, match="sign"):
        ffe_current_ma(time, [np.full_like(time, 1e-3)], 0, 10e-9)
    with pytest.raises(MeasureError, match="points"):
        ffe_current_ma(time, [np.full(100, -1e-3)], 0, 10e-9)
    with pytest.raises(MeasureError):
        ffe_current_ma(time, [], 0, 10e-9)
    with pytest.raises(MeasureError):
        ffe_current_ma(time, [np.full_like(time, -1e-3)], 0, 12e-9)


# device stress

def hbt(name, collector, emitter):
    return Device(name, "npn13g2", {"c": collector, "b": "base", "e": emitter, "bn": "0"})


def mos(name, cell, drain, gate, source, bulk):
    return Device(name, cell, {"d": drain, "g": gate, "s": source, "b": bulk})


@pytest.fixture
def nodes():
    time = np.linspace(0, 1e-9, 5)
    return {
        "time": time,
        "v(high)": np.array([2.5, 2.5, 2.4, 2.5, 2.5]),
        "v(low)": np.array([1.1, 1.0, 0.95, 1.0, 1.1]),
        "v(tail)": np.array([0.2, 0.3, 0.2, 0.2, 0.2]),
        "v(base)": np.full(5, 1.8),
        "v(vdd)": np.full(5, 1.2),
        "v(out)": np.array([0.0, 0.6, 1.25, 0.6, 0.0]),
        "v(in)": np.array([1.2, 0.6, -0.1, 0.6, 1.2]),
    }


def test_hbt_vce_both_orders(nodes):
    print("largest Vce: 1.5 V on qa, found whichever device comes first")
    qa = hbt("qa", "high", "low")
    qb = hbt("qb", "low", "tail")
    qc = hbt("qc", "high", "0")
    for devices in ([qa, qb], [qb, qa]):
        worst = hbt_vce_max_v(devices, nodes)
        assert worst.device == "qa" and worst.value == pytest.approx(1.5)
        assert worst.terminals == ("c", "e")

    # ground as emitter reads 0 V
    for devices in ([qa, qc], [qc, qa]):
        worst = hbt_vce_max_v(devices, nodes)
        assert worst.device == "qc" and worst.value == pytest.approx(2.5)


def test_hbt_vce_sign(nodes):
    print("Vce is collector minus emitter, never its magnitude")
    reversed_hbt = hbt("qr", "tail", "high")
    assert hbt_vce_max_v([reversed_hbt], nodes).value == pytest.approx(-2.2)


def test_hbt_vbc_both_orders(nodes):
    print("largest Vbc: 0.85 V forward on qf, found whichever device comes first, reverse bias negative")
    qf = Device("qf", "npn13g2", {"c": "low", "b": "base", "e": "tail", "bn": "0"})
    qr = Device("qr", "npn13g2", {"c": "high", "b": "base", "e": "tail", "bn": "0"})
    for devices in ([qf, qr], [qr, qf]):
        worst = hbt_vbc_max_v(devices, nodes)
        assert worst.device == "qf" and worst.terminals == ("b", "c")
        assert worst.value == pytest.approx(0.85)
    assert hbt_vbc_max_v([qr], nodes).value == pytest.approx(-0.6)


def test_lv_mos_both_orders(nodes):
    print("largest lv MOS terminal voltage: 1.35 V drain to gate on mn, either order")
    mp = mos("mp", "sg13_lv_pmos", "out", "vdd", "vdd", "vdd")
    mn = mos("mn", "sg13_lv_nmos", "out", "in", "0", "0")
    mq = mos("mq", "sg13_lv_nmos", "vdd", "vdd", "0", "0")
    for devices in ([mp, mn, mq], [mq, mn, mp], [mn, mq, mp]):
        worst = lv_mos_vmax_v(devices, nodes)
        assert (worst.device, worst.terminals) == ("mn", ("d", "g"))
        assert worst.value == pytest.approx(1.35)
    assert lv_mos_vmax_v([mp, mq], nodes).value == pytest.approx(1.2)

    # the same stress read the other way round, gate above drain
    mr = mos("mr", "sg13_lv_nmos", "in", "out", "0", "0")
    worst = lv_mos_vmax_v([mq, mr], nodes)
    assert (worst.device, worst.terminals) == ("mr", ("g", "d"))
    assert worst.value == pytest.approx(1.35)


def test_lv_mos_only_lv_devices(nodes):
    print("HBTs are not counted as lv MOS devices, nor MOS devices as HBTs")
    qa = hbt("qa", "high", "0")
    mq = mos("mq", "sg13_lv_nmos", "vdd", "vdd", "0", "0")
    assert lv_mos_vmax_v([qa, mq], nodes).device == "mq"
    with pytest.raises(MeasureError, match="no device"):
        hbt_vce_max_v([mq], nodes)


def test_missing_node_raises(nodes):
    print("a device whose node was not saved raises")
    with pytest.raises(MeasureError, match="v\\(absent\\)"):
        hbt_vce_max_v([hbt("qa", "absent", "low")], nodes)
    with pytest.raises(MeasureError, match="v\\(absent\\)"):
        hbt_vbc_max_v([Device("qa", "npn13g2", {"c": "high", "b": "absent", "e": "low", "bn": "0"})], nodes)
    with pytest.raises(MeasureError, match="v\\(absent\\)"):
        lv_mos_vmax_v([mos("mn", "sg13_lv_nmos", "out", "absent", "0", "0")], nodes)


def test_short_node_raises(nodes):
    print("a node vector of the wrong length raises")
    nodes["v(low)"] = nodes["v(low)"][:-1]
    with pytest.raises(MeasureError, match="points"):
        hbt_vce_max_v([hbt("qa", "high", "low")], nodes)


def test_worst_time_is_the_peak(nodes):
    print("largest Vce: 1.5 V on qa at 0.25 ns, where v(low) dips")
    worst = hbt_vce_max_v([hbt("qa", "high", "low")], nodes)
    assert worst.value == pytest.approx(1.5) and worst.time == pytest.approx(0.25e-9)
    worst = hbt_vbc_max_v([Device("qf", "npn13g2", {"c": "low", "b": "base", "e": "tail", "bn": "0"})], nodes)
    assert worst.value == pytest.approx(0.85) and worst.time == pytest.approx(0.5e-9)


def test_worst_of_each_group_both_orders(nodes):
    print("group worsts: qa 1.5 V in the first group, qc 2.5 V in the second, either order")
    qa = hbt("qa", "high", "low")
    qb = hbt("qb", "low", "tail")
    qc = hbt("qc", "high", "0")
    groups = {"qa": "first", "qb": "first", "qc": "second"}
    for devices in ([qa, qb, qc], [qc, qb, qa]):
        worsts = device_worsts(devices, nodes, {"npn13g2"}, [("c", "e")])
        assert len(worsts) == 3
        by_group = largest_by_group(worsts, groups.get)
        assert by_group["first"].device == "qa" and by_group["first"].value == pytest.approx(1.5)
        assert by_group["second"].device == "qc" and by_group["second"].value == pytest.approx(2.5)
        assert largest(worsts).device == "qc"


def test_stress_without_time_or_devices_raises(nodes):
    print("stress with no time vector or no device raises")
    del nodes["time"]
    with pytest.raises(MeasureError, match="time"):
        hbt_vce_max_v([hbt("qa", "high", "low")], nodes)
    with pytest.raises(MeasureError):
        largest([])
    with pytest.raises(MeasureError):
        largest_by_group([], str)
