"""Peak-distortion eye of the three-tap FFE"""

import argparse
import math
from dataclasses import dataclass

import numpy as np
from scipy.signal import fftconvolve
from scipy.special import log_ndtr, logsumexp, ndtri

from saptx import measure

SEGMENTS = 16
PRE_RANGE = range(0, 4)
POST_RANGE = range(0, 7)
BANK_SIZES = {"pre": 3, "main": 16, "post": 6}

# budget terms, all assumptions of the estimate
# No bench simulates crosstalk, so it is taken as 1% of the 0.8 Vppd launch swing.
NOISE_MV = 1.0
JITTER_PS = 0.5
CROSSTALK_MV = 4.0
DUTY_ERROR = 0.015
CLOCK_PERIOD = 200e-12
TARGET_LOG10_BER = -12.0


class ModelError(ValueError):
    pass


@dataclass(frozen=True)
class Eye:
    """Worst-case eye of one profile: height (mV) and width (UI) at the best sampling instant.

    phase is that instant in the pulses' own time frame, in seconds after the main
    bank's launch of the bit. offsets and heights_mv hold the scan around it.
    """
    height_mv: float
    width_ui: float
    phase: float
    offsets: np.ndarray
    heights_mv: np.ndarray


@dataclass(frozen=True)
class Budget:
    height_mv: float
    width_ui: float
    q: float
    noise_mv: float
    jitter_ps: float
    crosstalk_mv: float
    duty_error: float
    clock_period: float


# cursors of a single pulse

def cursors(time, pulse, unit_interval, before=3, after=None):
    """Samples of a pulse response at whole UIs around its peak: index `before` is the main cursor.

    With after=None the cursors run to the end of the pulse, so the whole tail is read.
    """
    time = np.asarray(time, dtype=float)
    pulse = np.asarray(pulse, dtype=float)
    if time.ndim != 1 or time.shape != pulse.shape or len(time) < 3:
        raise ValueError("a pulse needs matching time and value arrays of three points or more")
    peak = time[np.argmax(pulse)]
    if after is None:
        after = int((time[-1] - peak) / unit_interval)
    instants = peak + unit_interval * np.arange(-before, after + 1)
    if instants[0] < time[0] or instants[-1] > time[-1]:
        raise ValueError("the pulse does not span the cursors asked for")
    return np.interp(instants, time, pulse)


def equalised(samples, pre, post):
    """Cursors after the FFE: main*h[n] - pre*h[n+1] - post*h[n-1], in units of the full 16 segments."""
    main = SEGMENTS - pre - post
    if pre < 0 or post < 0 or main < 1:
        raise ValueError(f"no profile has pre {pre} and post {post}")
    samples = np.asarray(samples, dtype=float)
    shaped = np.zeros(len(samples) + 2)
    shaped[1:-1] += main * samples
    shaped[:-2] -= pre * samples
    shaped[2:] -= post * samples
    return shaped / SEGMENTS


def peak_distortion_height(samples, main=None):
    """Worst-case vertical opening of NRZ with levels +-1 through cursors: 2*(h0 - sum|hk|)."""
    samples = np.asarray(samples, dtype=float)
    if main is None:
        main = int(np.argmax(samples))
    return 2.0 * (samples[main] - (np.sum(np.abs(samples)) - abs(samples[main])))


def best_profile(samples):
    """The profile (pre, post) with the largest peak-distortion opening, and that opening.

    samples are the cursors of one pulse with ideal taps, or a Pulses object of
    the three banks, which is searched over its whole tail and sampling phase.
    """
    if hasattr(samples, "banks"):
        choices = [(peak_distortion(samples, (pre, post)).height_mv, pre, post)
                   for pre in PRE_RANGE for post in POST_RANGE]
    else:
        choices = [(peak_distortion_height(equalised(samples, pre, post)), pre, post)
                   for pre in PRE_RANGE for post in POST_RANGE]
    height, pre, post = max(choices)
    return pre, post, height


# the profile's pulse from the bank pulses

def segments(profile):
    """Enabled segments of each bank: pre p, post q and main 16 - p - q."""
    if hasattr(profile, "pre") and hasattr(profile, "post"):
        pre, post = profile.pre, profile.post
    else:
        try:
            pre, post = profile
        except (TypeError, ValueError):
            raise ModelError(f"a profile is (pre, post), not {profile!r}") from None
    if any(isinstance(value, bool) or not isinstance(value, (int, np.integer)) for value in (pre, post)):
        raise ModelError(f"profile counts must be whole numbers, got pre {pre!r} and post {post!r}")
    counts = {"pre": int(pre), "post": int(post), "main": SEGMENTS - int(pre) - int(post)}
    for bank, count in counts.items():
        if not 0 <= count <= BANK_SIZES[bank] or counts["main"] < 1:
            raise ModelError(f"no profile has pre {pre} and post {post}")
    return counts


