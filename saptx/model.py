"""Peak-distortion eye of the three-tap FFE"""

import argparse

import numpy as np

SEGMENTS = 16
PRE_RANGE = range(0, 4)
POST_RANGE = range(0, 7)


def cursors(time, pulse, unit_interval, before=3, after=20):
    """Samples of a pulse response at whole UIs around its peak: index `before` is the main cursor."""
    time = np.asarray(time, dtype=float)
    pulse = np.asarray(pulse, dtype=float)
    if time.ndim != 1 or time.shape != pulse.shape or len(time) < 3:
        raise ValueError("a pulse needs matching time and value arrays of three points or more")
    peak = time[np.argmax(pulse)]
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


def peak_distortion_height(samples):
    """Worst-case vertical opening of NRZ with levels +-1 through cursors: 2*(h0 - sum|hk|)."""
    samples = np.asarray(samples, dtype=float)
    main = int(np.argmax(samples))
    return 2.0 * (samples[main] - (np.sum(np.abs(samples)) - abs(samples[main])))


def best_profile(samples):
    """The profile (pre, post) with the largest peak-distortion opening, and that opening."""
    choices = [(peak_distortion_height(equalised(samples, pre, post)), pre, post)
               for pre in PRE_RANGE for post in POST_RANGE]
    height, pre, post = max(choices)
    return pre, post, height


def main(argv=None):
    from saptx import channel

    parser = argparse.ArgumentParser(description="Choose each channel's FFE profile from its pulse.")
    parser.parse_args(argv)
    for name in ("long", "short"):
        time, pulse = channel.pulse_response(channel.channel(name))
        pre, post, height = best_profile(cursors(time, pulse, channel.UI))
        print(f"{name}: pre {pre}, post {post}, peak-distortion opening {height * 1e3:.1f} mV per volt of source")


if __name__ == "__main__":
    main()
