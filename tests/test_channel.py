"""Channel model tests"""

import math
import subprocess
from pathlib import Path

import numpy as np
import pytest

from saptx import channel as ch

ROOT = Path(__file__).resolve().parent.parent
EDGE = 25e-12 / 0.6
NGSPICE_TIMEOUT = 60


def run_ngspice(folder, deck, output):
    """Run one deck in batch mode on one thread and return the path of its wrdata file."""
    folder = Path(folder)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    (folder / "deck.cir").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "deck.cir"], cwd=folder, capture_output=True, text=True,
                            timeout=NGSPICE_TIMEOUT)
    if result.returncode != 0 or "error" in result.stdout.lower():
        raise RuntimeError(f"ngspice failed ({result.returncode}):\n{result.stdout[-2000:]}\n{result.stderr[-2000:]}")
    path = folder / output
    if not path.is_file():
        raise FileNotFoundError(f"ngspice wrote no {output}:\n{result.stdout[-2000:]}")
    return path


def read_columns(path, count):
    """Rows of exactly `count` numbers from a wrdata file."""
    rows = []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != count:
            raise ValueError(f"{path}:{number}: expected {count} columns, got {line!r}")
        rows.append([float(field) for field in fields])
    if not rows:
        raise ValueError(f"{path}: no data")
    return np.array(rows)


def bench(name, stimulus, analysis):
    """A 50 ohm source and load on each side, with 200 fF at both ends as in the lane."""
    return "\n".join([
        f"* channel_{name} between 50 ohm per side with 200 fF at each end",
        f".include {ROOT / 'lane' / f'channel_{name}.sp'}",
        *stimulus,
        "Rsp sp inp 50", "Rsn sn inn 50",
        "Cnear_p inp 0 200f", "Cnear_n inn 0 200f",
        f"Xchannel inp inn outp outn channel_{name}",
        "Cfar_p outp 0 200f", "Cfar_n outn 0 200f",
        "Rload_p outp 0 50", "Rload_n outn 0 50",
        ".control", "set num_threads=1", *analysis, ".endc", ".end", ""])


def ngspice_ac(name, folder):
    """Differential far-end voltage over the 1 V differential source, 50 MHz to 10 GHz."""
    deck = bench(name, ["Vp sp 0 DC 0 AC 0.5", "Vn sn 0 DC 0 AC 0.5 180"],
                 ["ac lin 200 50meg 10g", "let vd = v(outp) - v(outn)", "wrdata ac.txt vd"])
    data = read_columns(run_ngspice(folder, deck, "ac.txt"), 3)
    return data[:, 0], data[:, 1] + 1j * data[:, 2]


def ngspice_impedance(name, folder, end):
    """Differential impedance at one end, the other end in 50 ohm per side, 1 MHz to 5 GHz."""
    driven, loaded = (("inp", "inn"), ("outp", "outn")) if end == "near" else (("outp", "outn"), ("inp", "inn"))
    deck = "\n".join([
        f"* channel_{name} {end} end into 1 A differential, the other end in 100 ohm",
        f".include {ROOT / 'lane' / f'channel_{name}.sp'}",
        f"Idrive {driven[1]} {driven[0]} DC 0 AC 1",
        f"Rload_p {loaded[0]} 0 50", f"Rload_n {loaded[1]} 0 50",
        "Xchannel inp inn outp outn channel_" + name,
        ".control", "set num_threads=1", "ac dec 20 1meg 5g",
        f"let zd = v({driven[0]}) - v({driven[1]})", "wrdata z.txt zd", ".endc", ".end", ""])
    data = read_columns(run_ngspice(folder, deck, "z.txt"), 3)
    return data[:, 0], data[:, 1] + 1j * data[:, 2]


def ngspice_pulse(name, folder, stop):
    """Far-end differential voltage for one 100 ps bit of 1 V differential open-circuit."""
    width = ch.UI - EDGE
    deck = bench(name, [f"Vp sp 0 PULSE(0 0.5 0 {EDGE:.6e} {EDGE:.6e} {width:.6e} 1)",
                        f"Vn sn 0 PULSE(0 -0.5 0 {EDGE:.6e} {EDGE:.6e} {width:.6e} 1)"],
                 [f"tran 0.5p {stop:.6e} 0 1p", "let vd = v(outp) - v(outn)", "wrdata tran.txt vd"])
    data = read_columns(run_ngspice(folder, deck, "tran.txt"), 2)
    return data[:, 0], data[:, 1]


