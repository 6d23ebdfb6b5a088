"""Model bench"""

import os
import resource
import sys
from pathlib import Path

from saptx import model, pulses

CHANNELS = ("short", "long")


def profiles():
    """Each channel's profile as the register block resets to it."""
    from saptx import logic

    return {name: tuple(logic.PROFILES[name]) for name in CHANNELS}


def corner_codes(header, netlist, folder):
    """The trim and dcc codes that the logic finds on the zcal and dcd_detector models at this corner."""
    from saptx import loops

    loops_folder = Path(folder) / "loops"
    loops_folder.mkdir(parents=True, exist_ok=True)
    codes = loops.corner_codes(header, netlist, loops_folder)
    return (int(codes["trim_code"]), int(codes["dcc_code"]),
            "the logic run on the zcal and dcd_detector models (saptx.loops.corner_codes)")


def channel_figures(name, tap_pulses, profile):
    """Peak-distortion eye and its budget for one channel."""
    eye = model.peak_distortion(tap_pulses, profile)
    left = model.budget(eye)
    pre, post, height = model.best_profile(tap_pulses)
    print(f"model: {name} channel, profile pre {profile[0]} post {profile[1]}: eye {eye.height_mv:.1f} mV, "
          f"{eye.width_ui:.3f} UI at {eye.phase * 1e12:.1f} ps; at 1e-12 {left.height_mv:.1f} mV, "
          f"{left.width_ui:.3f} UI; best profile pre {pre} post {post} ({height:.1f} mV)", flush=True)
    return {
        f"{name}_eye_height_mv": eye.height_mv,
        f"{name}_eye_width_ui": eye.width_ui,
        f"{name}_eye_height_budget_mv": left.height_mv,
        f"{name}_eye_width_budget_ui": left.width_ui,
    }


def main():
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    corner = os.environ.get("SIGNOFF_CORNER", "")
    if not header or not netlist:
        sys.exit("model: SIGNOFF_HEADER and SIGNOFF_NETLIST must name the corner header and the cells")

    try:
        code, dcc_code, source = corner_codes(header, netlist, folder)
        print(f"model: corner {corner}, trim code {code} and dcc code {dcc_code:+d} from {source}", flush=True)
        figures = {"trim_code": code, "dcc_code": dcc_code}
        print("model: each final mux output is the final stage's own, run with its clocks at the dcc code, for an "
              "even and an odd bit; the bank pulses are read with pre 3, main 7 and post 6 segments on and scaled "
              "by segment count (linear superposition assumed)", flush=True)
        muxes, mux_cpu = pulses.mux_pulses(header, netlist, folder, code, dcc_code)
        figures["clk5_duty_pct"] = muxes.duty_pct
        chosen = profiles()
        found = {}
        for name in CHANNELS:
            print(f"model: pulses over the {name} channel on transistors", flush=True)
            found[name] = pulses.tap_pulses(header, netlist, folder, name, muxes, trim_code=code, corner=corner)
            print(f"model: {name}: {found[name].span_ui:.0f} UI of pulse from {found[name].simulated_s * 1e9:.1f} ns "
                  f"simulated in {found[name].cpu_seconds:.1f} CPU s", flush=True)
            figures.update(channel_figures(name, found[name], chosen[name]))
        figures["long_log10_ber"] = model.log10_ber(found["long"], chosen["long"])
    except (pulses.PulseError, model.ModelError, RuntimeError, OSError, ValueError) as error:
        sys.exit(f"model: {error}")

    figures["simulated_ns"] = sum(each.simulated_s for each in found.values()) * 1e9
    figures["pulse_cpu_s"] = mux_cpu + sum(each.cpu_seconds for each in found.values())
    figures["cpu_s"] = sum(usage.ru_utime + usage.ru_stime for usage in
                           (resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)))
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
