"""Termination testbench"""

import math
import resource
import sys
from pathlib import Path

import numpy as np

from saptx import lane, loops

ROOT = Path(__file__).resolve().parent.parent

REFERENCE_OHM = 100.0
LOW_FREQUENCY = 10e6
HIGH_FREQUENCY = 5e9
# long profile: post 5, main 11
ENABLES = {"pre": 0, "post": 5, "main": 11}


def duty_answer(chop, code):
    """The duty comparator as for a clock at exactly 50% at dcc code 0."""
    return (1 if code > 0 else 0) ^ chop


def return_loss_db(frequency, impedance, start=LOW_FREQUENCY, stop=HIGH_FREQUENCY, reference=REFERENCE_OHM):
    """Worst differential return loss against the reference over [start, stop], in dB."""
    frequency, impedance = np.asarray(frequency, float), np.asarray(impedance, complex)
    if len(frequency) != len(impedance) or len(frequency) < 2:
        raise ValueError("need an impedance at every frequency, two at least")
    if frequency[0] > start * 1.001 or frequency[-1] < stop * 0.999:
        raise ValueError(f"the sweep {frequency[0]:g} to {frequency[-1]:g} Hz does not cover {start:g} to {stop:g} Hz")
    inside = (frequency >= start * 0.999) & (frequency <= stop * 1.001)
    reflection = np.abs((impedance[inside] - reference) / (impedance[inside] + reference))
    if np.any(~np.isfinite(reflection)):
        raise ValueError("the impedance holds values that are not finite")
    return float(-20 * np.log10(np.max(reflection)))


def impedance_at(frequency, impedance, at=LOW_FREQUENCY):
    """Magnitude of the impedance at one frequency of the sweep."""
    frequency = np.asarray(frequency, float)
    index = int(np.argmin(np.abs(np.log(frequency / at))))
    if abs(frequency[index] / at - 1) > 0.01:
        raise ValueError(f"the sweep has no point near {at:g} Hz")
    return float(abs(impedance[index]))


def read_impedance(path):
    """Frequency and complex impedance from a wrdata file of real and imaginary parts."""
    rows = np.loadtxt(path, ndmin=2)
    if rows.shape[1] != 4:
        raise ValueError(f"{path}: expected four columns, found {rows.shape[1]}")
    if not np.allclose(rows[:, 0], rows[:, 2]):
        raise ValueError(f"{path}: the two frequency columns differ")
    return rows[:, 0], rows[:, 1] + 1j * rows[:, 3]