def samples_per_ui(pulses):
    if not all(hasattr(pulses, name) for name in ("banks", "step", "unit_interval", "lead")):
        raise ModelError("the model needs the bank pulses (saptx.pulses.Pulses)")
    ratio = pulses.unit_interval / pulses.step
    if abs(ratio - round(ratio)) > 1e-6 or round(ratio) < 8:
        raise ModelError(f"the pulse step {pulses.step!r} s does not divide the UI {pulses.unit_interval!r} s")
    return int(round(ratio))


PARITIES = ("even", "odd")


def parity_banks(pulses, parity):
    """The bank pulses of one parity: the even stream's bits or the odd stream's.

    Pulses without odd banks carry one set for both.
    """
    if parity not in PARITIES:
        raise ModelError(f"a parity is 'even' or 'odd', not {parity!r}")
    odd = getattr(pulses, "odd", None)
    return odd if parity == "odd" and odd is not None else pulses.banks


def profile_pulse(pulses, profile, span_ui=None, parity="even"):
    """Far-end pulse of one bit with the profile's segments: h = sum over banks of count * h_bank.

    parity picks the even or the odd stream's bank pulses. span_ui cuts the
    pulse that many UI after the even pulse's peak.
    """
    if not hasattr(pulses, "banks"):
        raise ModelError("the model needs the bank pulses (saptx.pulses.Pulses)")
    counts = segments(profile)
    pulse = sum(counts[bank] * np.asarray(parity_banks(pulses, parity)[bank], dtype=float)
                for bank in ("pre", "main", "post"))
    if not np.all(np.isfinite(pulse)) or np.max(pulse) <= 0:
        raise ModelError("the profile's pulse has no positive main cursor")
    if span_ui is not None:
        reference = profile_pulse(pulses, profile) if parity == "odd" else pulse
        end = int(np.argmax(reference)) + int(round(span_ui * pulses.unit_interval / pulses.step)) + 1
        pulse = pulse[:end]
    return pulse


def parity_pulses(pulses, profile, span_ui=None):
    """The profile's pulses of an even and of an odd bit, each in its own bit's time frame."""
    even = profile_pulse(pulses, profile, span_ui, "even")
    odd = profile_pulse(pulses, profile, span_ui, "odd")
    if even.shape != odd.shape:
        raise ModelError(f"the even and odd pulses differ in length: {len(even)} and {len(odd)}")
    return even, odd


# peak distortion