def test_machinery_known_answers():
    # a series 50 ohm and an ideal line: S21 = 2 * 50 / 150 with the line's phase
    delay = 1e-9
    series = ch.Section(r_dc=50.0, r_skin=0.0, l_skin=0.0, r_dielectric=0.0, c_dielectric=0.0, delay=delay)
    model = ch.Channel("known", 0.1, 1.0, 0.0, (series,), delay)
    frequency = np.array([0.0, 1e9, 2.3e9])
    response = ch.s21(model, frequency)
    print("series 50 ohm:", np.abs(response))
    assert np.allclose(np.abs(response), 2 / 3, rtol=1e-9)
    assert np.allclose(np.angle(response[1:] * np.exp(2j * np.pi * frequency[1:] * delay)), 0, atol=1e-9)

    # one 200 fF shunt at one end: 2 / (2 + j w C Z0)
    line = ch.Section(r_dc=0.0, r_skin=0.0, l_skin=0.0, r_dielectric=0.0, c_dielectric=0.0, delay=delay)
    through = ch.Channel("known", 0.1, 1.0, 0.0, (line,), delay)
    response = ch.s21(through, [5e9], far_pad=200e-15)
    assert abs(abs(response[0]) - abs(2 / (2 + 1j * 2 * math.pi * 5e9 * 200e-15 * 50))) < 1e-9
    assert abs(ch.s21(through, [5e9], near_pad=200e-15)[0] - response[0]) < 1e-9

    # a matched ideal line halves the bit and delays it
    time, voltage = ch.pulse_response(through, edge=EDGE)
    peak = np.argmax(voltage)
    print(f"ideal line pulse: {voltage[peak]:.4f} V at {time[peak] * 1e12:.1f} ps")
    assert voltage[peak] == pytest.approx(0.5, rel=0.01)
    assert delay + EDGE < time[peak] < delay + ch.UI
    assert np.sum(voltage) * (time[1] - time[0]) == pytest.approx(0.5 * ch.UI, rel=1e-3)


def test_skin_branch_and_dielectric_branch():
    # R || L and R + C limits at low and high frequency
    section = ch.Section(r_dc=1.0, r_skin=10.0, l_skin=1e-9, r_dielectric=100.0, c_dielectric=1e-12, delay=0.0)
    low, high = 2 * math.pi * 1e6, 2 * math.pi * 1e12
    assert section.series(low).real == pytest.approx(1.0, rel=1e-3)
    assert section.series(high).real == pytest.approx(11.0, rel=1e-3)
    assert section.shunt(low).real == pytest.approx(0.0, abs=1e-8)
    assert section.shunt(high).real == pytest.approx(0.01, rel=1e-3)


def test_impedance_known_answers():
    # 50 ohm in series, then a quarter-wave line at 1 GHz: near end 2 x (50 + 50), far end 2 x 50^2 / 100
    quarter = 0.25e-9
    cell = ch.Section(r_dc=50.0, r_skin=0.0, l_skin=0.0, r_dielectric=0.0, c_dielectric=0.0, delay=quarter)
    model = ch.Channel("known", 0.1, 1.0, 0.0, (cell,), quarter)
    near, far = ch.impedance(model, [1e9], "near")[0], ch.impedance(model, [1e9], "far")[0]
    print(f"series 50 ohm and a quarter wave: near {near:.2f}, far {far:.2f} ohm")
    assert near == pytest.approx(200.0, rel=1e-9)
    assert far == pytest.approx(50.0, rel=1e-9)
    assert ch.impedance_error(model, [1e9]) == pytest.approx(1.0, rel=1e-9)
    with pytest.raises(ValueError):
        ch.impedance(model, [1e9], "middle")

    # a dual cell stays at 100 ohm differential where its skin step is small against 50 ohm
    skin, corner = 5.0, 1e9
    dual = ch.Section(r_dc=0.0, r_skin=skin, l_skin=skin / (2 * math.pi * corner),
                      r_dielectric=2 * 50.0**2 / skin, c_dielectric=skin / (2 * math.pi * corner) / (2 * 50.0**2),
                      delay=0.1e-9)
    matched = ch.Channel("known", 0.1, 1.0, 0.0, (dual,), 0.1e-9)
    error = ch.impedance_error(matched, np.geomspace(1e6, 20e9, 200))
    print(f"dual cell of {skin} ohm: within {error:.2e} of 100 ohm")
    assert error < 1e-3


@pytest.mark.parametrize("name", ["long", "short"])
def test_no_dc_path_to_ground(name):
    # a board's dielectric conducts no DC, so the pads must not leak through the channel
    model = ch.channel(name)
    assert abs(sum(section.shunt(2 * math.pi * 1.0) for section in model.sections).real) < 1e-12
    text = (ROOT / "lane" / f"channel_{name}.sp").read_text()
    assert "Rg_" not in text
    assert all(line.split()[2].startswith(("p", "n")) for line in text.splitlines() if line.startswith("Rdiel_"))


