"""Self-checking bench of the lane logic"""

import argparse
import math
import random
import resource

import numpy as np

from saptx import logic, loops, prbs
from saptx.loops import DcdFigures, DcdModel, ZcalFigures, ZcalModel

# Trim codes at a 500 ohm reference, fractional, spanning the corners, with the
# termination's step of about 3% per code
CORNER_CODES = {"slow_hot": 2.4, "slow_cold": 5.5, "typ": 8.3, "fast_cold": 12.6}
TRIM_STEP = 1.03
SERIES_OHM = 5600.0
VCC = 2.5

# detector gain at the filter and corrector step of the duty loop
DETECTOR_V_PER_PCT = 6e-3
DCC_STEP_PCT = 0.25

# lowest resonance of the vcc decoupling, and the periods each segment's step must be left to ring down
RESONANCE_MHZ = 227.0
PERIODS_PER_STEP = 5
RAMP_PROFILE = (2, 3)

DUTY_LIMIT_PCT = 1.5
NOISE_LSB = 0.3
NOISY_RUNS = 16
ZCAL_LIMIT = 12
DCC_LIMIT = 20


class Checks:
    def __init__(self):
        self.count = 0
        self.failed = []

    def check(self, name, passed, detail):
        self.count += 1
        print(f"logic: {'pass' if passed else 'FAIL'}  {name}: {detail}", flush=True)
        if not passed:
            self.failed.append(name)


def zcal_figures(code_at_500):
    """zcal figures whose replica equals 500 ohm at the given fractional code, offset-free."""
    replica = [500.0 * TRIM_STEP ** (code - code_at_500) for code in loops.ZCAL_CODES]
    sense = [VCC * (500.0 - ohm) / (ohm + SERIES_OHM + 500.0) / loops.SUM_DIVIDER for ohm in replica]
    return ZcalFigures(corner=f"code {code_at_500}", vcc_v=VCC, sense_v=sense, replica_ohm=replica,
                       series_ohm=SERIES_OHM, offset_v=0.0, simulated_ns=0.0, cpu_s=0.0)


def zcal_model(code_at_500, rref_ohm=500.0):
    return ZcalModel(zcal_figures(code_at_500), rref_ohm=rref_ohm)


def expected_code(code_at_500, rref_ohm):
    """Code the search must end on: the last one whose replica reads below the reference."""
    trip = code_at_500 + math.log(rref_ohm / 500.0) / math.log(TRIM_STEP)
    return min(max(math.floor(trip), 0), 15), trip


def dcd_model(input_duty_pct, offset_mv):
    figures = DcdFigures(corner="ideal", gain_v_per_pct=DETECTOR_V_PER_PCT, clock_offset_v=0.0, code_v=0.0,
                         trip_v=[0.0, 0.0], ratio=1.0, duty_at_zero_pct=50.0, input_gain=1.0,
                         pct_per_code=DCC_STEP_PCT, cross_pct=0.0)
    return DcdModel(figures, input_duty_pct=input_duty_pct, detector_offset_v=offset_mv * 1e-3)


def trip_code(decide):
    """Fractional code where a noiseless comparator turns, taken half-way between the codes either side."""
    answers = [decide(code) for code in range(-1, 17)]
    if any(a > b for a, b in zip(answers, answers[1:])):
        raise ValueError(f"the comparator is not monotonic over the codes: {answers}")
    return answers.index(1) - 1.5 if 1 in answers else math.inf


class NoisyComparator:
    """The model's comparator with gaussian input noise, so that decisions near the trip go either way."""

    def __init__(self, decide, sigma_lsb, seed):
        self.trip = trip_code(decide)
        self.sigma = sigma_lsb
        self.random = random.Random(seed)

    def decide(self, code):
        return 1 if code + self.random.gauss(0.0, self.sigma) > self.trip else 0


def never(*arguments):
    return None


