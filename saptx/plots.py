"""Eye plot of a lane run"""

import argparse
from pathlib import Path

import numpy as np

from saptx import lane, measure, prbs, raw

LANE_RAW = Path("build/lane-typ/spec/lane/typ/lane.raw")
MODEL_PULSES = Path("build/model-typ/spec/model/typ/pulses_long.npz")


def fold(time, volts, latency, first, count, unit_interval, points=64):
    """Traces of two UIs each, centred on the sampling instant of every compared bit."""
    offsets = np.linspace(-unit_interval, unit_interval, 2 * points + 1)
    traces = []
    for bit in range(first, first + count):
        instant = latency + bit * unit_interval
        traces.append(np.interp(instant + offsets, time, volts))
    return offsets, np.array(traces)


def eye_plot(raw_path, png_path, words=lane.WORDS):
    """Write the far-end eye of the typical long-channel lane run as a small PNG."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    plot = raw.read_raw(raw_path, plot="Transient Analysis")
    stop = lane.T0 + words * lane.WORD_PERIOD
    if plot.time[-1] < stop * 0.999:
        raise ValueError(f"{raw_path} ends at {plot.time[-1] * 1e9:.2f} ns, before the {words}-word run's end")

    # interpolate the data span only, timed from the clock start as the lane bench does
    span = lane.data_span(plot.vectors, ["v(rxp)", "v(rxn)"], lane.T0, stop)
    time = span["time"] - lane.T0
    sent = prbs.prbs7(lane.SETUPS["long"].seed, 32 * words)
    far = span["v(rxp)"] - span["v(rxn)"]
    settle = stop - lane.T0 - (lane.COMPARED_BITS + 4) * lane.UI
    check = measure.compare_bits(time, far, lane.UI, sent, settle=settle, count=lane.COMPARED_BITS,
                                 **lane.latency_search(settle, len(sent)))
    height = measure.eye_height_mv(time, far, lane.UI, sent, check)
    width = measure.eye_width_ui(time, far, lane.UI, sent, check)
    offsets, traces = fold(time, far, check.latency, check.first, check.bits_compared, lane.UI)

    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=80)
    axes.plot(offsets / lane.UI, traces.T * 1e3, color="tab:blue", linewidth=0.5, alpha=0.4)
    axes.set_xlabel("time from sampling instant (UI)")
    axes.set_ylabel("far-end differential (mV)")
    axes.set_title(f"Long channel, typ, schematic: {check.bits_compared} bits, "
                   f"{check.bit_errors} errors\neye {height:.0f} mV, {width:.2f} UI", fontsize=9)
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(png_path)
    print(f"wrote {png_path}: eye {height:.1f} mV, {width:.3f} UI over {check.bits_compared} bits")


def bathtub_plot(pulses_path, png_path):
    """Write the model's long-channel opening and estimated error rate against the sampling instant."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    from saptx import logic, model
    from saptx.pulses import Pulses

    pulses = Pulses.load(pulses_path)
    profile = logic.PROFILES["long"]
    eye = model.peak_distortion(pulses, profile)
    instants, rates = model.ber_scan(pulses, profile)
    offsets = (instants - eye.phase) / pulses.unit_interval

    # plot the opening on the left axis and the error rate on the right
    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=80)
    axes.plot(eye.offsets / pulses.unit_interval, eye.heights_mv, color="tab:blue")
    axes.axhline(0, color="black", linewidth=0.5)
    axes.set_xlim(-0.6, 0.6)
    axes.set_ylim(-50, max(50.0, 1.2 * eye.height_mv))
    axes.set_xlabel("sampling instant from the best (UI)")
    axes.set_ylabel("peak-distortion opening (mV)", color="tab:blue")
    rate_axes = axes.twinx()
    rate_axes.plot(offsets, np.maximum(rates, -40), color="tab:red")
    rate_axes.axhline(model.TARGET_LOG10_BER, color="tab:red", linestyle=":", linewidth=0.8)
    rate_axes.set_ylim(-40, 0)
    rate_axes.set_ylabel("estimated log10 BER (floored at -40)", color="tab:red")
    axes.set_title(f"Long channel, {pulses.corner or 'typ'}, model on schematic pulses, pre {profile[0]} post "
                   f"{profile[1]}\neye {eye.height_mv:.0f} mV, {eye.width_ui:.2f} UI; "
                   f"{model.NOISE_MV:g} mV, {model.JITTER_PS:g} ps rms", fontsize=9)
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(png_path)
    print(f"wrote {png_path}: eye {eye.height_mv:.1f} mV, {eye.width_ui:.3f} UI, "
          f"best log10 BER {rates.min():.1f} (estimate)")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Plot the typical long-channel eye of the last lane run.")
    parser.add_argument("folder", type=Path, help="where the PNG goes")
    parser.add_argument("--raw", type=Path, default=LANE_RAW)
    parser.add_argument("--bathtub", nargs="?", type=Path, const=MODEL_PULSES, metavar="PULSES",
                        help="plot the model's opening and error rate from the model bench's long-channel pulses")
    args = parser.parse_args(argv)
    if args.bathtub:
        if not args.bathtub.is_file():
            raise SystemExit(f"{args.bathtub} is missing: run `make model` first")
        bathtub_plot(args.bathtub, args.folder / "bathtub_long_typ.png")
        return
    if not args.raw.is_file():
        raise SystemExit(f"{args.raw} is missing: run `make lane` first")
    eye_plot(args.raw, args.folder / "eye_long_typ.png")


if __name__ == "__main__":
    main()