@pytest.mark.parametrize("name", ["long", "short"])
def test_model_meets_its_target(name):
    model = ch.channel(name)
    loss = float(ch.channel_loss_db(model, ch.TARGET_FREQUENCY))
    error = ch.fit_error_db(model)
    match = ch.impedance_error(model)
    print(f"{name}: {len(model.sections)} cells, {loss:.3f} dB at 5 GHz, fit within {error:.3f} dB, "
          f"impedance within {match:.1%} of 100 ohm")
    assert loss == pytest.approx(ch.CHANNELS[name][1], abs=0.05)
    assert error <= ch.FIT_TOLERANCE_DB
    assert match <= ch.IMPEDANCE_TOLERANCE
    assert model.delay == pytest.approx(sum(section.delay for section in model.sections), rel=1e-6)
    assert model.delay == pytest.approx((model.length + model.connector_length) * 2 / ch.LIGHT_SPEED, rel=1e-9)


def test_same_channel_sees_loss_and_structure():
    fitted = ch.channel("long")
    text = ch.netlist(fitted, "python3 -m saptx.channel lane/")
    assert ch.same_channel(text, fitted)

    # a last-digit change of a small resistor passes
    first_rdc = next(line for line in text.splitlines() if line.startswith("Rdc_p1 "))
    value = float(first_rdc.split()[3])
    assert ch.same_channel(text.replace(first_rdc, first_rdc.replace(first_rdc.split()[3], f"{value * 1.000001:.6e}")), fitted)

    # a doubled skin resistor, a halved line delay or a renamed node fails
    skin = next(line for line in text.splitlines() if line.startswith("Rskin_p2 "))
    doubled = skin.replace(skin.split()[3], f"{float(skin.split()[3]) * 2:.6e}")
    assert not ch.same_channel(text.replace(skin, doubled), fitted)
    line = next(line for line in text.splitlines() if line.startswith("T_p"))
    delay = next(field for field in line.split() if field.startswith("TD="))
    halved = line.replace(delay, f"TD={float(delay[3:]) / 2:.6e}")
    assert not ch.same_channel(text.replace(line, halved), fitted)
    assert not ch.same_channel(text.replace(line + "\n", ""), fitted)
    assert not ch.same_channel(text.replace("p2b", "p2c"), fitted)
    assert not ch.same_channel(text + "Rextra a b 1\n", fitted)


def test_read_netlist_fails_on_garbled_text():
    fitted = ch.channel("short")
    with pytest.raises(ValueError):
        ch.read_netlist("* nothing here\n", fitted)
    text = ch.netlist(fitted, "python3 -m saptx.channel lane/")
    with pytest.raises(ValueError):
        ch.read_netlist(text.replace("Rdc_p2 ", "Rdc_p2 extra "), fitted)

    # one dielectric half changed alone
    half = next(line for line in text.splitlines() if line.startswith("Rdiel_p2b "))
    with pytest.raises(ValueError):
        ch.read_netlist(text.replace(half, half.replace(half.split()[3], "1.00000e+03")), fitted)

    # a line with two delays
    line = next(line for line in text.splitlines() if line.startswith("T_p"))
    with pytest.raises(ValueError):
        ch.read_netlist(text.replace(line, line + " TD=1n"), fitted)


def test_check_netlists_fails_on_missing_folder_file(tmp_path):
    with pytest.raises(FileNotFoundError):
        ch.check_netlists(tmp_path)


@pytest.mark.parametrize("name", ["long", "short"])
def test_netlist_is_current(name):
    path = ROOT / "lane" / f"channel_{name}.sp"
    text = path.read_text()
    assert text.splitlines()[0].startswith("* Generated by `python3 -m saptx.channel lane/`")
    assert ch.same_channel(text, ch.channel(name))
    assert f".subckt channel_{name} inp inn outp outn" in text
    assert "rel=10" in text and "Z0=50" in text