def check_calibration(checks):
    duty = dcd_model(50.0, 0.0)

    # good reference at trim codes spanning the corners, and plausible end codes (C6)
    cases = [(f"500 ohm, {corner}", code, 500.0) for corner, code in CORNER_CODES.items()]
    cases += [("500 ohm, end code 0 inside", 0.6, 500.0), ("500 ohm, end code 0 beyond", -0.4, 500.0),
              ("500 ohm, end code 15 beyond", 15.4, 500.0)]

    # 400 and 600 ohm lie inside the trim range at typical, so the search follows them there
    cases += [("400 ohm, typ", CORNER_CODES["typ"], 400.0), ("600 ohm, typ", CORNER_CODES["typ"], 600.0)]
    for label, code_at_500, rref in cases:
        expected, trip = expected_code(code_at_500, rref)
        result = logic.run_loops(zcal_model(code_at_500, rref).decide, duty.decide)
        passed = result.zcal_done and not result.range_error and result.trim_code == expected and result.ready
        checks.check(f"zcal {label}", passed,
                     f"trip at code {trip:.2f}, trim {result.trim_code} (expected {expected}), "
                     f"done {result.zcal_done}, range error {result.range_error}, ready {result.ready}")

    # references the trim cannot follow (DR3), at least one LSB beyond the range
    cases = [("open", CORNER_CODES["typ"], None), ("shorted", CORNER_CODES["typ"], 0.0),
             ("400 ohm, slow_hot", CORNER_CODES["slow_hot"], 400.0),
             ("600 ohm, fast_cold", CORNER_CODES["fast_cold"], 600.0)]
    for label, code_at_500, rref in cases:
        result = logic.run_loops(zcal_model(code_at_500, rref).decide, duty.decide)
        passed = (result.range_error and not result.zcal_done and result.trim_code == 8 and not result.ready
                  and sum(segments(result)) == 0)
        checks.check(f"zcal rref {label}", passed,
                     f"range error {result.range_error}, done {result.zcal_done}, trim {result.trim_code}, "
                     f"state {result.state}, {sum(segments(result))} segments on")

    # an open reference with the trim override keeps the driver running at the override code
    result = logic.run_loops(zcal_model(CORNER_CODES["typ"], None).decide, duty.decide, trim_override=True)
    pre, post = logic.PROFILES["long"]
    passed = (result.range_error and result.state == "error" and result.trim_code == 8
              and segments(result) == (pre, post, 16 - pre - post))
    checks.check("zcal rref open, trim override", passed,
                 f"range error {result.range_error}, state {result.state}, trim {result.trim_code}, "
                 f"segments {segments(result)}")

    # comparator that never answers
    result = logic.run_loops(never, duty.decide, zcal_timeout=ZCAL_LIMIT)
    bound = logic.BIAS_CYCLES + (ZCAL_LIMIT + 1) * logic.ZCAL_STEP_CYCLES + 32
    passed = (result.zcal_timeout and result.trim_code == 8 and result.dcc_code == 0 and result.state == "error"
              and result.cycles <= bound and sum(segments(result)) == 0)
    checks.check("zcal comparator never answers", passed,
                 f"time-out {result.zcal_timeout} after {result.cycles} cycles (limit {bound}), trim "
                 f"{result.trim_code}, dcc {result.dcc_code}, state {result.state}, "
                 f"{sum(segments(result))} segments on")

    # noise at the final code must not set the range error (S3)
    false_errors = 0
    codes = set()
    for run in range(NOISY_RUNS):
        comparator = NoisyComparator(zcal_model(8.5).decide, NOISE_LSB, seed=run + 1)
        result = logic.run_loops(comparator.decide, duty.decide, seed=run + 1)
        false_errors += result.range_error or not result.zcal_done
        codes.add(result.trim_code)
    passed = false_errors == 0 and codes <= {7, 8, 9}
    checks.check(f"zcal noise {NOISE_LSB} LSB rms at the final code", passed,
                 f"{false_errors} range errors in {NOISY_RUNS} runs, codes {sorted(codes)}")