def cursor_table(pulse, count):
    """Rows of whole UIs and columns of phases: table[k, r] = h[k * count + r]."""
    rows = -(-len(pulse) // count)
    padded = np.zeros(rows * count)
    padded[:len(pulse)] = pulse
    return padded.reshape(rows, count)


def opening_scan(pulse, count, instants):
    """Peak-distortion opening 2*(h0 - sum|hk|) when the main cursor is sampled at each sample index.

    pulse is one bit's pulse, or the pair (even, odd). With a pair, bits
    alternate between the two, and a main cursor of parity p sees the bit k
    UI away through the pulse of parity p + k: the opening is the smaller of
    the two main parities', both sampled at the same instant of their own bit.
    """
    if isinstance(pulse, tuple):
        even, odd = (np.asarray(each, dtype=float) for each in pulse)
    else:
        even = odd = np.asarray(pulse, dtype=float)
    tables = (cursor_table(even, count), cursor_table(odd, count))
    rows = np.arange(tables[0].shape[0])
    heights = np.full(len(instants), -np.inf)
    for index, instant in enumerate(instants):
        if 0 <= instant < len(even):
            row, column = divmod(int(instant), count)
            same = (rows - row) % 2 == 0
            openings = []
            for parity in (0, 1):
                main = tables[parity][row, column]
                near = np.abs(tables[parity][same, column]).sum() - abs(main)
                far = np.abs(tables[1 - parity][~same, column]).sum()
                openings.append(2.0 * (main - near - far))
            heights[index] = min(openings)
    return heights


def crossing_width(offsets, margin):
    """Width of the region around the largest margin where it stays positive, edges interpolated."""
    try:
        return measure.open_width(np.asarray(offsets), np.asarray(margin))
    except measure.MeasureError as error:
        raise ModelError(str(error)) from None


def peak_distortion(pulses, profile, span_ui=None):
    """Worst-case eye over every bit pattern, with the sampling phase searched over the UI around the peak."""
    count = samples_per_ui(pulses)
    pair = parity_pulses(pulses, profile, span_ui)
    peak = int(np.argmax(pair[0]))

    # search the phase over one UI, then scan two UI around the best for the width
    search = peak + np.arange(-count // 2, count - count // 2)
    heights = opening_scan(pair, count, search)
    best = int(search[int(np.argmax(heights))])
    scan = best + np.arange(-count, count + 1)
    scan_heights = opening_scan(pair, count, scan)
    width = crossing_width(scan - best, np.where(np.isfinite(scan_heights), scan_heights, -1.0)) / count
    return Eye(height_mv=1e3 * float(heights.max()), width_ui=float(width),
               phase=best * pulses.step - pulses.lead,
               offsets=(scan - best) * pulses.step, heights_mv=1e3 * scan_heights)


# budget and error rate

def q_for(log10_ber):
    """Q of a Gaussian tail whose probability is 10**log10_ber."""
    return float(-ndtri(10.0 ** log10_ber))


def budget(eye, noise_mv=NOISE_MV, jitter_ps=JITTER_PS, crosstalk_mv=CROSSTALK_MV, duty_error=DUTY_ERROR,
           clock_period=CLOCK_PERIOD, unit_interval=100e-12, target_log10_ber=TARGET_LOG10_BER):
    """Eye left at the target error rate.

    height = H - 2*X - 2*Q*sigma_n, width = W - D*Tclk - 2*Q*sigma_j, with H and W
    the peak-distortion eye, X the crosstalk peak and D the residual duty error.
    """
    for name, value in (("noise", noise_mv), ("jitter", jitter_ps), ("crosstalk", crosstalk_mv),
                        ("duty error", duty_error)):
        if not math.isfinite(value) or value < 0:
            raise ModelError(f"the {name} term {value!r} must be finite and not negative")
    q = q_for(target_log10_ber)
    height = eye.height_mv - 2 * crosstalk_mv - 2 * q * noise_mv
    width = eye.width_ui - (duty_error * clock_period + 2 * q * jitter_ps * 1e-12) / unit_interval
    return Budget(height_mv=height, width_ui=width, q=q, noise_mv=noise_mv, jitter_ps=jitter_ps,
                  crosstalk_mv=crosstalk_mv, duty_error=duty_error, clock_period=clock_period)


def assumptions(noise_mv=NOISE_MV, jitter_ps=JITTER_PS, crosstalk_mv=CROSSTALK_MV, duty_error=DUTY_ERROR,
                clock_period=CLOCK_PERIOD):
    return (f"estimate: worst bit pattern (peak distortion), Gaussian noise {noise_mv:g} mV rms, "
            f"Gaussian jitter {jitter_ps:g} ps rms, crosstalk {crosstalk_mv:g} mV peak, "
            f"duty error {duty_error * 100:g}% of the {clock_period * 1e12:g} ps clock; "
            f"no bits were simulated for it")


def ber_scan(pulses, profile, noise_mv=NOISE_MV, jitter_ps=JITTER_PS, crosstalk_mv=CROSSTALK_MV,
             duty_error=DUTY_ERROR, clock_period=CLOCK_PERIOD, span_ui=None):
    """Estimated log10 error rate at each sampling instant over one UI around the peak: (instants s, log10 BER).

    At a sampling offset t the worst pattern leaves a half opening H(t)/2 - X, so
    BER(t) = Q((H(t)/2 - X) / sigma_n). The jitter spreads t as a Gaussian of
    sigma_j, and the duty error samples alternate bits at t - D*Tclk/2 and t + D*Tclk/2.
    """
    if not (noise_mv > 0 and jitter_ps >= 0 and crosstalk_mv >= 0 and duty_error >= 0):
        raise ModelError("the error rate needs noise above zero and no negative term")
    count = samples_per_ui(pulses)
    pair = parity_pulses(pulses, profile, span_ui)
    peak = int(np.argmax(pair[0]))
    step = pulses.step

    # scan the half openings wide enough for the jitter and duty terms
    spread = int(math.ceil(6 * jitter_ps * 1e-12 / step))
    skew = int(round(duty_error * clock_period / 2 / step))
    reach = spread + skew + 1
    centres = peak + np.arange(-count // 2, count - count // 2)
    scan = np.arange(centres[0] - reach, centres[-1] + reach + 1)
    half = opening_scan(pair, count, scan) * 1e3 / 2 - crosstalk_mv
    log_tail = np.where(np.isfinite(half), log_ndtr(-half / noise_mv), 0.0)

    # spread each sampling instant by the jitter
    shifts = np.arange(-spread, spread + 1)
    if jitter_ps > 0:
        weights = -0.5 * (shifts * step / (jitter_ps * 1e-12)) ** 2
        weights -= logsumexp(weights)
    else:
        weights = np.zeros(1)

    # average the two duty-skewed halves
    rates = []
    for centre in centres:
        sides = [logsumexp(weights + log_tail[centre + offset + shifts - scan[0]]) for offset in (-skew, skew)]
        rates.append(logsumexp(sides) - math.log(2))
    return centres * step - pulses.lead, np.array(rates) / math.log(10)


def log10_ber(pulses, profile, noise_mv=NOISE_MV, jitter_ps=JITTER_PS, crosstalk_mv=CROSSTALK_MV,
              duty_error=DUTY_ERROR, clock_period=CLOCK_PERIOD, span_ui=None, report=print):
    """Estimated log10 error rate at the best sampling phase, printed with the assumptions behind it."""
    instants, rates = ber_scan(pulses, profile, noise_mv, jitter_ps, crosstalk_mv, duty_error, clock_period, span_ui)
    best = int(np.argmin(rates))
    value = float(rates[best])
    if report:
        report(f"model: log10 BER {value:.2f} at {instants[best] * 1e12:.1f} ps; "
               + assumptions(noise_mv, jitter_ps, crosstalk_mv, duty_error, clock_period))
    return value


# superposition over given bits (no budget terms)

def bit_levels(bits):
    bits = np.asarray(bits)
    if bits.ndim != 1 or len(bits) < 2 or np.any((bits != 0) & (bits != 1)):
        raise ModelError("bits must be a sequence of 0 and 1, two or more long")
    if bits.all() or not bits.any():
        raise ModelError("the bits need both ones and zeros for an eye")
    return 2.0 * bits.astype(float) - 1.0


def first_parity_index(first_parity):
    if first_parity not in (0, 1) or isinstance(first_parity, bool):
        raise ModelError(f"the first bit's parity is 0 (even) or 1 (odd), not {first_parity!r}")
    return int(first_parity)


def superposed_eye(pulses, profile, bits, phase, first_parity=0):
    """Opening over exactly these bits, sampled at `phase` (s, pulse frame), in mV.

    The bits are one period of a repeating pattern, as PRBS7 repeats every 127
    bits, so each bit's history is the pattern itself, repeated as far back as
    the pulse reaches. Bit n takes the pulse of its parity, first_parity + n
    (0 even, 1 odd): y[n] = sum_k a[n-k] h_{n-k}(phase + k*UI).
    """
    levels = bit_levels(bits)
    start = first_parity_index(first_parity)
    count = samples_per_ui(pulses)
    pair = parity_pulses(pulses, profile)
    instant = int(round((phase + pulses.lead) / pulses.step))
    first = instant % count
    if not 0 <= instant < len(pair[0]):
        raise ModelError(f"sampling phase {phase!r} s lies outside the pulse")
    main = (instant - first) // count
    taps = [each[first::count] for each in pair]
    reach = len(taps[0])
    history = -(-reach // len(levels)) + 1
    train = np.tile(levels, history + 1)
    parity = (start + np.arange(len(train)) - history * len(levels)) % 2
    received = np.zeros(len(levels))
    for index in range(len(levels)):
        now = history * len(levels) + index
        for offset in range(reach):
            source = now - (offset - main)
            if 0 <= source < len(train):
                received[index] += train[source] * taps[parity[source]][offset]
    ones = levels > 0
    return 1e3 * float(received[ones].min() - received[~ones].max())


def superposed_waveform(pulses, profile, bits, periods, first_parity=0):
    """Far-end waveform of the repeating bits: y(t) = sum_n a[n] h_n(t - n*UI), h_n of bit n's parity."""
    levels = np.tile(bit_levels(bits), periods)
    start = first_parity_index(first_parity)
    count = samples_per_ui(pulses)
    even, odd = parity_pulses(pulses, profile)
    volts = 0.0
    for parity, pulse in ((0, even), (1, odd)):
        train = np.zeros(len(levels) * count)
        chosen = (start + np.arange(len(levels))) % 2 == parity
        train[::count] = np.where(chosen, levels, 0.0)
        volts = volts + fftconvolve(train, pulse)
    time = np.arange(len(volts)) * pulses.step - pulses.lead
    return time, volts, (np.tile(np.asarray(bits), periods)).astype(np.uint8)


def lane_eye(pulses, profile, bits, sampling_phase=None, first_parity=0):
    """The lane's own eye measurement run on the superposed waveform: (height mV, width UI, check).

    saptx.measure finds the latency at the middle of the longest error-free run of
    phases and takes the largest opening within half a UI of it. With
    sampling_phase (s, pulse frame) given, the scan is centred there instead.
    The first bit is of parity first_parity (0 even, 1 odd); an odd count of
    bits with distinct parity pulses fails, as its repeat would swap parities.
    """
    period = len(bit_levels(bits))
    if period % 2 and getattr(pulses, "odd", None) is not None:
        raise ModelError(f"{period} bits repeat with the parities swapped; the lane's comparison takes an even count")
    count = samples_per_ui(pulses)
    history = int(math.ceil(len(pulses.banks["main"]) / count)) + 2
    before = -(-history // period)
    time, volts, sent = superposed_waveform(pulses, profile, bits, before + 2, first_parity)
    first = before * period
    if sampling_phase is None:
        peak = int(np.argmax(profile_pulse(pulses, profile))) * pulses.step - pulses.lead
        latest = int(peak / pulses.unit_interval) + 1
        settle = (first - 0.5) * pulses.unit_interval + peak
        check = measure.compare_bits(time, volts, pulses.unit_interval, sent, settle=settle, count=period,
                                     min_shift=max(0, latest - 2), max_shift=latest + 1)
        if check.first != first:
            raise ModelError(f"the superposed eye compared from bit {check.first}, not {first}")
    else:
        latency = float(sampling_phase)
        settle = latency + (first - 0.5) * pulses.unit_interval
        errors = measure.errors_at(time, volts, pulses.unit_interval, sent, latency, settle, period)
        shift = int(latency // pulses.unit_interval)
        check = measure.BitCheck(bit_errors=errors, bits_compared=period, latency=latency, shift=shift,
                                 phase=latency - shift * pulses.unit_interval, first=first)
    height = measure.eye_height_mv(time, volts, pulses.unit_interval, sent, check)
    width = measure.eye_width_ui(time, volts, pulses.unit_interval, sent, check)
    return height, width, check


def lane_agreement(pulses, profile, bits, lane_eye_mv, sampling_phase=None, first_parity=0):
    """|model - lane| / lane * 100, the model's eye being the superposition over the lane's own bits.

    bits are the bits that the lane compared, two PRBS7 periods, the first of
    parity first_parity, and lane_eye_mv the eye height that saptx.measure gave
    for them. The model's eye comes from the same saptx.measure functions run
    on the superposed waveform.
    """
    if isinstance(lane_eye_mv, bool) or not isinstance(lane_eye_mv, (int, float, np.floating)) \
            or not math.isfinite(lane_eye_mv) or lane_eye_mv <= 0:
        raise ModelError(f"the lane's eye height {lane_eye_mv!r} mV is not an open eye")
    model_mv, _, _ = lane_eye(pulses, profile, bits, sampling_phase, first_parity)
    return abs(model_mv - lane_eye_mv) / lane_eye_mv * 100.0


def main(argv=None):
    from saptx import channel, pulses

    parser = argparse.ArgumentParser(description="Choose each channel's FFE profile from its pulse.")
    parser.parse_args(argv)
    for name in ("long", "short"):
        # build ideal-tap bank pulses from the channel, one bit of 1/16 V per segment
        model = channel.channel(name)
        time, pulse = channel.pulse_response(model, near_pad=channel.PAD_CAPACITANCE,
                                             far_pad=channel.PAD_CAPACITANCE)
        step = time[1] - time[0]
        shift = int(round(channel.UI / step))
        ideal = pulse / SEGMENTS
        banks = {"main": ideal, "pre": -np.concatenate([ideal[shift:], np.zeros(shift)]),
                 "post": -np.concatenate([np.zeros(shift), ideal[:-shift]])}
        ideal_pulses = pulses.Pulses(channel=name, step=step, unit_interval=channel.UI, lead=0.0, banks=banks)
        pre, post, height = best_profile(ideal_pulses)
        print(f"{name}: pre {pre}, post {post}, peak-distortion opening {height:.1f} mV per volt of source")


if __name__ == "__main__":
    main()