def output_deck(header, netlist, codes, vdd):
    """The output stage from the predrivers to the pads, parked, and its impedance at each code."""
    lines = ["* SAPTX output impedance", f".include {header}", f".include {netlist}",
             f".include {ROOT / 'lane/tx_output.sp'}", "Vcc vcc 0 {vcc}", "Vdd vdd 0 {vdd}",
             "Ibias vcc bias 100u",
             "XMbias bias bias 0 0 sg13_hv_nmos w=16u l=1u ng=2 as=2.72p ad=2.72p ps=17.4u pd=17.4u",
             "Vcas vcas_src 0 {vcc-0.37}", "Rcas vcas_src vcas 200"]

    # predrivers with their inputs parked at CML data levels, main high
    for tap, high in (("main", "p"), ("post", "p"), ("pre", "p")):
        for side in ("p", "n"):
            level = "{vcc}" if side == high else "{vcc-0.25}"
            lines += [f"V{tap}{side} {tap}_src{side} 0 {level}", f"R{tap}{side} {tap}_src{side} {tap}_in{side} 50"]
        lines += [f"Xpd_{tap} {tap}_inp {tap}_inn drv_{tap}p drv_{tap}n bias vcc 0 predriver",
                  f"Cw_{tap}p {tap}_inp 0 8f", f"Cw_{tap}n {tap}_inn 0 8f"]

    # segment enables and the trim code at vdd levels
    lines += ["Von on_src 0 {vdd}", "Ron on_src en_on 100", "Roff en_off 0 100"]
    enables = []
    for bank, size in (("main", 16), ("post", 6), ("pre", 3)):
        enables += ["en_on" if segment < ENABLES[bank] else "en_off" for segment in range(size)]
    for bit in range(3, -1, -1):
        lines += [f"Vcode{bit} code{bit}_src 0 0", f"Rcode{bit} code{bit}_src code{bit} 100"]

    # 100 ohm bench load at DC only, and the test current
    lines += ["Lload_p txp loadp 1m", "Lload_n txn loadn 1m", "Rload loadp loadn 100",
              "Itest_p 0 txp dc 0 ac 0.5", "Itest_n 0 txn dc 0 ac 0.5 180"]

    lines += ["Xout drv_mainp drv_mainn drv_postp drv_postn drv_prep drv_pren " + " ".join(enables)
              + " code3 code2 code1 code0 vcas bias txp txn vcc vdd 0 tx_output"]

    # Shunt every node with 1 Tohm. With the peaked predriver, some mismatch samples spent over
    # 10 minutes in gmin stepping without it, and skipping gmin stepping stalled slow_hot instead.
    lines += [".options rshunt=1e12", ".control"]
    for code in codes:
        for bit in range(4):
            lines.append(f"alter vcode{bit} dc = {vdd if code >> bit & 1 else 0}")
        lines += [f"ac dec 40 {LOW_FREQUENCY:g} {HIGH_FREQUENCY:g}",
                  "let zdiff = (v(txp) - v(txn)) / 0.5", "let zreal = real(zdiff)", "let zimag = imag(zdiff)",
                  f"wrdata zout_{code}.txt zreal zimag"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def main():
    header, netlist, folder = loops.bench_inputs("termination")
    from saptx import logic

    start = resource.getrusage(resource.RUSAGE_CHILDREN)

    # characterise zcal and run the calibration on its model
    print("termination: characterising zcal", flush=True)
    figures = loops.characterise_zcal(header, netlist, folder)
    model = loops.ZcalModel(figures)
    print("termination: running the logic's bring-up on the zcal model", flush=True)
    result = logic.run_loops(model.decide, duty_answer)
    if not result.zcal_done or result.range_error or result.zcal_timeout:
        print(f"termination: calibration ended without a code (range error {result.range_error}, "
              f"time-out {result.zcal_timeout}); measuring the loaded code {result.trim_code}", flush=True)
    code = result.trim_code
    print(f"termination: calibration loaded trim code {code}, the search alone gives {figures.trip_code()}", flush=True)

    # impedance and return loss at the found code and either side
    codes = [each for each in (code - 1, code, code + 1) if 0 <= each <= 15]
    vdd = loops.header_value(header, "vdd")
    print(f"termination: output impedance at codes {codes}", flush=True)
    # Drop the HBTs' self-heating for the impedance, because its NaN at the operating point failed
    # some fast_cold mismatch samples, and the pads' impedance does not depend on it.
    cool = lane.without_self_heating(netlist, folder)
    loops.run_ngspice(folder, "output", output_deck(header, cool, codes, vdd))
    measured = {}
    for each in codes:
        frequency, impedance = read_impedance(folder / f"zout_{each}.txt")
        measured[each] = (impedance_at(frequency, impedance), return_loss_db(frequency, impedance))
        print(f"termination: code {each}: {measured[each][0]:.2f} ohm, {measured[each][1]:.2f} dB", flush=True)

    cpu = loops.child_cpu_s(start)
    print(f"trim_code = {code}")
    print(f"zcal_offset_mv = {figures.offset_v * 1e3:.4f}")
    print(f"zout_diff_ohm = {measured[code][0]:.4f}")
    print(f"return_loss_db = {measured[code][1]:.4f}")
    for name, each in (("below", code - 1), ("above", code + 1)):
        if each in measured:
            print(f"zout_code_{name}_ohm = {measured[each][0]:.4f}")
            print(f"return_loss_code_{name}_db = {measured[each][1]:.4f}")
    print(f"simulated_ns = {figures.simulated_ns:.1f}")
    print(f"cpu_s = {cpu:.1f}")
    if not math.isfinite(measured[code][0]):
        sys.exit("termination: the impedance at the found code is not finite")


if __name__ == "__main__":
    main()