def segments(result):
    """Segments on in each bank at the end of a bring-up."""
    return result.pre, result.post, result.main


def check_duty(checks):
    zcal = zcal_model(CORNER_CODES["typ"])
    pre, post = logic.PROFILES["long"]
    long_segments = (pre, post, 16 - pre - post)
    for input_duty in (45.0, 55.0):
        for offset_mv in (0.0, 10.0, -10.0, 20.0, -20.0):
            model = dcd_model(input_duty, offset_mv)
            result = logic.run_loops(zcal.decide, model.decide)
            corrected = model.duty_pct(result.dcc_code)
            passed = (result.dcc_done and abs(corrected - 50.0) <= DUTY_LIMIT_PCT and result.ready
                      and segments(result) == long_segments)
            checks.check(f"dcc {input_duty:.0f}% input, offset {offset_mv:+.0f} mV", passed,
                         f"code {result.dcc_code}, corrected {corrected:.2f}% (limit 50 +- {DUTY_LIMIT_PCT}), "
                         f"done {result.dcc_done}")

    result = logic.run_loops(zcal.decide, never, dcc_timeout=DCC_LIMIT)
    passed = (result.dcc_timeout and result.dcc_code == 0 and result.zcal_done and result.state == "error"
              and result.cycles <= logic.BIAS_CYCLES + 16 * logic.ZCAL_STEP_CYCLES
              + (DCC_LIMIT + 1) * logic.DCC_STEP_CYCLES and sum(segments(result)) == 0)
    checks.check("dcc detector never answers", passed,
                 f"time-out {result.dcc_timeout} after {result.cycles} cycles, dcc {result.dcc_code}, "
                 f"trim {result.trim_code}, state {result.state}, {sum(segments(result))} segments on")


def thermometer(count, width):
    return (1 << count) - 1 if count < width else (1 << width) - 1


def check_datapath(checks):
    rng = random.Random(7)
    words = [rng.getrandbits(64) for _ in range(6)]
    short, long = logic.PROFILES["short"], logic.PROFILES["long"]
    reset_values = [
        0x0011, 0x0001, short[1] << 4 | short[0], long[1] << 4 | long[0], 0x0808, 0x0000,
        logic.DCC_LIMIT << 8 | logic.ZCAL_LIMIT,
    ]
    # address, value written, mask of the fields that read back, value expected
    writes = [
        (logic.PROFILE_SHORT, 0x0073, 0x0073, 0x0063),
        (logic.PROFILE_LONG, 0x0041, 0x0073, 0x0041),
        (logic.ZCAL, 0x0F05, 0x0F00, logic.TRIM_OVERRIDE_MAX << 8),
        (logic.DCC, 0x3F00, 0x3F00, 0x3F00),
        (logic.TIMEOUTS, 0xA55A, 0xFFFF, 0xA55A),
        (logic.CONTROL, 0x0017, 0x007F, 0x0015),
        (logic.CONTROL, 0x006D, 0x007F, 0x0061),
        (logic.STATUS, 0xFFFF, 0xFE00, 0x0200),
    ]
    settings = {
        "writes": [[address, value] for address, value, _, _ in writes],
        "restore": [[logic.TIMEOUTS, reset_values[6]], [logic.PROFILE_SHORT, reset_values[2]],
                    [logic.PROFILE_LONG, reset_values[3]]],
        "data_words": words,
        "prbs_words": 4,
    }
    record = logic.simulate("datapath", settings)

    # register port
    for address, (value, expected) in enumerate(zip(record["reset_values"], reset_values)):
        checks.check(f"register {address} reset value", value == expected, f"read {value:#06x}, expected {expected:#06x}")
    for number, (address, value, mask, expected) in enumerate(writes):
        read = record["written"][number]
        checks.check(f"register {address} write {value:#06x}", read & mask == expected,
                     f"read {read:#06x}, fields {read & mask:#06x}, expected {expected:#06x}")

    # FFE enables of both reset profiles
    for name in ("short", "long"):
        pre, post = logic.PROFILES[name]
        expected = [thermometer(pre, 3), thermometer(post, 6), thermometer(16 - pre - post, 16)]
        enables = record["profiles"][name]
        enabled = sum(bin(value).count("1") for value in enables)
        checks.check(f"FFE enables, {name} profile", enables == expected and enabled == 16,
                     f"pre {enables[0]:#05b} post {enables[1]:#08b} main {enables[2]:#06x}, {enabled} on")

    # serialiser order: the low half of each word first, bit 0 first
    expected_d = [half for word in words for half in (word & 0xFFFFFFFF, word >> 32)]
    serial = prbs.bits_from_words(np.array(record["data"], dtype=np.uint64))
    expected_bits = np.array([(word >> k) & 1 for word in words for k in range(64)], dtype=np.uint8)
    checks.check("serialiser bit order", record["data"] == expected_d and np.array_equal(serial, expected_bits),
                 f"{len(record['data'])} half-words, first {record['data'][0]:#010x} expected {expected_d[0]:#010x}")

    # PRBS against the sequences the lane compares with
    for order, name, seed in ((7, "prbs7", 0x7F), (31, "prbs31", 0x7FFFFFFF)):
        bits = prbs.bits_from_words(np.array(record[name], dtype=np.uint64))
        expected = prbs.prbs(order, seed, len(bits))
        mismatches = int(np.count_nonzero(bits != expected))
        checks.check(f"PRBS{order} sequence", len(bits) > 0 and mismatches == 0,
                     f"{mismatches} of {len(bits)} bits differ")

    checks.check("datapath outputs known", record["unknown_bits"] == 0, f"{record['unknown_bits']} unknown bits")