@pytest.mark.parametrize("name", ["long", "short"])
def test_ngspice_ac_loss_and_python_s21(name, tmp_path):
    frequency, response = ngspice_ac(name, tmp_path)
    at_target = np.flatnonzero(np.isclose(frequency, ch.TARGET_FREQUENCY, rtol=1e-6))
    assert len(at_target) == 1, "the sweep misses 5 GHz"
    spice_s21 = 2 * response
    loss = -20 * math.log10(abs(spice_s21[at_target[0]]))
    print(f"{name}: ngspice AC loss {loss:.3f} dB at 5 GHz, target {ch.CHANNELS[name][1]} dB")
    assert abs(loss - ch.CHANNELS[name][1]) <= 0.5

    python_s21 = ch.s21(ch.channel(name), frequency, ch.PAD_CAPACITANCE, ch.PAD_CAPACITANCE)
    difference = np.abs(spice_s21 - python_s21) / np.abs(python_s21)
    print(f"{name}: largest relative difference of S21, Python against ngspice, {difference.max():.2e}")
    assert difference.max() < 1e-3


@pytest.mark.parametrize("name", ["long", "short"])
@pytest.mark.parametrize("end", ["near", "far"])
def test_ngspice_impedance_at_both_ends(name, end, tmp_path):
    frequency, measured = ngspice_impedance(name, tmp_path, end)
    assert frequency[0] == pytest.approx(1e6, rel=1e-6) and frequency[-1] == pytest.approx(5e9, rel=1e-6)
    error = np.abs(measured / 100.0 - 1)
    worst = int(np.argmax(error))
    print(f"{name}, {end} end: |Z| {np.abs(measured).min():.1f} to {np.abs(measured).max():.1f} ohm, "
          f"furthest from 100 ohm by {error[worst]:.1%} at {frequency[worst] / 1e6:.0f} MHz")
    assert error.max() <= ch.IMPEDANCE_TOLERANCE

    # the same figure as the fit's own
    python = ch.impedance(ch.channel(name), frequency, end)
    assert np.max(np.abs(measured - python) / np.abs(python)) < 1e-3


@pytest.mark.parametrize("name", ["long", "short"])
def test_ngspice_pulse_matches_fft(name, tmp_path):
    model = ch.channel(name)
    fft_time, fft_voltage = ch.pulse_response(model, edge=EDGE, near_pad=ch.PAD_CAPACITANCE,
                                              far_pad=ch.PAD_CAPACITANCE)
    stop = model.delay + 1.5e-9
    spice_time, spice_voltage = ngspice_pulse(name, tmp_path, stop)
    assert spice_time[-1] == pytest.approx(stop, rel=1e-3)

    fft_peak, spice_peak = np.argmax(fft_voltage), np.argmax(spice_voltage)
    print(f"{name}: FFT peak {fft_voltage[fft_peak] * 1e3:.2f} mV at {fft_time[fft_peak] * 1e12:.1f} ps, "
          f"ngspice {spice_voltage[spice_peak] * 1e3:.2f} mV at {spice_time[spice_peak] * 1e12:.1f} ps")
    assert spice_voltage[spice_peak] == pytest.approx(fft_voltage[fft_peak], rel=0.05)
    assert abs(spice_time[spice_peak] - fft_time[fft_peak]) <= 10e-12

    # whole waveform on the ngspice time points
    window = spice_time <= stop
    resampled = np.interp(spice_time[window], fft_time, fft_voltage)
    worst = np.max(np.abs(resampled - spice_voltage[window])) / fft_voltage[fft_peak]
    print(f"{name}: largest pulse difference {worst * 100:.2f}% of the peak")
    assert worst < 0.05


@pytest.mark.parametrize("length, loss", [
    (-0.25, 14.0), (0.0, 14.0), (2.0, 14.0), (float("nan"), 14.0), ("25cm", 14.0),
    (0.25, 0.0), (0.25, -14.0), (0.25, float("inf")),
    (0.25, 3.0), (0.25, 40.0)])
def test_bad_channel_raises(length, loss):
    with pytest.raises(ValueError):
        ch.design("bad", length, loss)


@pytest.mark.parametrize("request_", [{"ui": 0.0}, {"edge": 0.0}, {"edge": 200e-12}, {"span": 1e-9},
                                      {"step": 20e-12}])
def test_bad_pulse_request_raises(request_):
    with pytest.raises(ValueError):
        ch.pulse_response(ch.channel("short"), **request_)


def test_unknown_channel_raises():
    with pytest.raises(ValueError):
        ch.channel("medium")


def test_garbled_ngspice_output_raises(tmp_path):
    path = tmp_path / "ac.txt"
    path.write_text(" 1.0e9 0.5 0.1\n 2.0e9 0.4\n")
    with pytest.raises(ValueError):
        read_columns(path, 3)
    path.write_text("")
    with pytest.raises(ValueError):
        read_columns(path, 3)
    with pytest.raises(RuntimeError):
        run_ngspice(tmp_path, "* broken deck\nXmissing a b nosuchcell\n.end\n", "ac.txt")
