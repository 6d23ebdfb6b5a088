"""Lane stress with the bias disabled"""

import argparse
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

from saptx import lane, measure, netlist

SETTLE_AFTER_RAMP = 100e-9


def deck(setup, header, cells, saved, ramp, shunt):
    """The lane at DC with en low, its inputs parked and its pads into the far-end load."""
    kit_cells = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    parts = ["* SAPTX lane with the bias disabled", f".include {header}", f".include {cells}", f".include {kit_cells}"]
    parts += [f".include {lane.ROOT / path}" for path in lane.PARENTS + [f"lane/{setup.channel}.sp"]]
    # ramp the supplies, because many nodes float with the bias off and the
    # operating point alone does not converge
    parts += [f"Vvcc vcc_lane 0 PWL(0 0 {ramp:.3e} {{vcc}})", f"Vvdd vdd_lane 0 PWL(0 0 {ramp:.3e} {{vdd}})"]

    # park the clocks at their idle CML levels and the phases and data low
    for clock in ("ck5g", "ck2g5", "ck1g25"):
        parts += [f"V{clock}p {clock}_srcp 0 {{vcc-0.25}}", f"R{clock}p {clock}_srcp {clock}p 50",
                  f"V{clock}n {clock}_srcn 0 {{vcc}}", f"R{clock}n {clock}_srcn {clock}n 50"]
    for phase in ("ph0", "ph90", "ph180", "ph270"):
        parts += [f"R{phase} {phase} 0 100"]
    parts += [f"Rd{index} d{index} 0 100" for index in range(32)]

    parts += [lane.top_instance(setup, enable="0"), lane.bias_resistor("0"), lane.loop_parts("0"),
              f"Xchannel txp txn rxp rxn {setup.channel}", lane.far_end()]
    parts += [".options method=gear" + (f" rshunt={shunt:g}" if shunt else "")]
    stop = ramp + 2 * SETTLE_AFTER_RAMP
    parts += [f".save {' '.join(saved)}", f".tran 1n {stop:.3e}", ".control", "set filetype=binary", "run",
              "write standby.raw", ".endc", ".end"]
    return "\n".join(parts) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Device stress of the lane with the bias disabled.")
    parser.parse_args(argv)
    header, cells, folder, corner = lane.corner_bench("standby")

    # list the stressed devices and save their nets
    setup = lane.SETUPS["long"]
    setup.trim_code = lane.TRIM_CODES[corner]
    devices = lane.stress_devices(header, cells, folder)
    saved = sorted(set(netlist.saved_vectors(devices)))
    print(f"standby: {len(devices)} stressed devices at {corner}, en low", flush=True)
    if "SPICE_USERINIT_DIR" not in os.environ:
        lane.kit_spiceinit(folder)

    # ramp the supplies, trying each ramp of the lane's list in turn
    from saptx import raw
    plot = None
    for attempt, (ramp, shunt) in enumerate(lane.POWER_UP_TRIES):
        name = f"standby{attempt}"
        (folder / f"{name}.raw").unlink(missing_ok=True)
        # the HBTs carry almost no current with the bias off, so self-heating is left out
        ramp_cells = lane.without_self_heating(cells, folder)
        (folder / f"{name}.sp").write_text(deck(setup, header, ramp_cells, saved, ramp, shunt).replace(
            "write standby.raw", f"write {name}.raw"))
        result = subprocess.run(["ngspice", "-b", f"{name}.sp", "-o", f"{name}.log"], cwd=folder,
                                stdout=subprocess.DEVNULL)
        if result.returncode == 0 and (folder / f"{name}.raw").is_file():
            plot = raw.read_raw(folder / f"{name}.raw")
            print(f"standby: ramp {attempt} ran (ramp {ramp * 1e9:.0f} ns, shunt {shunt})", flush=True)
            break
        print(f"standby: ramp {attempt} failed (ramp {ramp * 1e9:.0f} ns, shunt {shunt}); see {name}.log", flush=True)
    if plot is None:
        sys.exit(f"standby: every ramp failed; see {folder}/standby*.log")

    # judge the settled standby state, after the supplies have ramped
    settled = plot.time >= ramp + SETTLE_AFTER_RAMP
    if np.count_nonzero(settled) < 2:
        sys.exit("standby: the run did not reach its settled window")
    state = {name: values[settled] for name, values in plot.vectors.items()}
    vce = measure.hbt_vce_max_v(devices, state)
    lv = measure.lv_mos_vmax_v(devices, state)
    print(f"standby: largest Vce at {vce.device}; largest sg13_lv voltage at {lv.device} {lv.terminals}")
    print(f"hbt_vce_max_v = {vce.value:.6g}")
    print(f"lv_mos_vmax_v = {lv.value:.6g}")


if __name__ == "__main__":
    main()