def check_override(checks):
    codes = logic.simulate("override", {})["codes"]
    top = logic.TRIM_OVERRIDE_MAX
    above = [c for c in codes if c["written"] > top]
    passed = len(above) == 15 - top and all(c["stored"] == top and c["trim_code"] == top and c["clamped"]
                                             for c in above)
    detail = ", ".join(f"{c['written']} to {c['stored']}{' flagged' if c['clamped'] else ''}" for c in above)
    checks.check(f"trim override above code {top}", passed, f"{detail or 'no code'}, expected {top} and the flag")

    # Codes are written highest first, so the first code inside must also clear the flag
    inside = [c for c in codes if c["written"] <= top]
    changed = [c["written"] for c in inside if c["stored"] != c["written"] or c["trim_code"] != c["written"]]
    flagged = [c["written"] for c in inside if c["clamped"]]
    checks.check(f"trim override codes 0 to {top}", len(inside) == top + 1 and not changed and not flagged,
                 f"{len(inside)} codes, changed {changed}, flagged {flagged}")


def lit(entry):
    """Segments on in a log entry of the ramp session: (pre, post, main)."""
    return tuple(bin(value).count("1") for value in entry[1:4])


def ramp_expected(pre, post):
    """Enables after each turn-on step: main bank first, then post, then pre."""
    main = 16 - pre - post
    order = [(0, 0, 1 << k) for k in range(main)] + [(0, 1 << k, 0) for k in range(post)]
    order += [(1 << k, 0, 0) for k in range(pre)]
    states, enables = [], [0, 0, 0]
    for step in order:
        enables = [a | b for a, b in zip(enables, step)]
        states.append(tuple(enables))
    return states


def between(log, start, stop):
    return [entry for entry in log if start < entry[0] <= stop]


def segment_changes(entries, before):
    """Enable changes in a stretch of the log, after the enables given as before."""
    changes, last = [], before
    for entry in entries:
        if tuple(entry[1:4]) != last:
            changes.append(entry)
            last = tuple(entry[1:4])
    return changes


def check_ramp(checks):
    pre, post = RAMP_PROFILE
    record = logic.simulate("ramp", {"profile": [pre, post]})
    log, marks = record["log"], record["marks"]
    expected = ramp_expected(pre, post)
    names = ["bring_up", "disable", "enable", "start", "failed", "override_on", "override_off"]
    ends = [marks[name] for name in names[1:]] + [log[-1][0]]
    spans = {name: between(log, marks[name], end) for name, end in zip(names, ends)}

    # Turn-on order, timing and ready after the last segment, on bring-up and on the override
    for name, label in (("bring_up", "bring-up"), ("enable", "enable after disable"), ("override_on", "trim override")):
        changes = segment_changes(spans[name], (0, 0, 0))
        states = [tuple(entry[1:4]) for entry in changes]
        gaps = sorted({b[0] - a[0] for a, b in zip(changes, changes[1:])})
        checks.check(f"FFE turn-on order, {label}", states == expected,
                     f"{len(states)} steps of {len(expected)}, first {lit(changes[0]) if changes else None}, "
                     f"last {lit(changes[-1]) if changes else None} (pre, post, main)")
        step_ns = logic.STAGGER_CYCLES * logic.PERIOD_PS * 1e-3
        ring_ns = PERIODS_PER_STEP * 1e3 / RESONANCE_MHZ
        checks.check(f"FFE turn-on timing, {label}",
                     gaps == [logic.STAGGER_CYCLES] and step_ns >= ring_ns,
                     f"steps {gaps} cycles apart ({step_ns:.1f} ns, at least {ring_ns:.1f} ns), "
                     f"first to last {(changes[-1][0] - changes[0][0]) * logic.PERIOD_PS * 1e-3:.0f} ns"
                     if changes else "no step")
        if name != "override_on":
            ready = [entry[0] for entry in spans[name] if entry[4] >> 8 & 1]
            full = [entry[0] for entry in changes if tuple(entry[1:4]) == expected[-1]]
            passed = bool(ready and full) and ready[0] == full[0] + 1
            checks.check(f"ready after the last segment, {label}", passed,
                         f"last segment at cycle {full[:1]}, ready at {ready[:1]}")

    # Every segment off in one cycle on disable, start and override cleared
    for name, label in (("disable", "disable"), ("start", "start"), ("override_off", "trim override cleared")):
        changes = segment_changes(spans[name], expected[-1])
        off = changes[0][0] - marks[name] if changes else None
        passed = len(changes) >= 1 and changes[0][1:4] == [0, 0, 0] and off <= 3
        checks.check(f"FFE off at once, {label}", passed,
                     f"first change to {lit(changes[0]) if changes else None}, {off} ph0 edge{'' if off == 1 else 's'} after the write")

    # A bring-up that ends in the error state turns no segment on
    entries = spans["failed"]
    on = max((sum(lit(entry)) for entry in entries), default=-1)
    error = any(entry[4] & 7 == logic.ERROR for entry in entries)
    checks.check("FFE off through a failed bring-up", error and on == 0,
                 f"error state {'reached' if error else 'not reached'}, at most {on} segments on")


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def main(argv=None):
    parser = argparse.ArgumentParser(description="Self-checking bench of the lane logic in Icarus.")
    parser.parse_args(argv)
    checks = Checks()

    print("logic: serialiser, PRBS, registers and FFE enables", flush=True)
    check_datapath(checks)
    print("logic: trim override window", flush=True)
    check_override(checks)
    print("logic: FFE turn-on and turn-off", flush=True)
    check_ramp(checks)
    print("logic: impedance calibration", flush=True)
    check_calibration(checks)
    print("logic: duty-cycle loop", flush=True)
    check_duty(checks)

    print(f"logic: {checks.count} checks, {len(checks.failed)} failed, {cpu_seconds():.1f} CPU s")
    for name in checks.failed:
        print(f"logic: failed {name}")
    print(f"failures = {len(checks.failed)}")


if __name__ == "__main__":
    main()
